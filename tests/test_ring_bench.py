import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "ring.sp"

# A stand-in for the vco cell: CLK from a pulse source through a small
# resistance, a ring node for the start-up kick, and optional faults.
DEFAULTS = {"swing": "{vdd}", "period": "0.5n", "band_pull": "1e12", "band_coupling": "1e-21"}
STAND_IN = """\
.subckt vco VREG VBUF B0 B1 B2 B3 CKEN REGEN CLK DIVCK VDD VSS
vclock clock_source VSS pulse(0 {swing} 0.1n 20p 20p {period/2-20p} {period})
rclock clock_source CLK 10
rdivck clock_source DIVCK 100
rring RING1 VSS 1k
rload VREG VSS 1k
rpull VDD B2 {band_pull}
cglitch clock_source B1 {band_coupling}
.ends vco
"""


@pytest.fixture(scope="module", autouse=True)
def tools():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def run_deck(workdir, **params):
    lines = DECK.read_text().splitlines()
    values = {**DEFAULTS, **params}
    settings = [f".param {name}={value}" for name, value in values.items()]
    text = "\n".join([lines[0], ".param vdd=1.8", *settings, STAND_IN, *lines[1:], ""])
    deck = workdir / "ring.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    figures = re.findall(r"^f_high_ghz\s*=\s*(\S+)", output, re.MULTILINE)
    assert len(figures) == 1, output
    return figures[0], output


def test_counts_known_frequency(tmp_path):
    figure, output = run_deck(tmp_path)
    assert float(figure) == pytest.approx(2.0, rel=1e-3), output
    assert "check failed" not in output


def test_slower_clock_counts_lower(tmp_path):
    figure, output = run_deck(tmp_path, period="0.8n")
    assert float(figure) == pytest.approx(1.25, rel=1e-3), output


def test_short_swing_voids_figure(tmp_path):
    figure, output = run_deck(tmp_path, swing="{0.8*vdd}")
    assert figure == "invalid"
    assert "CLK does not reach 90% of VDD" in output


def test_too_few_edges_void_figure(tmp_path):
    figure, output = run_deck(tmp_path, period="3n")
    assert figure == "invalid"
    assert "fewer than 41 CLK edges" in output


def test_band_pin_off_zero_voids_figure(tmp_path):
    figure, output = run_deck(tmp_path, band_pull="20k")
    assert figure == "invalid"
    assert "band pin is not at 0 V" in output


def test_band_pin_glitch_voids_figure(tmp_path):
    figure, output = run_deck(tmp_path, band_coupling="20f")
    assert figure == "invalid"
    assert "band pin glitches" in output
    assert "band pin is not at 0 V" not in output
