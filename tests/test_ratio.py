import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from viglo import mash

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/viglo_icg.sv", ROOT / "rtl/viglo_mash.sv", ROOT / "rtl/viglo_ratio.sv", ROOT / "tests/tb/viglo_ratio_tb.sv"]
N = 9
FRACTION = 13107
EN_AT = 40           # REF edge, as in the testbench
FIRST_REF_AFTER_RESET = 2
WINDOW_NS = 9.9      # FB wander either side of its REF edge, short of the detector's slip at 10 ns
REALIGN_EDGES = 4    # crossing edge, the two samples in the synchronizer and the tracker's register
FIRST_READING = 5    # FB edges after reset before the select takes its first reading


@pytest.fixture(scope="module")
def simulator(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    workdir = tmp_path_factory.mktemp("ratio")
    image = workdir / "ratio.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True,
                   capture_output=True, text=True)
    return workdir, image


def run(simulator, name, *plusargs):
    workdir, image = simulator
    rundir = workdir / name
    rundir.mkdir()
    subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=rundir, check=True, capture_output=True)
    written, reads, violations, slips, unknown = {}, [], [], [], []
    for line in (rundir / "ratio.log").read_text().splitlines():
        fields = line.split()
        if fields[0] == "W":
            written[int(fields[1])] = int(fields[2])
        elif fields[0] == "R":
            reads.append((int(fields[1]), int(fields[2]), int(fields[3]), int(fields[4]), float(fields[5])))
        elif fields[0] == "V":
            violations.append((int(fields[1]), float(fields[2])))
        elif fields[0] == "S":
            slips.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "X":
            unknown.append(float(fields[1]))
        else:
            raise AssertionError(f"unexpected log line {line!r}")
    assert reads and written, "the testbench logged nothing"
    return written, reads, violations, slips, unknown


def realigning(edge, slips):
    return any(slip <= edge < slip + REALIGN_EDGES for slip, _ in slips)


def check_run(written, reads, violations, slips, unknown):
    assert not unknown, f"unknown outputs after reset at {unknown[:5]} ns"

    # Every value the divider reads is the ratio written two REF edges before its own edge,
    # so the MASH sequence is read in order, once each, except while a slip is realigned.
    enabled = [read for read in reads if read[1] > EN_AT + 4]
    wrong = [read for read in enabled if written[read[1] - 2] != read[2] and not realigning(read[0], slips)]
    assert not wrong, f"reads out of sequence: {wrong[:5]}"

    # p holds still while the divider's latches are open at every rising FB edge inside the wander
    inside = [v for v in violations
              if abs(v[1]) < WINDOW_NS and v[0] > FIRST_READING and not realigning(v[0], slips)]
    assert not inside, f"p moved near an FB edge: {inside[:5]}"

    # aligned drops after each slip and returns
    for slip, _ in slips:
        flags = [read[3] for read in reads if slip <= read[0] < slip + 12]
        assert 0 in flags, f"aligned stayed high across the slip at FB edge {slip}"
        assert flags[-1] == 1, f"aligned did not return after the slip at FB edge {slip}"

    # written values are N plus the bit-true modulator
    first = FIRST_REF_AFTER_RESET + 1
    last = max(written)
    model = N + mash.mash(FRACTION, last - first + 1)
    ratios = np.array([written[index] for index in range(first, last + 1)])
    assert np.array_equal(ratios, model)


def test_no_slip(simulator):
    result = run(simulator, "steady", "+slip_at=0")
    assert result[3] == []
    assert [v for v in result[2] if v[0] > FIRST_READING] == []
    check_run(*result)


def test_late_slip(simulator):
    result = run(simulator, "late", "+slip_ns=16")
    assert [direction for _, direction in result[3]] == [1]
    check_run(*result)


def test_early_slip(simulator):
    result = run(simulator, "early", "+slip_ns=-13")
    assert [direction for _, direction in result[3]] == [-1]
    check_run(*result)


def test_late_slip_from_early_phase(simulator):
    result = run(simulator, "late_early_phase", "+slip_ns=14", "+start_phase=-4.2")
    assert [direction for _, direction in result[3]] == [1]
    check_run(*result)


def test_two_slips(simulator):
    result = run(simulator, "two", "+slip_ns=16", "+slip2_at=1500", "+slip2_ns=16")
    assert [direction for _, direction in result[3]] == [1, 1]
    check_run(*result)


def test_checks_see_a_misaligned_select(simulator):
    result = run(simulator, "no_realign", "+slip_ns=16", "+no_realign")
    with pytest.raises(AssertionError, match="out of sequence"):
        check_run(*result)


def test_lead_without_slip(simulator):
    """FB pushed 9.5 ns ahead of its REF edge, as a 40 MHz step down at 0.7 GHz leads it by up to
    8.3 ns, and pulled back by the loop: no slip, every read in sequence, p still around each edge."""
    result = run(simulator, "lead", "+slip_ns=-9.5", "+start_phase=0.0")
    assert result[3] == []
    assert min(read[4] for read in result[1]) < -8.3
    check_run(*result)


def test_lag_without_slip(simulator):
    result = run(simulator, "lag", "+slip_ns=9.5", "+start_phase=0.0")
    assert result[3] == []
    assert max(read[4] for read in result[1]) > 8.3
    check_run(*result)
