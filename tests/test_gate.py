import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from viglo import clock_gate
from viglo.clock_gate import gate_figures, largest_gap, steady_phase

BENCH = Path(__file__).resolve().parents[1] / "benches" / "gate.py"
spec = importlib.util.spec_from_file_location("gate_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.8
VBUF = 1.4
PERIOD = 1e-9
STEP = 2e-12
START = 12e-9
RAMP = 30e-12
PHASES = 16
CLK_DELAY = 0.3              # periods from a ring rising edge to its CLK rising edge
DIVCK_DELAY = 0.15


def train(time, begins, widths, levels):
    """Trapezoid pulses of RAMP edges from each begin time (s), WIDTHS long (s), to LEVELS (V)."""
    corners, values = [time[0]], [0.0]
    for begin, width, level in zip(begins, widths, levels):
        corners += [begin - RAMP / 2, begin + RAMP / 2, begin + width - RAMP / 2, begin + width + RAMP / 2]
        values += [0.0, level, level, 0.0]
    corners.append(time[-1])
    values.append(0.0)
    return np.interp(time, corners, values)


def gated_run(latency=2, duty=0.5, late=None, dropped=None, runt=None, divck_drop=None, divck_extra=None,
              stuck_after=None, phases=PHASES, periods=10):
    """Waveforms of an ideal gate: CLK pulse k runs where CKEN was high LATENCY ring cycles before.

    LATE (window, cycles) lets that many more pulses through after one CKEN fall. DROPPED and RUNT
    are CLK slots left out or cut to 0.7 VDD, DIVCK_DROP and DIVCK_EXTRA DIVCK slots left out or
    given a second edge, and STUCK_AFTER a CKEN rise after which CLK never runs again.
    """
    points, stop = bench.enable_points(START + 12 * PERIOD, PERIOD, VDD, phases, periods)
    time = np.arange(0, stop + PERIOD / 2, STEP)
    cken = np.interp(time, *zip(*points))
    ring = 0.55 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    slots = np.arange(int(time[-1] / PERIOD) + 1)
    running = np.interp((slots - latency) * PERIOD, time, cken) >= VDD / 2
    falls = np.array([moment for moment, level in points[1::2] if level == VDD])
    rises = np.array([moment for moment, level in points[1::2] if level == 0.0])
    if late is not None:
        window, cycles = late
        after = slots[(slots * PERIOD > falls[window]) & ~running][:cycles]
        running[after] = True
    if dropped is not None:
        running[dropped] = False
    if stuck_after is not None:
        running[slots * PERIOD > rises[stuck_after]] = False
    levels = np.full(slots.size, VDD)
    if runt is not None:
        levels[runt] = 0.7 * VDD
    present = slots[running]
    clk = train(time, (present + CLK_DELAY) * PERIOD, np.full(present.size, duty * PERIOD), levels[running])
    divck_slots = np.setdiff1d(slots, [] if divck_drop is None else [divck_drop])
    divck = train(time, (divck_slots + DIVCK_DELAY) * PERIOD, np.full(divck_slots.size, 0.5 * PERIOD),
                  np.full(divck_slots.size, VBUF))
    if divck_extra is not None:
        divck += train(time, [(divck_extra + DIVCK_DELAY + 0.7) * PERIOD], [0.15 * PERIOD], [VBUF])
    return {"time": time, "clk": clk, "divck": divck, "ring": ring, "cken": cken, "falls": falls, "rises": rises}


def figures(run, windows=PHASES):
    return gate_figures(run["time"], run["clk"], run["divck"], run["ring"], run["cken"], VDD, VBUF / 2, START,
                        windows)


@pytest.fixture(scope="module")
def clean():
    return figures(gated_run())


# KNOWN ANSWERS

def test_ideal_gate_of_two_cycles(clean):
    # CKEN falling less than 0.3 period after a ring edge still lets that edge's pulse out: 2 + 1.
    assert clean.stop_cycles == 3
    assert clean.start_cycles == 3
    assert set(clean.stops) == {2, 3}
    assert set(clean.starts) == {2, 3}
    assert clean.min_pulse_fraction == pytest.approx(0.5, abs=0.005)
    assert clean.partial_pulses == 0
    assert clean.lost_divck_edges == 0
    assert clean.held_low == 1
    assert clean.dropped_pulses == 0
    assert clean.period == pytest.approx(PERIOD, rel=1e-6)
    assert clean.running_frequency == pytest.approx(1 / PERIOD, rel=1e-6)


def test_phases_of_each_edge_step_by_a_sixteenth(clean):
    assert largest_gap(clean.fall_phases) == pytest.approx(1 / 16, abs=1e-3)
    assert largest_gap(clean.rise_phases) == pytest.approx(1 / 16, abs=1e-3)
    # each rise comes a 32nd of a period after the fall before it
    assert np.allclose((np.array(clean.rise_phases) - clean.fall_phases) % 1.0, 1 / 32, atol=1e-3)
    assert bench.check_phases(clean) == []


def test_a_shorter_latency_shifts_both_counts():
    shorter = figures(gated_run(latency=1))
    assert (shorter.stop_cycles, shorter.start_cycles) == (2, 2)


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_shortest_pulse_of_either_polarity(duty):
    result = figures(gated_run(duty=duty))
    assert result.min_pulse_fraction == pytest.approx(0.3, abs=0.005)
    assert result.partial_pulses > 0


@pytest.mark.parametrize("window", [3, 12])
def test_largest_stop_count_wins_wherever_it_is(clean, window):
    result = figures(gated_run(late=(window, 2)))
    assert result.stops[window] == clean.stops[window] + 2
    assert result.stop_cycles == clean.stops[window] + 2
    assert result.held_low == 1


# GATE FAILURES

def test_glitch_in_a_gated_window():
    run = gated_run()
    window = 5
    moment = run["rises"][window] - 3 * PERIOD
    run["clk"] = run["clk"] + train(run["time"], [moment], [0.15 * PERIOD], [VDD])
    clean = figures(gated_run())
    result = figures(run)
    assert result.min_pulse_fraction == pytest.approx(0.15, abs=0.01)
    assert result.partial_pulses == 1
    assert result.stops[window] == clean.stops[window] + 1
    assert result.held[window] is False and result.held_low == 0


def test_bump_under_half_vdd_is_not_held_low(clean):
    run = gated_run()
    moment = run["rises"][7] - 4 * PERIOD
    run["clk"] = run["clk"] + train(run["time"], [moment], [0.2 * PERIOD], [0.3 * VDD])
    result = figures(run)
    assert result.held_low == 0
    assert result.partial_pulses == 0
    assert result.stops == clean.stops


def test_runt_pulse_is_partial():
    run = gated_run()
    slot = int(run["rises"][4] / PERIOD) + 6
    result = figures(gated_run(runt=slot))
    assert result.partial_pulses == 1
    assert result.bad_pulses[0].extreme == pytest.approx(0.7 * VDD, abs=1e-3)


def test_dropped_pulse_while_enabled():
    run = gated_run()
    slot = int(run["rises"][9] / PERIOD) + 6
    result = figures(gated_run(dropped=slot))
    assert result.dropped_pulses == 1
    assert result.min_pulse_fraction == pytest.approx(0.5, abs=0.005)


def test_missing_divck_edge():
    result = figures(gated_run(divck_drop=150))
    assert result.lost_divck_edges == 1
    assert result.missing_divck[0] == pytest.approx((150 + DIVCK_DELAY) * PERIOD, abs=0.1 * PERIOD)


def test_extra_divck_edge():
    result = figures(gated_run(divck_extra=200))
    assert result.lost_divck_edges == 1
    assert len(result.extra_divck) == 1


def test_flat_divck_loses_every_edge():
    run = gated_run()
    run["divck"] = np.zeros_like(run["time"])
    assert figures(run).lost_divck_edges > 300


def test_clock_that_never_restarts_fails():
    with pytest.raises(ValueError, match="does not start"):
        figures(gated_run(stuck_after=10))


# MISSING OR GARBLED INPUT

def test_wrong_number_of_windows_fails():
    with pytest.raises(ValueError, match="15 each expected"):
        figures(gated_run(), windows=15)


def test_cken_starting_low_fails():
    run = gated_run()
    run["cken"] = VDD - run["cken"]
    with pytest.raises(ValueError, match="starts low"):
        figures(run)


def test_flat_ring_fails():
    run = gated_run()
    run["ring"] = np.full_like(run["time"], 0.5)
    with pytest.raises(ValueError):
        figures(run)


def test_stuck_clock_fails():
    run = gated_run()
    run["clk"] = np.zeros_like(run["time"])
    with pytest.raises(ValueError):
        figures(run)


def test_garbled_waveforms_fail():
    run = gated_run()
    run["clk"] = run["clk"].copy()
    run["clk"][1000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        figures(run)
    run = gated_run()
    run["divck"] = run["divck"][:-1]
    with pytest.raises(ValueError, match="one length"):
        figures(run)
    run = gated_run()
    with pytest.raises(ValueError, match="outside the data"):
        gate_figures(run["time"], run["clk"], run["divck"], run["ring"], run["cken"], VDD, VBUF / 2, 1.0, PHASES)


# PHASES

def test_largest_gap_known_answers():
    assert largest_gap([0.0, 0.25, 0.5]) == pytest.approx(0.5)
    assert largest_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert largest_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert largest_gap([0.3]) == pytest.approx(1.0)
    assert largest_gap(np.arange(16) / 16 + 0.01) == pytest.approx(1 / 16)


def test_largest_gap_rejects_nothing_or_nan():
    with pytest.raises(ValueError):
        largest_gap([])
    with pytest.raises(ValueError):
        largest_gap([0.1, np.nan])


def test_steady_phase_wraps_and_refuses_a_spread():
    wrapped = steady_phase([3.95, 5.05, 7.0])
    assert min(wrapped, 1 - wrapped) < 0.02
    assert steady_phase([1.3, 2.3, 3.31]) == pytest.approx(0.303, abs=0.01)
    with pytest.raises(ValueError, match="no steady phase"):
        steady_phase(np.arange(16) / 16 + np.arange(16))


def test_check_phases_flags_a_slipping_run(clean):
    slipped = SimpleNamespace(fall_phases=tuple(np.arange(16) * 0.04), rise_phases=clean.rise_phases)
    failures = bench.check_phases(slipped)
    assert len(failures) == 1 and "falls" in failures[0]
    short = SimpleNamespace(fall_phases=clean.fall_phases[:15], rise_phases=clean.rise_phases)
    assert len(bench.check_phases(short)) == 1


# STIMULUS AND DECK

def test_enable_edges_step_a_thirty_second_a_window():
    points, stop = bench.enable_points(20e-9, PERIOD, VDD)
    starts = np.array([moment for moment, _ in points[1::2]])
    assert starts.size == 2 * PHASES
    assert np.allclose(np.diff(starts), (bench.WINDOW_PERIODS + 1 / 32) * PERIOD)
    assert [level for _, level in points[2::2]] == [0.0, VDD] * PHASES
    assert all(later - moment == pytest.approx(bench.EDGE) for (moment, _), (later, _) in
               zip(points[1::2], points[2::2]))
    assert stop == pytest.approx(starts[-1] + (bench.WINDOW_PERIODS + 1 / 32) * PERIOD)


def test_enable_points_refuse_nonsense():
    with pytest.raises(ValueError):
        bench.enable_points(20e-9, 0.0, VDD)
    with pytest.raises(ValueError):
        bench.enable_points(20e-9, 40e-12, VDD)


def test_deck_drives_cken_once_through_a_resistor():
    corner = SimpleNamespace(vdd=VDD, header=Path("/models/header.spice"), netlist=Path("/cells/cells.spice"))
    points, stop = bench.enable_points(20e-9, PERIOD, VDD)
    text = bench.deck(corner, 5, 1.15, points, 10e-12, stop, "gate")
    assert len(re.findall(r"^vcken ckendrive 0 pwl\(", text, re.MULTILINE)) == 1
    assert len(re.findall(r"^rcken ckendrive cken 1k$", text, re.MULTILINE)) == 1
    assert not re.search(r"^rcken vdd", text, re.MULTILINE)
    assert re.search(r"^xvco vring vbuf bit0 bit1 bit2 bit3 cken en clk divck vdd 0 vco$", text, re.MULTILINE)
    assert "alter vbit0 dc=1.8" in text and "alter vbit1 dc=0.0" in text and "alter vbit2 dc=1.8" in text
    assert "vcontrol source 0 1.15000" in text
    assert "set num_threads=1" in text
