import numpy as np
import pytest

from viglo import measure

from viglo.measure import (
    edge_offsets,
    edge_times,
    edges_per_cycle,
    first_offset,
    lock,
    lock_time_us,
    sidebands_dbc,
    ripple_spur_dbc,
    spur_dbc,
    spur_windows,
    spurs_agree,
    steady_spur,
    step_across,
    supply_power_mw,
    tone_amplitude,
    waveform_spur_dbc,
)

REFERENCE = 100e6
CARRIER = 901.25e6


def uneven_time(stop, step, seed=1):
    """Sample times from 0 to STOP with steps spread from 0.5 to 1.5 times STEP, as ngspice gives."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def modulated_clock(time, beta, amplitude=0.0, phase=0.0, square=True):
    """Clock at CARRIER with phase modulation BETA (rad) and amplitude modulation AMPLITUDE at 100 MHz."""
    modulation = 2 * np.pi * REFERENCE * time + phase
    angle = 2 * np.pi * CARRIER * time + beta * np.sin(modulation)
    if square:
        return 0.9 + 0.9 * np.tanh(4 * np.sin(angle))
    return (1 + amplitude * np.cos(modulation)) * np.cos(angle)


# EDGES

def test_rising_and_falling_edges_of_a_sine():
    period = 1e-9
    time = uneven_time(10.2e-9, period / 500)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    rising = edge_times(time, value, 1.35, "rising")
    falling = edge_times(time, value, 1.35, "falling")
    assert rising == pytest.approx((np.arange(11) + 1 / 12) * period, abs=1e-4 * period)
    assert falling == pytest.approx((np.arange(10) + 5 / 12) * period, abs=1e-4 * period)


def test_flat_start_on_the_threshold_adds_no_edge():
    time = np.linspace(0, 9.5, 96) + 0.013
    value = np.where(time < 2, 0.9, 0.9 + 0.9 * np.sin(2 * np.pi * (time - 2) / 4))
    assert edge_times(time, value, 0.9, "rising", minimum=1) == pytest.approx([6.0], abs=0.01)
    assert edge_times(time, value, 0.9, "falling") == pytest.approx([4.0, 8.0], abs=0.01)


def test_flat_low_start():
    time = np.linspace(0, 10, 1001)
    value = np.where(time < 3, 0.0, 0.9 - 0.9 * np.cos(2 * np.pi * (time - 3)))
    assert edge_times(time, value, 0.9) == pytest.approx(np.arange(7) + 3.25, abs=1e-4)


@pytest.mark.parametrize(
    "time, value",
    [
        ([], []),
        ([0, 1, 2, 3], [0, 1, np.nan, 1]),
        ([0, 1, 2, 3], [0, 1, 0]),
        ([0, 2, 1, 3], [0, 1, 0, 1]),
        ([0, 1, 1, 3], [0, 1, 0, 1]),
        ([0, 1, 2, 3], [0, 0.2, 0.1, 0.3]),
    ],
)
def test_garbled_waveform_raises(time, value):
    with pytest.raises(ValueError):
        edge_times(time, value, 0.5)


def test_unknown_edge_raises():
    with pytest.raises(ValueError):
        edge_times([0, 1, 2, 3, 4], [0, 1, 0, 1, 0], 0.5, "both")


# LOCK TIME

def lock_edges(offsets, start=1e-9):
    reference = start + np.arange(len(offsets)) * 10e-9
    return reference, reference + np.asarray(offsets)


def decaying(count=300, final=40e-12, initial=2e-9):
    # enters the 15 ps band at cycle 47: 2000 * 0.9**47 = 14.1 ps
    return final + initial * 0.9 ** np.arange(count)


def test_offset_is_feedback_less_reference():
    reference, feedback = lock_edges(np.full(10, 30e-12))
    assert edge_offsets(reference, feedback)[1] == pytest.approx(np.full(10, 30e-12), abs=1e-15)
    assert edge_offsets(feedback, reference)[1] == pytest.approx(np.full(10, -30e-12), abs=1e-15)


def test_truncated_last_feedback_edge_is_dropped():
    reference, feedback = lock_edges(np.full(10, 30e-12))
    times, offsets = edge_offsets(reference, feedback[:-1])
    assert times.size == 9
    assert offsets == pytest.approx(np.full(9, 30e-12), abs=1e-15)


def test_lock_time_of_a_decaying_offset():
    reference, feedback = lock_edges(decaying())
    assert lock_time_us(reference, feedback, release=0.5e-9) == pytest.approx(0.4705, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_a_decaying_negative_offset(sign):
    reference, feedback = lock_edges(sign * decaying(final=-40e-12))
    assert lock_time_us(reference, feedback, release=0.5e-9) == pytest.approx(0.4705, abs=1e-9)


def test_lock_window_restarts_after_an_excursion():
    offsets = decaying()
    offsets[80] += 20e-12
    reference, feedback = lock_edges(offsets)
    assert lock_time_us(reference, feedback, release=0.5e-9) == pytest.approx(0.8105, abs=1e-9)


def test_late_excursion_moves_the_lock_past_it():
    offsets = decaying()
    offsets[200] += 20e-12
    reference, feedback = lock_edges(offsets)
    assert lock_time_us(reference, feedback, release=0.5e-9) == pytest.approx(2.0105, abs=1e-9)


def test_slip_after_a_first_lock_is_not_reported_as_the_lock():
    # in band from cycle 47, a slip of one oscillator period at cycle 120, in band again from cycle 161
    cycles = np.arange(400)
    offsets = decaying(400)
    slipped = cycles >= 120
    offsets[slipped] = 40e-12 + 1.11e-9 * 0.9 ** (cycles[slipped] - 120)
    reference, feedback = lock_edges(offsets)
    result = lock(reference, feedback, release=0.5e-9)
    assert result.time_us == pytest.approx(1.6105, abs=1e-9)
    assert result.offset == pytest.approx(40e-12, abs=1e-15)


def test_feedback_stopping_for_250_cycles_raises():
    offsets = decaying(500)
    reference, feedback = lock_edges(offsets)
    feedback = np.delete(feedback, np.arange(100, 350))
    with pytest.raises(ValueError, match="no FB edge"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_feedback_stopping_before_the_end_raises():
    reference, feedback = lock_edges(decaying(300))
    with pytest.raises(ValueError, match="no FB edge"):
        lock_time_us(reference, feedback[:-5], release=0.5e-9)


def test_feedback_starting_late_raises():
    reference, feedback = lock_edges(decaying(300))
    with pytest.raises(ValueError, match="no FB edge"):
        lock_time_us(reference, feedback[5:], release=0.5e-9)


def test_offset_drifting_25_ps_per_100_cycles_is_not_reported_as_the_early_lock():
    # settled at cycle 47, then a drift of 0.25 ps a cycle over the last 300 cycles: the final value
    # is 2.4 ps below the end, so only the last 70 cycles lie within 15 ps of it
    cycles = np.arange(600)
    offsets = decaying(600) - 0.25e-12 * np.clip(cycles - 300, 0, None)
    reference, feedback = lock_edges(offsets)
    result = lock(reference, feedback, release=0.5e-9)
    assert result.time_us > 5.0
    assert result.cycles == 70
    assert result.drift == pytest.approx(-12.5e-12, rel=1e-6)


def test_offset_drifting_faster_does_not_lock():
    cycles = np.arange(600)
    offsets = decaying(600) - 0.35e-12 * np.clip(cycles - 300, 0, None)
    reference, feedback = lock_edges(offsets)
    with pytest.raises(ValueError, match="drifts"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_offset_settling_far_from_zero_does_not_lock():
    reference, feedback = lock_edges(decaying(final=150e-12))
    with pytest.raises(ValueError, match="no lock"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_offset_still_ringing_does_not_lock():
    cycles = np.arange(300)
    reference, feedback = lock_edges(1e-9 * 0.995 ** cycles * np.cos(cycles / 5))
    with pytest.raises(ValueError, match="no lock"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_offset_disturbed_at_the_end_does_not_lock():
    offsets = decaying()
    offsets[-20:] += 25e-12 * (-1) ** np.arange(20)
    reference, feedback = lock_edges(offsets)
    with pytest.raises(ValueError, match="no lock"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_stretch_shorter_than_fifty_cycles_does_not_lock():
    offsets = decaying()
    offsets[-45] += 20e-12
    reference, feedback = lock_edges(offsets)
    with pytest.raises(ValueError, match="no lock"):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_run_too_short_raises():
    reference, feedback = lock_edges(np.full(40, 10e-12))
    with pytest.raises(ValueError):
        lock_time_us(reference, feedback, release=0.5e-9)


def test_cycles_before_release_do_not_count():
    reference, feedback = lock_edges(decaying())
    assert lock_time_us(reference, feedback, release=1.0e-6) == pytest.approx(0.001, abs=1e-9)


# FIRST OFFSET

@pytest.mark.parametrize("sign", [1, -1])
def test_first_offset_after_release(sign):
    offsets = sign * np.array([3e-9, 2.5e-9, 2e-9, 1.5e-9, 1e-9])
    reference, feedback = lock_edges(offsets)
    assert first_offset(reference, feedback, release=15e-9) == pytest.approx(sign * 2e-9, abs=1e-15)


def test_first_offset_without_feedback_raises():
    reference, feedback = lock_edges(np.full(10, 2e-9))
    with pytest.raises(ValueError):
        first_offset(reference, feedback[5:], release=5e-9)


# CLOCK COUNT

@pytest.mark.parametrize("frequency, count", [(900e6, 9), (800e6, 8), (1000e6, 10)])
def test_clock_edges_per_reference_cycle(frequency, count):
    reference = 3e-9 + np.arange(12) * 10e-9
    clock = 0.4e-9 + np.arange(int(130e-9 * frequency)) / frequency
    assert list(edges_per_cycle(reference, clock, 8)) == [count] * 8


@pytest.mark.parametrize("lead", [1e-12, 0.5e-9, 1.1e-9])
def test_clock_count_with_an_edge_at_every_reference_edge(lead):
    # a CLK edge LEAD ahead of each REF edge, moving by 2 ps either way from cycle to cycle
    reference = 3e-9 + np.arange(12) * 10e-9
    wobble = 2e-12 * np.sin(np.arange(12 * 9 + 9))
    clock = 3e-9 - lead + np.arange(-9, 12 * 9) / 900e6 + wobble
    assert list(edges_per_cycle(reference, clock, 8)) == [9] * 8


def test_clock_count_sees_a_missing_edge():
    reference = 3e-9 + np.arange(12) * 10e-9
    clock = np.delete(0.4e-9 + np.arange(117) / 900e6, 90)
    counts = edges_per_cycle(reference, clock, 8)
    assert sorted(counts) == [8] + [9] * 7


def test_clock_count_needs_the_whole_window():
    reference = 3e-9 + np.arange(12) * 10e-9
    clock = 0.4e-9 + np.arange(117) / 900e6
    with pytest.raises(ValueError):
        edges_per_cycle(reference, clock[40:], 8)
    with pytest.raises(ValueError):
        edges_per_cycle(reference[:5], clock, 8)
    with pytest.raises(ValueError):
        edges_per_cycle(reference, clock[::-1], 8)


# CONTROL STEP

def test_step_across_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    value = 1.0 + 1e6 * time
    assert step_across(time, value, 2e-9, 7e-9) == pytest.approx(5e-3, rel=1e-9)
    assert step_across(time, -value, 2e-9, 7e-9) == pytest.approx(-5e-3, rel=1e-9)


def test_step_across_raises_outside_the_data():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        step_across(time, time, 7e-9, 2e-9)
    with pytest.raises(ValueError):
        step_across(time, time, 2e-9, 11e-9)


# REFERENCE SPUR

@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.002, -60.0)])
def test_spur_from_edges_of_a_modulated_clock(beta, expected):
    # Edges interpolated on 60 points a cycle leave a floor near -80 dBc, 0.4 dB at -60 dBc.
    time = uneven_time(600e-9, 1 / CARRIER / 120)
    edges = edge_times(time, modulated_clock(time, beta), 0.9)
    assert spur_dbc(edges, cycles=40) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_spur_does_not_depend_on_the_modulation_phase(phase):
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    edges = edge_times(time, modulated_clock(time, 0.02, phase=phase), 0.9)
    assert spur_dbc(edges, cycles=40) == pytest.approx(-40.0, abs=0.1)


def test_spur_uses_the_last_forty_cycles():
    # tenfold modulation ends at 150 ns, on a zero of the modulation, 45 cycles before the end
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    beta = np.where(time < 150e-9, 0.2, 0.02)
    edges = edge_times(time, modulated_clock(time, beta), 0.9)
    assert spur_dbc(edges, cycles=40) == pytest.approx(-40.0, abs=0.2)


def test_spur_window_must_be_whole_cycles_and_inside_the_run():
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    edges = edge_times(time, modulated_clock(time, 0.02), 0.9)
    with pytest.raises(ValueError):
        spur_dbc(edges, cycles=40.5)
    with pytest.raises(ValueError):
        spur_dbc(edges[edges > 300e-9], cycles=40)
    with pytest.raises(ValueError):
        spur_dbc(edges[::5])
    with pytest.raises(ValueError):
        spur_dbc(edges[::-1])


def modulated_edges(beta, count=200, chirp=0.0, phase=0.3):
    """Exact edge times of a clock at CARRIER whose phase is modulated by BETA at 100 MHz.

    CHIRP (Hz/s) adds a steady frequency drift, as while the loop corrects a phase error.
    """
    cycles = np.arange(count, dtype=float)
    time = cycles / CARRIER
    for _ in range(50):
        modulation = 2 * np.pi * REFERENCE * time + phase
        total = 2 * np.pi * (CARRIER * time + 0.5 * chirp * time**2) + beta * np.sin(modulation)
        slope = 2 * np.pi * (CARRIER + chirp * time) + beta * 2 * np.pi * REFERENCE * np.cos(modulation)
        time -= (total - 2 * np.pi * cycles) / slope
    return time


@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.002, -60.0), (0.0002, -80.0)])
def test_spur_over_the_last_eight_cycles(beta, expected):
    assert spur_dbc(modulated_edges(beta)) == pytest.approx(expected, abs=0.05)


def test_spur_ignores_a_steady_frequency_drift():
    # 1 MHz of drift over the 80 ns window, about what the loop makes from a 0.25 ns error
    edges = modulated_edges(0.002, chirp=1e6 / 80e-9)
    assert spur_dbc(edges) == pytest.approx(-60.0, abs=0.3)


def test_spur_of_a_clean_clock_is_far_down():
    assert spur_dbc(np.arange(200) / 900e6) < -150


def test_sidebands_of_a_phase_modulated_square_clock():
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    lower, upper = sidebands_dbc(time, modulated_clock(time, 0.02))
    assert lower == pytest.approx(-40.0, abs=0.2)
    assert upper == pytest.approx(-40.0, abs=0.2)


@pytest.mark.parametrize("beta", [0.02, -0.02])
def test_larger_sideband_either_side(beta):
    # PM gives +beta/2 above and -beta/2 below the carrier, AM gives m/2 on both sides
    amplitude = 0.01
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    value = modulated_clock(time, beta, amplitude, square=False)
    lower, upper = sidebands_dbc(time, value)
    assert upper == pytest.approx(20 * np.log10(abs(amplitude + beta) / 2), abs=0.2)
    assert lower == pytest.approx(20 * np.log10(abs(amplitude - beta) / 2), abs=0.2)
    assert waveform_spur_dbc(time, value) == pytest.approx(-36.48, abs=0.2)


def test_sidebands_raise_on_too_short_a_run():
    time = uneven_time(300e-9, 1 / CARRIER / 60)
    with pytest.raises(ValueError):
        sidebands_dbc(time, modulated_clock(time, 0.02))


# STEADY SPUR

CLOCK = 900e6


def settling_clock(cycles, tail=300e-12, tau=11, ripple=0.0, tone_dbc=-70.0, phase=0.4, chirp=1e11, start=0):
    """CLK rising edge times (s) up to the end of a run of CYCLES REF cycles after a release at 0.

    The phase settles from TAIL (s) with a time constant of TAU REF cycles, as the loop's zero
    leaves it, on a frequency drift of CHIRP (Hz/s), and carries a reference tone of TONE_DBC from
    START REF cycles before the end. RIPPLE (s per s of tail) is the reference-rate ripple that the
    pump's correction makes in proportion to the tail.
    """
    tone = 2 * 10 ** (tone_dbc / 20) / (2 * np.pi * CLOCK)
    stop = cycles / REFERENCE
    count = np.arange(-20, int(stop * CLOCK) + 3)
    nominal = count / CLOCK
    time = nominal.copy()
    for _ in range(40):
        settling = tail * np.exp(-np.clip(time, 0, None) * REFERENCE / tau)
        angle = 2 * np.pi * REFERENCE * time
        since = time > stop - start / REFERENCE if start else np.ones(time.size, dtype=bool)
        time = (nominal + settling + 0.5 * chirp / CLOCK * time**2 + since * tone * np.sin(angle + phase)
                + ripple * settling * np.sin(angle + phase + 1.0))
    return time[time <= stop]


def clock_runs(**clock):
    """A RUN for steady_spur() from settling_clock(), and the list of lengths it was asked for."""
    asked = []

    def run(cycles):
        asked.append(cycles)
        return settling_clock(cycles, **clock), f"run of {cycles}"
    return run, asked


@pytest.mark.parametrize("tau", [11, 15])
@pytest.mark.parametrize("phase", [0.4, 2.0, 3.5, 5.0])
def test_steady_spur_reads_a_tone_under_the_tail_of_the_zero(tau, phase):
    # with even weights the 32-cycle window read this tone up to 2.8 dB high at 48 cycles
    run, asked = clock_runs(tau=tau, phase=phase)
    result = steady_spur(run)
    assert asked == [48]
    assert result.windows.steady
    assert result.windows.long_dbc == pytest.approx(-70.0, abs=1.0)
    assert result.windows.short_dbc == pytest.approx(-70.0, abs=1.0)
    assert result.cycles == 48 and result.result == "run of 48"


@pytest.mark.parametrize("tone_dbc", [-60.0, -80.0])
def test_steady_spur_follows_the_tone_level(tone_dbc):
    run, _ = clock_runs(tone_dbc=tone_dbc)
    assert steady_spur(run).windows.long_dbc == pytest.approx(tone_dbc, abs=1.0)


def test_steady_spur_waits_for_the_pump_ripple_of_the_tail_to_die():
    # 3 ps of reference-rate ripple at release, decaying with the tail: 4 dB apart at 48 cycles
    run, asked = clock_runs(ripple=0.01)
    result = steady_spur(run)
    assert asked == [48, 96]
    first, second = result.attempts
    assert first[0] == 48 and not first[1].steady
    assert first[1].long_dbc > first[1].short_dbc + 3
    assert second == (96, result.windows)
    assert result.windows.steady
    assert result.windows.long_dbc == pytest.approx(-70.0, abs=1.0)
    assert result.result == "run of 96"


def test_steady_spur_reports_a_tail_that_outlasts_the_longest_run():
    run, asked = clock_runs(tail=2e-9, tau=15, ripple=0.05)
    result = steady_spur(run)
    assert asked == [48, 96]
    assert not result.windows.steady
    assert result.cycles == 96
    assert [attempt[1].steady for attempt in result.attempts] == [False, False]


def test_spur_windows_see_a_decaying_tone():
    windows = spur_windows(settling_clock(48, ripple=0.01))
    assert windows.long_dbc > windows.short_dbc + 3
    assert not windows.steady


def test_spur_windows_see_a_tone_that_starts_late():
    windows = spur_windows(settling_clock(96, tone_dbc=-60.0, start=12))
    assert windows.short_dbc > windows.long_dbc + 3
    assert not windows.steady


@pytest.mark.parametrize("long_dbc, short_dbc, steady", [
    (-70.0, -73.5, False), (-73.5, -70.0, False), (-70.0, -72.9, True), (-72.9, -70.0, True),
    (-70.0, -73.0, True), (-73.0, -70.0, True), (-70.0, -70.0, True), (-40.0, -80.0, False)])
def test_spurs_agree_within_three_db_either_way(long_dbc, short_dbc, steady):
    assert spurs_agree(long_dbc, short_dbc) is steady


@pytest.mark.parametrize("long_dbc, short_dbc", [(np.nan, -70.0), (-70.0, np.nan), (-np.inf, -70.0), (-70.0, np.inf)])
def test_spurs_agree_refuses_what_is_not_a_reading(long_dbc, short_dbc):
    with pytest.raises(ValueError):
        spurs_agree(long_dbc, short_dbc)


def test_spur_windows_refuse_garbled_edges():
    edges = settling_clock(48)
    with pytest.raises(ValueError):
        spur_windows(edges[::-1])
    garbled = edges.copy()
    garbled[200] = np.nan
    with pytest.raises(ValueError):
        spur_windows(garbled)
    with pytest.raises(ValueError):
        spur_windows(settling_clock(24))
    with pytest.raises(ValueError):
        spur_windows(edges[::10])
    with pytest.raises(ValueError):
        spur_windows(edges, cycles=16, check_cycles=16)


@pytest.mark.parametrize("lengths", [(), (16, 48), (96, 48), (48, 48)])
def test_steady_spur_refuses_run_lengths_that_cannot_hold_the_window(lengths):
    run, asked = clock_runs()
    with pytest.raises(ValueError):
        steady_spur(run, lengths)
    assert asked == []


def test_steady_spur_fails_on_a_run_too_short_for_its_length():
    with pytest.raises(ValueError):
        steady_spur(lambda cycles: (settling_clock(cycles // 2), None))


def test_bench_run_lengths():
    assert measure.SPUR_RUN_CYCLES[0] >= measure.SPUR_CYCLES
    assert (measure.SPUR_CYCLES, measure.SPUR_CHECK_CYCLES, measure.SPUR_AGREEMENT) == (32, 16, 3.0)


# SPUR FROM SUPPLY RIPPLE

def test_ripple_spur_by_hand():
    # 1.8 GHz/V * 10 uV / 100 MHz = 1.8e-4 rad, a sideband of 9e-5
    assert ripple_spur_dbc(1.8e9, 10e-6) == pytest.approx(-80.915, abs=0.001)
    assert ripple_spur_dbc(1.8e9, 20e-6) == pytest.approx(-74.895, abs=0.001)


def test_ripple_spur_matches_the_spur_of_the_clock_it_modulates():
    # A tone of A on the control moves the frequency by Kv A, a phase of Kv A / fref.
    kv, ripple = 1.8e9, 50e-6
    edges = modulated_edges(kv * ripple / REFERENCE, count=400)
    assert spur_dbc(edges, cycles=32) == pytest.approx(ripple_spur_dbc(kv, ripple), abs=0.05)


@pytest.mark.parametrize("kv, ripple", [(0.0, 1e-5), (-1.8e9, 1e-5), (1.8e9, 0.0), (1.8e9, -1e-5), (np.nan, 1e-5)])
def test_ripple_spur_refuses_what_is_not_a_gain_and_a_ripple(kv, ripple):
    with pytest.raises(ValueError):
        ripple_spur_dbc(kv, ripple)


# SUPPLY TONE

def regulated(time, ripple, phase=0.7):
    """1.1 V settling by 5 mV with RIPPLE (V peak) at 100 MHz and 20 mV of ring current at 900 MHz."""
    return (1.1 + 5e-3 * np.exp(-time / 60e-9) + ripple * np.sin(2 * np.pi * REFERENCE * time + phase)
            + 20e-3 * np.sin(2 * np.pi * 900e6 * time))


@pytest.mark.parametrize("ripple", [1.8e-3, 0.9e-3, 0.2e-3])
def test_tone_amplitude_of_a_settling_supply(ripple):
    time = uneven_time(120e-9, 5e-12)
    assert tone_amplitude(time, regulated(time, ripple)) == pytest.approx(ripple, rel=0.02)


def test_tone_amplitude_over_the_last_cycles_only():
    time = uneven_time(120e-9, 5e-12)
    value = np.where(time < 35e-9, regulated(time, 10e-3), regulated(time, 1e-3))
    assert tone_amplitude(time, value, cycles=8) == pytest.approx(1e-3, rel=0.02)


def test_tone_amplitude_raises_outside_the_run():
    time = uneven_time(60e-9, 5e-12)
    with pytest.raises(ValueError):
        tone_amplitude(time, regulated(time, 1e-3))
    with pytest.raises(ValueError):
        tone_amplitude(time[::-1], regulated(time, 1e-3), cycles=2)


# SUPPLY POWER

def supply(time, step=150e-9):
    """1.8 V with 10 mV ripple, delivering 50 mA before STEP (s) and 5 mA with 2 mA ripple after it."""
    voltage = 1.8 + 0.01 * np.sin(2 * np.pi * REFERENCE * time)
    current = np.where(time < step, -50e-3, -5e-3 - 2e-3 * np.sin(2 * np.pi * REFERENCE * time))
    return voltage, current


def test_power_over_the_last_eight_cycles():
    # 1.8 V * 5 mA, plus 10 mV * 2 mA / 2 of ripple in phase
    time = uneven_time(400e-9, 10e-12)
    assert supply_power_mw(time, *supply(time)) == pytest.approx(9.01, abs=1e-3)


def test_power_sign_follows_the_branch_current():
    time = uneven_time(400e-9, 10e-12)
    voltage, current = supply(time)
    assert supply_power_mw(time, voltage, -current) == pytest.approx(-9.01, abs=1e-3)


def test_power_window_ending_early():
    time = uneven_time(400e-9, 10e-12)
    voltage, current = supply(time, step=50e-9)
    current = np.where(time > 301e-9, 0.0, current)
    assert supply_power_mw(time, voltage, current, stop=300e-9) == pytest.approx(9.01, abs=1e-3)


@pytest.mark.parametrize("stop, cut", [(400e-9, 250e-9), (500e-9, 0), (400e-9, 0)])
def test_power_raises_outside_the_run(stop, cut):
    time = uneven_time(400e-9, 10e-12)
    voltage, current = supply(time)
    inside = time >= cut
    if stop == 400e-9 and cut == 0:
        current[10] = np.nan
        stop = None
    with pytest.raises(ValueError):
        supply_power_mw(time[inside], voltage[inside], current[inside], stop=stop)


def test_power_raises_on_mismatched_lengths():
    time = uneven_time(400e-9, 10e-12)
    voltage, current = supply(time)
    with pytest.raises(ValueError):
        supply_power_mw(time, voltage, current[:-1])
