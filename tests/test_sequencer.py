import math

import pytest

from viglo import sequencer
from viglo.sequencer import CalibrationError

VDD = 1.8


def ladder(fastest=1.2e9, step=0.955):
    """Frequencies at Vmid of 16 bands, each 4.5% slower than the last."""
    return [fastest * step**band for band in range(sequencer.BANDS)]


class Oscillator:
    """Bands of a constant Kv/f0 about Vmid; records what the sequencer measured."""

    def __init__(self, at_middle, kv_over_f0=2.1, vdd=VDD):
        self.at_middle = at_middle
        self.kv_over_f0 = kv_over_f0
        self.middle = sequencer.preset_taps(vdd)[0]
        self.points = []

    def __call__(self, points):
        self.points += points
        return [self.at_middle[band] * (1 + self.kv_over_f0 * (vctrl - self.middle)) for band, vctrl in points]


# WINDOW AND TAPS

def test_window_and_taps_follow_vdd():
    assert sequencer.window(1.8) == pytest.approx((0.90, 1.404))
    assert sequencer.window(1.71) == pytest.approx((0.855, 1.3338))
    middle, low, high = sequencer.preset_taps(1.71)
    assert middle == pytest.approx(1.0944)
    assert high - low == pytest.approx(0.19)


def test_accepted_range():
    assert sequencer.accepted_range(1.8) == pytest.approx((1.06, 1.244))
    assert sequencer.accepted_range(1.8, drift=0.0) == pytest.approx((1.0, 1.304))
    with pytest.raises(ValueError):
        sequencer.accepted_range(1.8, drift=-0.01)
    with pytest.raises(ValueError):
        sequencer.accepted_range(1.8, drift=0.2)


# BAND SEARCH

def test_search_picks_nearest_band_from_either_side():
    bands = ladder()
    # just under band 5, so band 5 is nearer than band 6
    assert sequencer.band_search(lambda b: bands[b], bands[5] * 0.995) == 5
    # just over band 6, so band 6 is nearer than band 5
    assert sequencer.band_search(lambda b: bands[b], bands[6] * 1.005) == 6
    assert sequencer.band_search(lambda b: bands[b], bands[9]) == 9


def test_search_ends_of_the_bank():
    bands = ladder()
    assert sequencer.band_search(lambda b: bands[b], bands[0] * 1.2) == 0
    assert sequencer.band_search(lambda b: bands[b], bands[15] * 0.8) == 15
    assert sequencer.band_search(lambda b: bands[b], bands[15]) == 15


def test_search_visits_five_bands_at_most():
    bands = ladder()
    visited = []

    def count(band):
        visited.append(band)
        return bands[band]

    sequencer.band_search(count, bands[10] * 0.99)
    assert len(set(visited)) <= 5


# OSCILLATOR GAIN AND PUMP CODE

def test_kv_two_point():
    assert sequencer.kv_two_point(0.8e9, 1.2e9, 1.0, 1.2) == pytest.approx(2e9)
    with pytest.raises(ValueError):
        sequencer.kv_two_point(0.8e9, 1.2e9, 1.2, 1.0)
    with pytest.raises(CalibrationError):
        sequencer.kv_two_point(1.2e9, 0.8e9, 1.0, 1.2)
    with pytest.raises(CalibrationError):
        sequencer.kv_two_point(1e9, 1e9, 1.0, 1.2)


def test_pump_code_known_answers():
    assert sequencer.pump_code(1e9, 9, 1.8) == 64
    assert sequencer.pump_code(2e9, 9, 1.8) == 32
    assert sequencer.pump_code(1e9, 7, 1.8) == 50
    # Kv/f0 of 2.1 per volt at 900 MHz gives 71/2.1, and 75/(Kv/f0) at 1.71 V
    assert sequencer.pump_code(2.1 * 0.9e9, 9, 1.8) == round(71.11 / 2.1)
    assert sequencer.pump_code(3.7 * 0.9e9, 9, 1.71) == round(74.85 / 3.7)


def test_pump_code_equals_the_logic_rule_from_counts():
    # divider at 8, 512 REF cycles a count, taps 0.2 V apart at 1.8 V
    for vdd in (1.71, 1.8, 1.89):
        for kv in (1.4e9, 2.0e9, 2.9e9):
            for ratio in (7.0, 8.6, 9.0125, 10.0):
                span = 2 * sequencer.TAP_STEP * vdd / sequencer.VDD_NOMINAL
                difference = kv * span * 512 / sequencer.F_REF / 8
                from_counts = 8192 / 9 * ratio / difference
                assert sequencer.pump_code(kv, ratio, vdd) == round(from_counts)


