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
StillSettling = bench.StillSettling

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
    vreg = 1.0 + 2e-4 * np.sin(2 * np.pi * RIPPLE * time)
    vbuf = 1.35 + 3e-4 * np.sin(2 * np.pi * RIPPLE * time + np.pi / 2)
    return bench.ripple_jitter(time, value, vreg, vbuf, VDD, periods)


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


def test_vbuf_tone_amplitude_and_phase():
    result = ripple_of(*clock(5e-12))
    assert result.vbuf_ripple == pytest.approx(3e-4, rel=1e-3)
    assert bench.phase_of(result.vbuf) == pytest.approx(90.0, abs=0.5)
    assert bench.phase_of(result.vreg) == pytest.approx(0.0, abs=0.5)


def test_fundamental_of_the_error():
    result = ripple_of(*clock(10e-12, phase=np.pi / 2))
    assert 2 * abs(result.tie) == pytest.approx(20e-12, rel=0.03)
    assert result.tie_phase == pytest.approx(90.0, abs=5)


def test_ring_share_of_a_vreg_ripple():
    # 0.2 mV at 20 MHz and Kv/f0 of 3.1 per volt: (Kv/f0) v / (pi fm) p-p, 90 degrees ahead of VREG
    share = bench.ring_share(2e-4 + 0j, 3.1)
    assert 2 * abs(share) == pytest.approx(3.1 * 2e-4 / (np.pi * RIPPLE))
    assert bench.phase_of(share) == pytest.approx(90.0)
    assert bench.phase_of(bench.ring_share(2e-4j, 3.1)) == pytest.approx(180.0)


def test_ring_whose_rate_follows_vreg_matches_its_share():
    time = np.arange(0, 1.2e-6, STEP)
    vreg = 1.0 + 2e-3 * np.sin(2 * np.pi * RIPPLE * time)
    gain = 3.0                                   # Kv/f0 per volt
    cycles = np.cumsum(CARRIER * (1 + gain * (vreg - 1.0))) * STEP
    value = VDD * (0.5 + 0.5 * np.tanh(20 * np.sin(2 * np.pi * cycles)))
    result = bench.ripple_jitter(time, value, vreg, vreg, VDD, 10)
    share = bench.ring_share(result.vreg, gain)
    assert abs(result.tie - share) < 0.03 * abs(share)
    assert result.tj_pp == pytest.approx(2 * abs(share), rel=0.05)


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


def test_slow_drift_that_bends_the_error_fails():
    # The period moves by about 0.08 ps over the window, which bends the error by some 3 ps at 0.7 GHz.
    rate = 0.08e-12 / (1 / CARRIER) ** 2 / 0.5e-6
    with pytest.raises(StillSettling, match="still settling"):
        ripple_of(*clock(5e-12, drift=rate))


def test_quiet_twin_takes_the_settling_off():
    rate = 0.1e-12 / (1 / CARRIER) ** 2 / 0.5e-6
    time, value = clock(5e-12, drift=rate)
    quiet = bench.clock_edges(*clock(0.0, drift=rate), VDD)
    result = bench.ripple_jitter(time, value, np.full(time.size, 1.0), np.full(time.size, 1.35), VDD, 10, quiet=quiet)
    assert result.quiet and result.bow < 0.05e-12
    assert result.tj_pp == pytest.approx(10e-12, rel=0.03)


def test_quiet_twin_that_does_not_pair_fails():
    time, value = clock(5e-12)
    quiet = bench.clock_edges(*clock(0.0), VDD) + 0.5 / CARRIER
    with pytest.raises(SimulationError, match="do not pair"):
        bench.ripple_jitter(time, value, np.full(time.size, 1.0), np.full(time.size, 1.35), VDD, 10, quiet=quiet)


def test_settled_ring_reports_its_bow():
    rate = 0.005e-12 / (1 / CARRIER) ** 2 / 0.5e-6
    result = ripple_of(*clock(5e-12, drift=rate))
    assert result.bow == pytest.approx(0.005e-12 * 350 / 8, rel=0.25)
    assert result.bow < bench.BOW_LIMIT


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
    assert "xbufreg vbuf en vdd 0 bufreg" in text
    assert "xvco vring vbuf bit0 bit1 bit2 bit3 cken en clk divck vdd 0 vco" in text
    assert "alter vbit0 dc=1.71" in text and "alter vbit1 dc=0.0" in text


