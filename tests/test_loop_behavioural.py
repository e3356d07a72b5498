import shutil
import subprocess
from pathlib import Path

import pytest

from viglo import measure
from viglo.spice import read_wrdata

DECK = Path(__file__).resolve().parent.parent / "benches" / "loop_behavioural.sp"


@pytest.fixture(scope="module")
def waveforms(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("loop_behavioural")
    shutil.copy(DECK, folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_wrdata(folder / "loop_behavioural.txt", ["ref", "fb", "clk", "vctrl"])


def test_behavioural_loop_settles_where_the_oscillator_gives_900_mhz(waveforms):
    # the oscillator model gives 900 MHz at 1.05 V, and a type-II loop leaves no static error
    assert waveforms["vctrl"][-1] == pytest.approx(1.05, abs=2e-3)
    clk = measure.edge_times(waveforms["time"], waveforms["clk"], 0.9)
    last = clk[clk > 5e-6]
    assert (len(last) - 1) / (last[-1] - last[0]) == pytest.approx(900e6, rel=1e-4)


def test_behavioural_loop_locks_within_the_limit(waveforms):
    ref = measure.edge_times(waveforms["time"], waveforms["ref"], 0.9)
    fb = measure.edge_times(waveforms["time"], waveforms["fb"], 0.9)
    lock = measure.lock_time_us(ref, fb, 0.0)
    assert 0.5 < lock < 5.0
