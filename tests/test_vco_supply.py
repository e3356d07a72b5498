import importlib.util
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from viglo import oscillator
from viglo.spice import SimulationError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "vco_supply.py"
spec = importlib.util.spec_from_file_location("vco_supply_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.71
CARRIER = 0.7e9
RIPPLE = 20e6
STEP = 2e-12


def clock(peak, phase=0.0, stop=1.2e-6, drift=0.0):
    """Rail-to-rail clock whose edges move by PEAK sin(2 pi fm t + PHASE) (s), its rate changing by DRIFT per s."""
    time = np.arange(0, stop, STEP)
    offset = peak * np.sin(2 * np.pi * RIPPLE * time + phase)
    cycles = CARRIER * (time - offset) + 0.5 * drift * time ** 2
    value = VDD * (0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * cycles)))
    return time, value


def ripple_of(time, value, periods=10):
    return bench.ripple_jitter(time, value, 1.0 + 2e-4 * np.sin(2 * np.pi * RIPPLE * time), VDD, periods)


# KNOWN ANSWERS

def test_sine_on_the_edges_gives_twice_its_peak():
    result = ripple_of(*clock(10e-12))
    assert result.tj_pp == pytest.approx(20e-12, rel=0.03)
    assert result.frequency == pytest.approx(CARRIER, rel=1e-4)
    assert abs(result.drift) < 0.02e-12


def test_clean_clock_has_no_jitter():
    assert ripple_of(*clock(0.0)).tj_pp < 0.3e-12


def test_fewer_periods_give_the_same_tone():
    full = ripple_of(*clock(8e-12)).tj_pp
    short = ripple_of(*clock(8e-12), periods=4).tj_pp
    assert short == pytest.approx(full, rel=0.03)


def test_vreg_tone_amplitude():
    assert ripple_of(*clock(5e-12)).vreg_ripple == pytest.approx(2e-4, rel=1e-3)


def test_phase_follows_the_modulation():
    assert ripple_of(*clock(10e-12)).tie_phase == pytest.approx(0.0, abs=5)
    assert ripple_of(*clock(10e-12, phase=np.pi / 2)).tie_phase == pytest.approx(90.0, abs=5)
    assert abs(ripple_of(*clock(10e-12, phase=np.pi)).tie_phase) == pytest.approx(180.0, abs=5)


def test_worse_point_wins_and_missing_points_are_skipped():
    assert bench.worst({"lock": 30e-12, "low_end": 20e-12}) == ("lock", 30e-12)
    assert bench.worst({"lock": None, "low_end": 20e-12}) == ("low_end", 20e-12)


# FAILURES

def test_no_point_fails():
    with pytest.raises(SimulationError, match="none of the points"):
        bench.worst({"lock": None, "low_end": None})
    with pytest.raises(SimulationError):
        bench.worst({})


def test_garbled_figure_fails():
    with pytest.raises(SimulationError, match="not a finite"):
        bench.worst({"lock": float("nan"), "low_end": 20e-12})


def test_drifting_ring_fails():
    with pytest.raises(SimulationError, match="still settling"):
        ripple_of(*clock(5e-12, drift=1e14))


def test_short_run_fails():
    time, value = clock(5e-12, stop=0.9e-6)
    with pytest.raises(SimulationError, match="ripple periods needed"):
        ripple_of(time, value)


def test_clock_that_never_toggles_fails():
    time = np.arange(0, 1.2e-6, STEP)
    with pytest.raises(SimulationError):
        ripple_of(time, np.full(time.size, 0.2))


def test_garbled_waveform_fails():
    time, value = clock(5e-12)
    value[1000] = np.nan
    with pytest.raises(SimulationError):
        ripple_of(time, value)


def test_missing_edge_fails():
    time, value = clock(5e-12)
    # one high pulse held low, inside the window
    start = np.searchsorted(time, 0.8e-6)
    value[start:start + int(1.2 / CARRIER / STEP)] = 0.0
    with pytest.raises(SimulationError, match="missing or doubled"):
        ripple_of(time, value)