def test_split_deck_gives_each_path_its_source():
    text = oscillator.transient_deck(CORNER, RUN, "split", paths={"cell": "sin(1.71 0.02 2e+07)"})
    assert "vsupplyreg vddreg 0 1.71" in text
    assert "vsupplycell vddcell 0 sin(1.71 0.02 2e+07)" in text
    assert "vsupplybits vddbits 0 1.71" in text
    assert "renable vddenable en 10k" in text and "vsupplyenable vddenable 0 1.71" in text
    assert "xreg vctrl vreg en vddreg 0 reg" in text
    assert "vsupplybuf vddbuf 0 1.71" in text
    assert "xbufreg vbuf en vddbuf 0 bufreg" in text
    assert "xvco vring vbuf bit0 bit1 bit2 bit3 cken en clk divck vddcell 0 vco" in text
    assert "rcken vddcell cken 1k" in text
    assert "ebit0 source0 0 vddbits 0 0" in text
    # band 5: bits 0 and 2 high
    assert [f"alter ebit{bit} gain={gain}" in text for bit, gain in enumerate((1, 0, 1, 0))] == [True] * 4
    assert "vbit" not in text


def test_enable_path_alone_leaves_the_regulator_clean():
    text = oscillator.transient_deck(CORNER, RUN, "split", paths={"enable": "sin(1.71 0.02 2e+07)"})
    assert "vsupplyenable vddenable 0 sin(1.71 0.02 2e+07)" in text
    assert "vsupplyreg vddreg 0 1.71" in text and "renable vddenable en 10k" in text
    assert "renable vddreg" not in text


def test_every_path_has_a_name():
    assert set(bench.PATH_NAMES) == set(oscillator.SUPPLY_PATHS)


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

def settle_runs(monkeypatch, temp, drift, quiet_drift=None, settled=bench.SETTLE_LONG, settle_from=None, twins=None):
    """Labels and result of the runs that ripple_runs makes at TEMP, on a clock with 2 ps of ripple whose
    rate drifts by DRIFT (by QUIET_DRIFT in its quiet twin) in a run that settles for less than SETTLED."""
    labels, decks = [], {}

    def run(deck, label, workdir):
        labels.append(label)
        decks[label] = deck

    def read(path, signals):
        label = labels[-1]
        quiet = label.startswith("supply_quiet")
        settle = bench.SETTLE_LONG if label.endswith("_long") else bench.SETTLE
        rate = (quiet_drift if quiet and quiet_drift is not None else drift) if settle < settled else 0.0
        time, value = clock(0.0 if quiet else 2e-12, stop=settle + 11 / RIPPLE, drift=rate)
        return {"time": time, "clk": value, "vreg": np.full(time.size, 1.0), "vbuf": np.full(time.size, 1.35)}

    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "read_wrdata", read)
    corner = SimpleNamespace(**vars(CORNER), temp=temp, workdir="/nonexistent")
    result = bench.ripple_runs(corner, (5, 1.094), CARRIER, [{"reg": "sin(1.71 0.02 2e+07)"}], "supply_lock", 10,
                               settle_from, twins or bench.QuietTwins(corner))[0]
    for label, deck in decks.items():
        if label.startswith("supply_quiet"):
            assert "vsupplyreg vddreg 0 1.71" in deck and "sin(" not in deck
    return labels, result


def test_hot_run_settles_once_when_it_can(monkeypatch):
    labels, result = settle_runs(monkeypatch, 125, 0.0)
    assert labels == ["supply_lock_0"] and not result.quiet


def test_still_settling_run_takes_off_its_quiet_twin(monkeypatch):
    labels, result = settle_runs(monkeypatch, 125, 2e11)
    assert labels == ["supply_lock_0", "supply_quiet_5_10940"]
    assert result.quiet and result.bow < 0.05e-12
    assert result.tj_pp == pytest.approx(4e-12, rel=0.05)


def test_twin_that_does_not_match_runs_again_longer(monkeypatch):
    labels, result = settle_runs(monkeypatch, 125, 2e11, quiet_drift=0.0)
    assert labels == ["supply_lock_0", "supply_quiet_5_10940", "supply_lock_0_long"]
    assert not result.quiet


def test_run_still_settling_after_the_longest_fails(monkeypatch):
    with pytest.raises(SimulationError, match="still settling"):
        settle_runs(monkeypatch, 125, 5e10, quiet_drift=0.0, settled=1.0)


def test_cold_run_settles_long_from_the_start(monkeypatch):
    assert settle_runs(monkeypatch, -40, 0.0)[0] == ["supply_lock_0_long"]


def test_split_starts_from_the_settling_of_the_main_run(monkeypatch):
    assert settle_runs(monkeypatch, 125, 0.0, settle_from=bench.SETTLE_LONG)[0] == ["supply_lock_0_long"]


def test_quiet_twin_runs_once_for_every_case_at_its_point(monkeypatch):
    corner = SimpleNamespace(**vars(CORNER), temp=-40, workdir="/nonexistent")
    twins = bench.QuietTwins(corner)
    first, _ = settle_runs(monkeypatch, -40, 2e11, twins=twins, settled=1.0)
    again, _ = settle_runs(monkeypatch, -40, 2e11, twins=twins, settled=1.0)
    assert first == ["supply_lock_0_long", "supply_quiet_5_10940_long"]
    assert again == ["supply_lock_0_long"]
