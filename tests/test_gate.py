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


# FOLDING THE TWO TOGGLE CASES

def test_worst_figures_take_each_figure_at_its_worse_case(clean):
    broken = SimpleNamespace(min_pulse_fraction=0.31, stop_cycles=2, start_cycles=5, partial_pulses=2,
                             lost_divck_edges=0, held_low=0, dropped_pulses=1)
    worst = clock_gate.worst_figures({"normal": clean, "fast": broken})
    assert worst == {"min_pulse_fraction": 0.31, "stop_cycles": clean.stop_cycles, "start_cycles": 5,
                     "partial_pulses": 2, "lost_divck_edges": 0, "held_low": 0, "dropped_pulses": 1}
    assert clock_gate.worst_figures({"normal": clean})["min_pulse_fraction"] == clean.min_pulse_fraction


def test_worst_figures_of_a_runt_in_the_fast_case():
    fast = figures(gated_run(runt=int(gated_run()["rises"][4] / PERIOD) + 6))
    worst = clock_gate.worst_figures({"normal": figures(gated_run()), "fast": fast})
    assert worst["partial_pulses"] == 1


def test_worst_figures_refuse_no_case():
    with pytest.raises(ValueError):
        clock_gate.worst_figures({})


# START-UP

START_STEP = 25e-12
RISE = 20e-9
STARTUP_END = 2.2e-6


def startup_run(glitch=None, cken_high=False, vbuf_late=False, ring_dead=False, vreg_early=False, ring_early=False):
    """Waveforms of a clean start: the rails rise after REGEN, the ring starts once VREG is up."""
    time = np.arange(0, STARTUP_END, START_STEP)
    after = np.clip(time - RISE, 0, None)
    en = np.where(time > RISE, VDD, 0.0)
    vreg = 1.2 * (1 - np.exp(-after / 100e-9))
    if vreg_early:
        vreg = np.where(time < RISE, 0.8, vreg)
    settle = 1.5e-6 if vbuf_late else 200e-9
    vbuf = VBUF * (1 - np.exp(-after / settle))
    ring = np.where(time > RISE + 300e-9, 0.6 + 0.5 * np.sin(2 * np.pi * time / PERIOD), vreg)
    if ring_dead:
        ring = np.where(time > 1.5e-6, 1.2, ring)
    if ring_early:
        vreg = np.where(time < RISE, 0.3, vreg)
        ring = np.where(time < RISE, 0.3 * (np.sin(2 * np.pi * time / PERIOD) > 0), ring)
    clk = np.zeros_like(time)
    if glitch is not None:
        clk = train(time, [glitch], [0.1e-9], [0.5 * VDD])
    cken = np.full_like(time, 0.5 * VDD if cken_high else 0.0)
    gated = np.where(time > RISE + 300e-9, 0.03, 0.0)
    return {"time": time, "clk": clk, "cken": cken, "en": en, "vreg": vreg, "vbuf": vbuf, "ring": ring, "gated": gated, "gateen": gated}


def startup_checks(run):
    return bench.startup_checks(run, VDD, RISE, 1 / PERIOD, VBUF)


def test_clean_start_has_no_pulse_and_meets_its_conditions():
    figures, pulses, failures = startup_checks(startup_run())
    assert failures == []
    assert figures["startup_pulses"] == 0 and pulses == ()
    assert figures["f_ring_end_ghz"] == pytest.approx(1.0, rel=1e-3)
    assert figures["vbuf_end"] == pytest.approx(VBUF, abs=1e-3)
    assert figures["vbuf_settle_us"] == pytest.approx(0.2 * np.log(VBUF / 0.01), abs=0.01)
    assert figures["ring_edges_at_rest"] == 0
    assert figures["gated_peak_v"] == pytest.approx(0.03)
    assert figures["vreg_ring_start_v"] == pytest.approx(1.2 * (1 - np.exp(-3)), abs=0.02)


def test_a_tenth_of_a_nanosecond_pulse_is_counted():
    figures, pulses, failures = startup_checks(startup_run(glitch=700e-9))
    assert failures == []
    assert figures["startup_pulses"] == 1
    assert pulses[0].start == pytest.approx(700e-9, abs=0.05e-9)
    assert pulses[0].extreme == pytest.approx(0.5 * VDD, abs=1e-3)