def test_pump_code_range():
    assert sequencer.pump_code(3.1e9, 7, 1.8) == 16
    with pytest.raises(CalibrationError):
        sequencer.pump_code(3.4e9, 7, 1.8)          # code 15, under the floor
    with pytest.raises(CalibrationError):
        sequencer.pump_code(0.4e9, 10, 1.8)         # code 178
    with pytest.raises(ValueError):
        sequencer.pump_code(float("nan"), 9, 1.8)
    with pytest.raises(ValueError):
        sequencer.pump_code(-1e9, 9, 1.8)


# WHOLE CALIBRATION

def test_calibrate_known_answer():
    oscillator = Oscillator(ladder())
    target = 0.9e9
    result = sequencer.calibrate(oscillator, target, 9, VDD)
    expected_band = min(range(16), key=lambda b: abs(oscillator.at_middle[b] - target))
    assert result.band == expected_band
    assert result.kv == pytest.approx(2.1 * oscillator.at_middle[expected_band])
    assert result.code == sequencer.pump_code(result.kv, 9, VDD)
    assert result.f_middle == oscillator.at_middle[expected_band]
    expected_vctrl = oscillator.middle + (target - result.f_middle) / result.kv
    assert result.vctrl == pytest.approx(expected_vctrl)
    # the Kv taps were measured on the chosen band
    assert oscillator.points[-2:] == [(expected_band, pytest.approx(1.052)),
                                      (expected_band, pytest.approx(1.252))]


def test_calibrate_fails_above_every_band():
    oscillator = Oscillator(ladder(fastest=0.8e9))
    with pytest.raises(CalibrationError, match="outside the accepted"):
        sequencer.calibrate(oscillator, 1.0e9, 10, VDD)


def test_calibrate_fails_below_every_band():
    oscillator = Oscillator(ladder(fastest=2.4e9))
    with pytest.raises(CalibrationError, match="outside the accepted"):
        sequencer.calibrate(oscillator, 0.7e9, 7, VDD)


def test_calibrate_fails_on_a_code_under_the_floor():
    oscillator = Oscillator(ladder(), kv_over_f0=5.0)
    with pytest.raises(CalibrationError, match="pump code"):
        sequencer.calibrate(oscillator, 0.7e9, 7, VDD)


def test_calibrate_rejects_garbled_measurements():
    with pytest.raises(ValueError):
        sequencer.calibrate(lambda points: [1e9] * 3, 0.9e9, 9, VDD)
    with pytest.raises(ValueError):
        sequencer.calibrate(lambda points: [math.nan] * len(points), 0.9e9, 9, VDD)


# PLACEMENT AND MARGIN

def test_accept_margin_from_the_nearer_end():
    low, high = sequencer.accepted_range(1.71)
    assert sequencer.accept_margin(low + 0.030, 1.71) == pytest.approx(0.030)
    assert sequencer.accept_margin(high - 0.012, 1.71) == pytest.approx(0.012)
    assert sequencer.accept_margin(high + 0.010, 1.71) == pytest.approx(-0.010)
    assert sequencer.accept_margin(low - 0.025, 1.71) == pytest.approx(-0.025)


def test_place_gives_the_lock_point_of_a_refused_target():
    oscillator = Oscillator(ladder(fastest=0.8e9))
    band, kv, f_middle, vctrl = sequencer.place(oscillator, 1.0e9, VDD)
    assert band == 0
    assert f_middle == 0.8e9
    assert kv == pytest.approx(2.1 * 0.8e9)
    assert vctrl == pytest.approx(oscillator.middle + 0.2e9 / kv)
    assert sequencer.accept_margin(vctrl, VDD) < 0
    with pytest.raises(CalibrationError):
        sequencer.calibrate(oscillator, 1.0e9, 10, VDD)


def test_place_counts_only_the_bands_that_the_search_visits():
    oscillator = Oscillator(ladder())
    band, *_ = sequencer.place(oscillator, 0.9e9, VDD)
    at_middle = [point for point in oscillator.points if abs(point[1] - oscillator.middle) < 1e-9]
    taps = [point for point in oscillator.points if abs(point[1] - oscillator.middle) >= 1e-9]
    assert len({point[0] for point in at_middle}) <= 5
    assert band in {point[0] for point in at_middle}
    assert [point[0] for point in taps] == [band, band]
