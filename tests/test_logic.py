import importlib.util
import shutil
from pathlib import Path

import pytest

from viglo import sequencer

ROOT = Path(__file__).resolve().parent.parent
F_REF = 100e6
MODULUS = 1 << 20


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def kv_difference(kv, vdd):
    """Kv count difference that viglo_seq reads: 512 REF cycles a tap, divider at 8."""
    middle, low_tap, high_tap = sequencer.preset_taps(vdd)
    return round(512 / 8 * kv * (high_tap - low_tap) / F_REF)


def counted_code(ratio, difference):
    """viglo_seq's code, round(R / (1152 D)) with R = (N + F) 2^20, in integers as the RTL has it."""
    ratio_code = round(ratio * MODULUS)
    return (2 * ratio_code + 1152 * difference) // (2304 * difference)


# CODE FROM COUNTS

@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
@pytest.mark.parametrize("kv, ratio", [(1e9, 9.0), (1.85e9, 9.0), (3.2e9, 8.6), (1.2e9, 7.0125), (2.5e9, 10.0)])
def test_counted_code_equals_the_rule(kv, ratio, vdd):
    # The taps and the pump unit both scale with VDD, so 8192/9 (N + F) / D is the rule's code
    # at any supply. Count rounding moves it by at most one.
    difference = kv_difference(kv, vdd)
    assert abs(counted_code(ratio, difference) - sequencer.pump_code(kv, ratio, vdd)) <= 1


def test_counted_code_known_answer():
    # Kv = 1 GHz/V at 1.8 V reads 128 counts, and N = 9 gives the plan's code 64.
    assert kv_difference(1e9, 1.8) == 128
    assert counted_code(9.0, 128) == 64
    assert counted_code(9.0, 256) == 32
    assert counted_code(4.5, 128) == 32


def test_counted_code_rounds_to_nearest():
    # 8192/9 x 9 / 150 = 54.61 rounds up, / 147 = 55.73 rounds up, / 148 = 55.35 rounds down
    assert counted_code(9.0, 150) == 55
    assert counted_code(9.0, 147) == 56
    assert counted_code(9.0, 148) == 55


def test_guard_default_is_the_accepted_range_at_low_supply():
    # The accepted half-width at 1.71 V in VDD/1024, rounded down so that no step enters the
    # guard, is the register's reset value.
    low, high = sequencer.accepted_range(1.71)
    half_width = (high - low) / 2 / 1.71
    assert int(half_width * 1024) == 47


# LOG PARSER

GOOD = """CASE steps
CHECK steps PASS corner known
INFO steps band 7 code 35
CHECK steps FAIL LOCKED held
END steps checks 2 failures 1
"""


def test_parse_counts_misses():
    misses, unknown = bench.parse("steps", GOOD)
    assert misses == ["LOCKED held"]
    assert unknown is None


def test_parse_reads_the_reset_count():
    text = "CASE reset\nUNKNOWN 3\nCHECK reset FAIL 3 unknown output bits after reset\nEND reset checks 1 failures 1\n"
    assert bench.parse("reset", text) == (["3 unknown output bits after reset"], 3)


@pytest.mark.parametrize("text", [
    GOOD.replace("INFO steps", "WARNING steps"),                       # unparsed line
    GOOD.replace("END steps checks 2 failures 1\n", ""),                # no end
    GOOD.replace("failures 1", "failures 0"),                          # end disagrees
    GOOD.replace("CASE steps", "CASE guard"),                          # another case
    "CASE steps\nEND steps checks 0 failures 0\n",                     # no check
    "",
])
def test_parse_rejects_garbled_logs(text):
    with pytest.raises(bench.BenchError):
        bench.parse("steps", text)


# RESET TEST ON THE RTL

def test_reset_case_runs(tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = bench.compile_testbench(tmp_path)
    misses, unknown = bench.run_case(image, tmp_path, "reset")
    assert misses == [] and unknown == 0


def test_unknown_case_fails(tmp_path):
    image = bench.compile_testbench(tmp_path)
    misses, unknown = bench.run_case(image, tmp_path, "nocase")
    assert misses == ["unknown case"]