@pytest.mark.parametrize("fault, words", [
    ({"cken_high": True}, "CKEN reaches"),
    ({"vbuf_late": True}, "VBUF moves"),
    ({"ring_dead": True}, "the ring runs at 0.0000 GHz"),
    ({"vreg_early": True}, "VREG reaches"),
    ({"ring_early": True}, "cycles before REGEN rises"),
])
def test_start_that_misses_its_conditions_fails(fault, words):
    _, _, failures = startup_checks(startup_run(**fault))
    assert any(words in failure for failure in failures), failures


def test_ring_that_never_starts_fails():
    run = startup_run()
    run["ring"] = run["vreg"].copy()
    _, _, failures = startup_checks(run)
    assert any("not seen to start" in failure for failure in failures)
    assert any("0.0000 GHz at the end" in failure for failure in failures)


def test_vbuf_at_another_level_fails():
    _, _, failures = bench.startup_checks(startup_run(), VDD, RISE, 1 / PERIOD, VBUF + 0.05)
    assert any("VBUF ends at" in failure for failure in failures)


def test_start_too_short_for_its_windows_fails():
    run = startup_run()
    short = {name: values[run["time"] < RISE + 0.5e-6] for name, values in run.items()}
    with pytest.raises(bench.SimulationError, match="too short"):
        startup_checks(short)


def test_excursions_known_answers():
    time = np.arange(0, 10e-9, 10e-12)
    value = train(time, [1e-9, 4e-9], [0.5e-9, 1e-9], [VDD, 0.15 * VDD])
    pulses = clock_gate.excursions(time, value, 0.1 * VDD)
    assert len(pulses) == 2
    assert pulses[0].stop - pulses[0].start == pytest.approx(0.5e-9 + 0.8 * RAMP, abs=5e-12)
    assert pulses[1].extreme == pytest.approx(0.15 * VDD)
    assert clock_gate.excursions(time, value, 0.2 * VDD)[0].extreme == pytest.approx(VDD)
    assert len(clock_gate.excursions(time, value, 0.2 * VDD)) == 1


def test_excursions_open_and_close_at_the_ends():
    time = np.arange(0, 5e-9, 10e-12)
    value = np.where((time < 1e-9) | (time > 4e-9), VDD, 0.0)
    pulses = clock_gate.excursions(time, value, 0.1 * VDD)
    assert len(pulses) == 2
    assert pulses[0].start == 0.0 and pulses[1].stop == pytest.approx(time[-1])


