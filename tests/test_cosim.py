import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from viglo import cosim, mash

FB_DELAY = 1e-9        # FB rising edge after the REF edge
REF_FIRST = 5e-9
PERIOD = 10e-9
STOP = 600e-9
WINDOW_BEFORE = 1.21e-9
WINDOW_AFTER = 0.07e-9


@pytest.fixture(scope="module", autouse=True)
def tools():
    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


def edges_of(count):
    return REF_FIRST + FB_DELAY + 25e-12 + PERIOD * np.arange(count)


def simulate(workdir, n, f):
    image = cosim.build(workdir, n, f)
    lines = cosim.deck_lines(image, "ref", "fb", "en", ["p0", "p1", "p2", "p3"], vdd="vdd")
    deck = "\n".join([
        "ratio register in d_cosim",
        ".param vdd=1.8",
        f"vref ref 0 pulse(0 {{vdd}} {REF_FIRST} 50p 50p 4.95n {PERIOD})",
        f"vfb fb 0 pulse(0 {{vdd}} {REF_FIRST + FB_DELAY} 50p 50p 3n {PERIOD})",
        "ven en 0 pwl(0 0 50n 0 50.05n {vdd})",
        *lines,
        *[f"cload{bit} p{bit} 0 2f" for bit in range(4)],
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 10p {STOP}",
        "wrdata p.txt v(p0) v(p1) v(p2) v(p3)",
        ".endc",
        ".end",
    ])
    (workdir / "deck.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    table = np.loadtxt(workdir / "p.txt")
    time = table[:, 0]
    bits = [table[:, 2 * bit + 1] > 0.9 for bit in range(4)]
    code = sum(bit.astype(int) << index for index, bit in enumerate(bits))

    # codes at every rising FB edge (50 ps rise, 50% point) and the changes of P in the divider's
    # latch window around each: from one ring period (1.1 ns at 0.9 GHz) plus 110 ps before the
    # edge to 70 ps after it
    edges = edges_of(int((STOP - REF_FIRST - FB_DELAY) / PERIOD))
    changes = time[1:][np.diff(code) != 0]
    latched = code[np.searchsorted(time, edges)]
    in_window = np.array([np.count_nonzero((changes > edge - WINDOW_BEFORE) & (changes < edge + WINDOW_AFTER))
                          for edge in edges])
    return latched, in_window, changes


def test_integer_settles_to_n(tmp_path):
    latched, in_window, changes = simulate(tmp_path, 10, 0)
    assert np.all(latched[1:] == 10)
    assert changes.size == 1 and changes[0] < REF_FIRST + PERIOD


def test_fraction_follows_the_modulator(tmp_path):
    latched, in_window, changes = simulate(tmp_path, 9, 13107)
    expected = 9 + mash.mash(13107, latched.size)
    assert np.all(in_window[2:] == 0)
    # The select moves P on the FB edge, at least 0.45 ns after it.
    edges = edges_of(latched.size - 1)
    after = np.array([np.min(changes[changes > edge] - edge) for edge in edges])
    near = after[after < PERIOD / 2]
    assert near.size >= 10 and np.all(near > 0.45e-9)
    # After the first REF edge each FB edge reads the ratio of the edge before, in order.
    start = 10
    offset = [shift for shift in range(-3, 4)
              if np.array_equal(latched[start:], expected[start + shift: start + shift + latched.size - start])]
    assert offset, "P at the FB edges is not the modulator sequence"
    assert np.ptp(latched) >= 5


def test_build_refuses_bad_codes(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 11, 0)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 9, 1 << 20)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 9.0, 5)


def test_deck_lines_refuse_missing_nodes(tmp_path):
    image = cosim.build(tmp_path, 9, 0)
    with pytest.raises(cosim.CosimError):
        cosim.deck_lines(image, "ref", "fb", "en", ["p0", "p1", "p2"])
    with pytest.raises(cosim.CosimError):
        cosim.deck_lines(image, "ref", "", "en", ["p0", "p1", "p2", "p3"])
    with pytest.raises(cosim.CosimError):
        cosim.deck_lines(tmp_path / "missing.vvp", "ref", "fb", "en", ["p0", "p1", "p2", "p3"])


