import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("div_bench", Path(__file__).resolve().parent.parent / "benches" / "div.py")
div_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(div_bench)


def divider(limit, tried=None):
    def counts(name, frequency):
        if tried is not None:
            tried.append(frequency)
        return frequency <= limit
    return counts


def test_limit_found_within_two_percent():
    tried = []
    right, wrong = div_bench.highest_correct(divider(2.10e9, tried), 2.63e9)
    assert 2.10e9 / 1.02 <= right <= 2.10e9 < wrong <= right * 1.02
    assert len(tried) <= div_bench.HALVINGS + div_bench.SEARCH_STEPS


def test_limit_near_the_top_and_near_half():
    for limit in (2.60e9, 1.32e9):
        right, wrong = div_bench.highest_correct(divider(limit), 2.63e9)
        assert right <= limit < wrong <= right * 1.02


def test_limit_at_a_quarter():
    right, wrong = div_bench.highest_correct(divider(0.70e9), 2.63e9)
    assert 0.70e9 / 1.02 <= right <= 0.70e9 < wrong


def test_nothing_counts():
    right, wrong = div_bench.highest_correct(divider(0.1e9), 2.63e9)
    assert right == 0.0
    assert wrong == pytest.approx(2.63e9 / 4)


def test_bad_top():
    with pytest.raises(ValueError):
        div_bench.highest_correct(divider(1e9), 0.0)
    with pytest.raises(ValueError):
        div_bench.highest_correct(divider(1e9), float("nan"))


def test_failed_run_is_not_a_count():
    def broken(name, frequency):
        raise div_bench.SimulationError(f"{name}: no FB edge")
    with pytest.raises(div_bench.SimulationError):
        div_bench.highest_correct(broken, 2.63e9)


def test_input_device_named_from_the_cell():
    cell = Path(__file__).resolve().parent.parent / "circuits" / "div.spice"
    assert div_bench.input_device(cell.read_text()) == "m.xdut.xinp1.msky130_fd_pr__pfet_01v8_hvt"


def test_input_device_missing_fails():
    with pytest.raises(div_bench.SimulationError, match="no pmos XINP1"):
        div_bench.input_device(".subckt div DIVCK FB VDD VSS\nXINN1 CKB DIVCK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends div\n")
    with pytest.raises(div_bench.SimulationError, match="no div cell"):
        div_bench.input_device(".subckt vco A B\n.ends vco\n")