def test_excursions_refuse_garbled_input():
    with pytest.raises(ValueError):
        clock_gate.excursions([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        clock_gate.excursions([0.0, 1.0], [0.0, np.nan], 0.5)


def test_startup_deck_raises_regen_through_a_resistor_with_cken_low():
    corner = SimpleNamespace(vdd=VDD, header=Path("/models/header.spice"), netlist=Path("/cells/cells.spice"))
    text = bench.startup_deck(corner, 6, 1.15, "gate_startup")
    assert re.search(r"^venable enabledrive 0 pwl\(0\.00000e\+00 0\.0000 5\.00000e-08 0\.0000 5\.10000e-08 1\.8000\)$",
                     text, re.MULTILINE)
    assert re.search(r"^renable enabledrive en 1k$", text, re.MULTILINE)
    assert not re.search(r"^renable vdd", text, re.MULTILINE)
    assert re.search(r"^vcken ckendrive 0 0$", text, re.MULTILINE)
    assert not re.search(r"^rcken vdd", text, re.MULTILINE)
    assert re.search(r"^xbufreg vbuf en vdd 0 bufreg$", text, re.MULTILINE)
    assert re.search(r"^tran 2\.5e-11 5\.05e-06 0 2\.5e-11$", text, re.MULTILINE)


# WHOLE-PULSE RANGE

def fake_range(limit=2.5e9, gain=2e9, floor=1e9):
    """EVALUATE of a band whose frequency rises GAIN per volt from FLOOR and whose pulses break above LIMIT."""
    calls = []

    def evaluate(vctrls):
        calls.append(list(vctrls))
        return [clock_gate.RangePoint(vctrl=v, frequency=floor + gain * v, shortest=0.45 if floor + gain * v <= limit
                                      else 0.3, whole=floor + gain * v <= limit) for v in vctrls]
    return evaluate, calls


def test_search_lands_within_its_resolution_of_the_limit():
    evaluate, calls = fake_range()
    best, points = clock_gate.whole_pulse_search(evaluate, [0.2, 0.5, 0.8, 1.1], 0.05e9)
    assert best.whole and 2.45e9 <= best.frequency <= 2.5e9
    assert len(calls[0]) == 4 and all(len(call) == 1 for call in calls[1:])
    assert len(calls) <= 6
    assert [point.vctrl for point in points] == sorted(point.vctrl for point in points)


def test_search_with_every_point_whole_gives_the_highest():
    evaluate, calls = fake_range(limit=10e9)
    best, points = clock_gate.whole_pulse_search(evaluate, [0.2, 0.5, 1.1, 0.8], 0.05e9)
    assert best.vctrl == 1.1 and len(calls) == 1 and len(points) == 4


def test_search_that_starts_broken_fails():
    evaluate, _ = fake_range(limit=1.1e9)
    with pytest.raises(ValueError, match="not whole"):
        clock_gate.whole_pulse_search(evaluate, [0.2, 0.5], 0.05e9)


def clock_run(duty=0.5, swing=VDD, skip=None):
    time = np.arange(0, 40 * PERIOD, STEP)
    slots = np.arange(2, 38)
    if skip is not None:
        slots = slots[slots % skip != 0]
    clk = train(time, (slots + 0.3) * PERIOD, np.full(slots.size, duty * PERIOD), np.full(slots.size, swing))
    ring = 0.55 + 0.5 * np.sin(2 * np.pi * time / PERIOD)
    return time, clk, ring


def test_range_point_of_a_whole_clock():
    point = clock_gate.range_point(1.3, *clock_run(), VDD, 0.0, 24)
    assert point.whole and point.frequency == pytest.approx(1 / PERIOD, rel=1e-6)
    assert point.shortest == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("run", [{"duty": 0.35}, {"swing": 0.8 * VDD}, {"skip": 5}])
def test_range_point_of_a_broken_clock(run):
    assert not clock_gate.range_point(1.3, *clock_run(**run), VDD, 0.0, 20).whole


def test_range_point_of_a_flat_clock_takes_the_ring():
    time, clk, ring = clock_run()
    point = clock_gate.range_point(1.3, time, np.zeros_like(clk), ring, VDD, 0.0, 24)
    assert not point.whole and point.frequency == pytest.approx(1 / PERIOD, rel=1e-3)


def test_range_point_of_a_short_run_fails():
    with pytest.raises(ValueError, match="ring cycles"):
        clock_gate.range_point(1.3, *clock_run(), VDD, 0.0, 60)


def test_range_vctrls_run_from_vmid_past_the_window():
    assert bench.range_vctrls(1.8) == [1.152, 1.404, 1.602, 1.8]


def test_range_point_outside_its_bounds_runs_again_about_its_count(monkeypatch):
    calls = []
    shown = 1.108e9

    def fake_run(corner, vctrls, bounds, name):
        calls.append((list(vctrls), list(bounds), name))
        if name.endswith("_retry"):
            return [(clock_gate.RangePoint(vctrl=vctrl, frequency=shown, shortest=0.45, whole=True), shown)
                    for vctrl in vctrls]
        return [(clock_gate.RangePoint(vctrl=1.0, frequency=1.5e9, shortest=0.45, whole=True), 1.5e9),
                (bench.SimulationError("outside the bounds"), shown),
                (bench.SimulationError("3 ring cycles"), None)]

    monkeypatch.setattr(bench, "range_run", fake_run)
    points = bench.range_points(None, lambda band, vctrl: 1.778e9, [1.0, 1.71, 1.9], "gate_range_1")
    assert [point.frequency for point in points] == [1.5e9, shown, shown]
    assert calls[1][0] == [1.71, 1.9] and calls[1][2] == "gate_range_1_retry"
    assert calls[1][1][0] == pytest.approx((shown / 1.5, shown * 1.5))
    slowest, fastest = calls[0][1][2]
    assert calls[1][1][1] == pytest.approx((slowest / 4, fastest * 1.5))


def test_range_point_that_fails_again_fails(monkeypatch):
    def fake_run(corner, vctrls, bounds, name):
        return [(bench.SimulationError(f"{name} outside"), 1.108e9) for _ in vctrls]

    monkeypatch.setattr(bench, "range_run", fake_run)
    with pytest.raises(bench.SimulationError, match="run again: gate_range_1_retry outside"):
        bench.range_points(None, lambda band, vctrl: 1.778e9, [1.71], "gate_range_1")


# TAPER STATIC CURRENT

SCHEMATIC = """\
.subckt vco VREG VBUF B0 B1 B2 B3 CKEN REGEN CLK DIVCK VDD VSS
XTAPER1P TAPER1 GATED VDD VDD sky130_fd_pr__pfet_01v8{model} w=14 l=0.2 nf=2
XTAPER1N TAPER1 GATED VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
XTAPER2P CLK TAPER1 VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=4
.ends vco
"""

EXTRACTED = """\
.subckt vco VREG VBUF B0 B1 B2 B3 CKEN REGEN CLK DIVCK VDD VSS
X57 VDD taper1 CLK VDD sky130_fd_pr__pfet_01v8 w=7 l=0.15
X94 taper1 gated VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2
X95 VDD gated taper1 VDD sky130_fd_pr__pfet_01v8 w=7 l=0.2
X147 taper1 gated VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
.ends
"""


@pytest.mark.parametrize("model", ["", "_hvt"])
def test_taper_device_found_in_the_schematic(model):
    assert bench.taper_devices(SCHEMATIC.format(model=model)) == [f"m.xvco.xtaper1p.msky130_fd_pr__pfet_01v8{model}"]


def test_taper_fingers_found_in_the_extraction():
    assert bench.taper_devices(".subckt reg A B\n.ends reg\n" + EXTRACTED) == [
        "m.xvco.x94.msky130_fd_pr__pfet_01v8", "m.xvco.x95.msky130_fd_pr__pfet_01v8"]


def test_taper_device_missing_fails():
    with pytest.raises(bench.SimulationError, match="no pmos"):
        bench.taper_devices(SCHEMATIC.format(model="").replace("TAPER1 GATED VDD VDD", "TAPER1 GATEDB VDD VDD"))
    with pytest.raises(bench.SimulationError, match="no vco cell"):
        bench.taper_devices(".subckt reg A B\n.ends reg\n")


def taper_run(plateaus=8, level=24e-6):
    time = np.arange(0, 20e-9, 5e-12)
    gated = train(time, (np.arange(plateaus) * 2 + 3) * PERIOD, np.full(plateaus, PERIOD), np.full(plateaus, VBUF))
    drain = VDD - train(time, (np.arange(plateaus) * 2 + 3.1) * PERIOD, np.full(plateaus, 0.8 * PERIOD),
                        np.full(plateaus, VDD))
    # switching current at every edge of the gate, the static level between them
    current = -np.where(gated > VBUF - 0.005, level, 0.0) - 1e-3 * (np.abs(np.gradient(gated, time)) > 1e6)
    return time, gated, np.full_like(time, VBUF), drain, current


def test_plateau_current_leaves_the_edges_out():
    mean, largest = clock_gate.plateau_current(*taper_run(), 2e-9, VDD)
    assert mean == pytest.approx(24e-6, rel=1e-3)
    assert largest == pytest.approx(24e-6, rel=1e-3)


def test_plateau_current_needs_plateaus():
    with pytest.raises(ValueError, match="2 plateaus"):
        clock_gate.plateau_current(*taper_run(plateaus=2), 2e-9, VDD)
    time, gated, rail, drain, current = taper_run()
    current[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        clock_gate.plateau_current(time, gated, rail, drain, current, 2e-9, VDD)


def test_header_at_changes_temperature_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.include models.spice\n.temp 27\n")
    corner = bench.corner_from_env.__globals__["Corner"]("ss", 1.71, 27, header, tmp_path / "cells.spice",
                                                         tmp_path / "Run Folder")
    hot = bench.header_at(corner, 125, 1.89, "gate_taper")
    assert hot.vdd == 1.89 and hot.temp == 125
    assert hot.header.read_text() == "* ss\n.include models.spice\n.temp 125\n"
    header.write_text("* ss\n")
    with pytest.raises(bench.SimulationError, match="0 .temp lines"):
        bench.header_at(corner, 125, 1.89, "gate_taper")
