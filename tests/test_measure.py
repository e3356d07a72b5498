import numpy as np
import pytest

from viglo.measure import (
    edge_offsets,
    edge_times,
    lock_time_us,
    sidebands_dbc,
    spur_dbc,
    supply_power_mw,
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


def test_short_excursion_after_fifty_cycles_keeps_the_lock():
    offsets = decaying()
    offsets[100] += 20e-12
    reference, feedback = lock_edges(offsets)
    assert lock_time_us(reference, feedback, release=0.5e-9) == pytest.approx(0.4705, abs=1e-9)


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


def test_run_too_short_raises():
    reference, feedback = lock_edges(np.full(40, 10e-12))
    with pytest.raises(ValueError):
        lock_time_us(reference, feedback, release=0.5e-9)


# REFERENCE SPUR

@pytest.mark.parametrize("beta, expected", [(0.02, -40.0), (0.002, -60.0)])
def test_spur_from_edges_of_a_modulated_clock(beta, expected):
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    edges = edge_times(time, modulated_clock(time, beta), 0.9)
    assert spur_dbc(edges) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_spur_does_not_depend_on_the_modulation_phase(phase):
    time = uneven_time(600e-9, 1 / CARRIER / 60)
    edges = edge_times(time, modulated_clock(time, 0.02, phase=phase), 0.9)
    assert spur_dbc(edges) == pytest.approx(-40.0, abs=0.1)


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
        spur_dbc(edges[edges > 300e-9])
    with pytest.raises(ValueError):
        spur_dbc(edges[::5])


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


# SUPPLY POWER

def supply(time, step=150e-9):
    """1.8 V with 10 mV ripple, delivering 50 mA before STEP (s) and 5 mA with 2 mA ripple after it."""
    voltage = 1.8 + 0.01 * np.sin(2 * np.pi * REFERENCE * time)
    current = np.where(time < step, -50e-3, -5e-3 - 2e-3 * np.sin(2 * np.pi * REFERENCE * time))
    return voltage, current


def test_power_over_the_last_twenty_cycles():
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