def test_loop_bench_wires_each_code_bit_to_its_own_port(tmp_path):
    # N = 9 reads the same reversed, so the bench's own wiring is checked port by port
    import importlib.util

    from viglo import sequencer
    from viglo.spice import Corner, ROOT

    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches/loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    corner = Corner("tt", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    calibration = sequencer.Calibration(band=5, kv=1.5e9, code=41, f_middle=0.9e9, vctrl=1.16)
    image = cosim.build(tmp_path, 10, 0)
    deck = loop.whole_deck(corner, calibration, image, 1e-9, 40e-9, True, {}, 100e-9, "out.txt")

    ports = next(line.split()[2:] for line in (ROOT / "circuits/pll.spice").read_text().splitlines()
                 if line.lower().startswith(".subckt pll "))
    nodes = next(line.split()[1:-1] for line in deck.splitlines() if line.startswith("xpll "))
    assert len(nodes) == len(ports)
    wiring = {port.upper(): node for port, node in zip(ports, nodes)}
    for prefix, width in (("P", 4), ("B", 4), ("I", 7), ("S", 2)):
        for bit in range(width):
            assert wiring[f"{prefix}{bit}"] == f"{prefix.lower()}{bit}"

    # the co-simulation's outputs reach P0 to P3 through one buffer each, in order
    for bit in range(4):
        assert f"xpbuf{bit} pd{bit} 0 0 vddl vddl p{bit} sky130_fd_sc_hd__buf_1" in deck
    bridge = next(line for line in deck.splitlines() if line.startswith("acosim_out"))
    assert "[pd3 pd2 pd1 pd0]" in bridge

    # band 5 and code 41 on their bits, bit 0 first
    levels = {line.split()[0]: line.split()[-1] for line in deck.splitlines() if line.startswith(("vb", "vi"))}
    assert [levels[f"vb{bit}"] for bit in range(4)] == ["1.8", "0", "1.8", "0"]
    assert [levels[f"vi{bit}"] for bit in range(7)] == ["1.8", "0", "0", "1.8", "0", "1.8", "0"]


# RUN FOLDERS WITH CAPITAL LETTERS
CASES = Path(__file__).resolve().parent / "cases" / "cosim"


def small_deck(lines):
    return "\n".join([
        "ratio register in d_cosim, run from a folder with capitals",
        ".param vdd=1.8",
        f"vref ref 0 pulse(0 {{vdd}} {REF_FIRST} 50p 50p 4.95n {PERIOD})",
        f"vfb fb 0 pulse(0 {{vdd}} {REF_FIRST + FB_DELAY} 50p 50p 3n {PERIOD})",
        "ven en 0 pwl(0 0 50n 0 50.05n {vdd})",
        *lines,
        *[f"cload{bit} p{bit} 0 2f" for bit in range(4)],
        ".control",
        "tran 10p 200n",
        "wrdata p.txt v(p0) v(p1) v(p2) v(p3)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def test_image_runs_from_a_folder_with_capitals(tmp_path):
    from viglo import spice

    folder = tmp_path / "Viglo Run" / "Tile"
    image = cosim.build(folder, 10, 0)
    lines = cosim.deck_lines(image, "ref", "fb", "en", ["p0", "p1", "p2", "p3"], vdd="vdd")
    assert f'sim_args=["{image.name}"]' in "\n".join(lines)
    spice.run(small_deck(lines), "capitals", folder, timeout=120)
    table = np.loadtxt(folder / "p.txt")
    code = sum((table[:, 2 * bit + 1] > 0.9).astype(int) << bit for bit in range(4))
    assert code[-1] == 10


def test_image_path_with_capitals_is_refused(tmp_path):
    image = cosim.build(tmp_path / "Images", 10, 0)
    with pytest.raises(cosim.CosimError, match="capital"):
        cosim.deck_lines(image, "ref", "fb", "en", ["p0", "p1", "p2", "p3"], run_folder=tmp_path)


def test_absolute_image_path_fails_the_run(tmp_path):
    # the form of sim_args that ngspice lowercases, planted in a deck run from a folder with capitals
    from viglo import spice

    folder = tmp_path / "Upper"
    image = cosim.build(folder, 10, 0)
    lines = [line.replace(f'sim_args=["{image.name}"]', f'sim_args=["{image.resolve()}"]')
             for line in cosim.deck_lines(image, "ref", "fb", "en", ["p0", "p1", "p2", "p3"], vdd="vdd")]
    with pytest.raises(spice.SimulationError, match="(?i)unable to open input file|mismatched"):
        spice.run(small_deck(lines), "absolute", folder, timeout=120)


def test_port_count_warning_fails_the_log():
    from viglo import spice

    log = (CASES / "unstarted.log").read_text()
    errors = spice.log_errors(log)
    assert len(errors) == 2 and all("mismatched XSPICE/co-simulator" in line for line in errors)
    assert spice.log_errors(log.replace("Warning: mismatched", "Note: matched")) == []