# SUPPLY PATHS OF THE DECK

CORNER = SimpleNamespace(header="/models/header.spice", netlist="/cells/cells.spice", vdd=VDD, name="ss")
RUN = [(5, 1.094, 7e-12, 1.2e-6)]


def test_one_supply_deck_is_unchanged():
    text = oscillator.transient_deck(CORNER, RUN, "supply", "sin(1.71 0.02 2e+07)")
    assert "vsupply vdd 0 sin(1.71 0.02 2e+07)" in text
    assert "xreg vctrl vreg en vdd 0 reg" in text
    assert "xvco vring bit0 bit1 bit2 bit3 clk divck vdd 0 vco" in text
    assert "alter vbit0 dc=1.71" in text and "alter vbit1 dc=0.0" in text


def test_split_deck_gives_each_path_its_source():
    text = oscillator.transient_deck(CORNER, RUN, "split", paths={"cell": "sin(1.71 0.02 2e+07)"})
    assert "vsupplyreg vddreg 0 1.71" in text
    assert "vsupplycell vddcell 0 sin(1.71 0.02 2e+07)" in text
    assert "vsupplybits vddbits 0 1.71" in text
    assert "renable vddreg en 10k" in text
    assert "xreg vctrl vreg en vddreg 0 reg" in text
    assert "xvco vring bit0 bit1 bit2 bit3 clk divck vddcell 0 vco" in text
    assert "ebit0 source0 0 vddbits 0 0" in text
    # band 5: bits 0 and 2 high
    assert [f"alter ebit{bit} gain={gain}" in text for bit, gain in enumerate((1, 0, 1, 0))] == [True] * 4
    assert "vbit" not in text


def test_split_deck_refuses_an_unknown_path():
    with pytest.raises(ValueError, match="unknown supply paths"):
        oscillator.transient_deck(CORNER, RUN, "split", paths={"buffer": "1.71"})


def test_split_deck_refuses_a_garbled_source():
    with pytest.raises(ValueError, match="not one source"):
        oscillator.transient_deck(CORNER, RUN, "split", paths={"reg": "1.71\nvbad x 0 1"})


def test_one_supply_and_paths_together_are_refused():
    with pytest.raises(ValueError, match="not both"):
        oscillator.transient_deck(CORNER, RUN, "split", "1.71", paths={"reg": "1.71"})


# SETTLING OF EACH RUN

def ripple_labels(monkeypatch, temp, drift):
    """Labels of the runs that ripple_runs makes at TEMP, on a clock whose rate drifts by DRIFT in a short run."""
    labels = []

    def run(deck, label, workdir):
        labels.append(label)

    def read(path, signals):
        long = labels[-1].endswith("_long")
        time, value = clock(2e-12, stop=(bench.SETTLE_LONG if long else bench.SETTLE) + 11 / RIPPLE,
                            drift=0.0 if long else drift)
        return {"time": time, "clk": value, "vreg": np.full(time.size, 1.0)}

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "read_wrdata", read)
    corner = SimpleNamespace(**vars(CORNER), temp=temp, workdir="/nonexistent")
    bench.ripple_runs(corner, (5, 1.094), CARRIER, [{}], "supply_lock", 10)
    return labels


def test_hot_run_settles_once_when_it_can(monkeypatch):
    assert ripple_labels(monkeypatch, 125, 0.0) == ["supply_lock_0"]


def test_hot_run_still_settling_runs_again_longer(monkeypatch):
    assert ripple_labels(monkeypatch, 125, 1e14) == ["supply_lock_0", "supply_lock_0_long"]


def test_cold_run_settles_long_from_the_start(monkeypatch):
    assert ripple_labels(monkeypatch, -40, 0.0) == ["supply_lock_0_long"]
