import numpy as np
import pytest

from viglo.jitter import rms_jitter_ps


def test_flat_floor_known_answer():
    assert rms_jitter_ps([10e3, 50e6], [-100, -100], 901.25e6) == pytest.approx(17.66, abs=0.005)


def test_flat_floor_dense_points_beyond_band():
    frequency = np.logspace(3, 9, 25)
    assert rms_jitter_ps(frequency, np.full(25, -100.0), 901.25e6) == pytest.approx(17.66, abs=0.005)


def test_slope_is_interpolated_in_log_frequency():
    # -20 dB/decade: S = S1 (f1/f)^2, integral S1 f1^2 (1/f1 - 1/f2)
    expected = np.sqrt(2 * 1e-8 * 1e4**2 * (1 / 1e4 - 1 / 1e7)) / (2 * np.pi * 1e9) * 1e12
    jitter = rms_jitter_ps([1e4, 1e7], [-80, -140], 1e9, low=1e4, high=1e7)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_minus_ten_db_per_decade_segment():
    # S = S1 f1/f, integral S1 f1 ln(f2/f1)
    expected = np.sqrt(2 * 1e-9 * 1e5 * np.log(100)) / (2 * np.pi * 1e9) * 1e12
    assert rms_jitter_ps([1e5, 1e7], [-90, -110], 1e9, low=1e5, high=1e7) == pytest.approx(expected, rel=1e-9)


def test_band_inside_the_points():
    expected = np.sqrt(2 * 1e-10 * (2e6 - 1e6)) / (2 * np.pi * 1e9) * 1e12
    assert rms_jitter_ps([1e3, 1e8], [-100, -100], 1e9, low=1e6, high=2e6) == pytest.approx(expected, rel=1e-9)


def test_band_edges_on_a_sloped_segment():
    # -20 dB/decade from -70 dBc/Hz at 1 kHz, so -90 dBc/Hz at 10 kHz
    expected = np.sqrt(2 * 1e-9 * 1e4**2 * (1 / 1e4 - 1 / 1e6)) / (2 * np.pi * 1e9) * 1e12
    jitter = rms_jitter_ps([1e3, 1e7], [-70, -150], 1e9, low=1e4, high=1e6)
    assert jitter == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "frequency, noise, carrier",
    [
        ([], [], 1e9),
        ([1e4, 5e7], [-100, np.nan], 1e9),
        ([5e7, 1e4], [-100, -100], 1e9),
        ([1e4, 5e7], [-100], 1e9),
        ([1e5, 5e7], [-100, -100], 1e9),
        ([1e4, 5e7], [-100, -100], 0),
    ],
)
def test_garbled_input_raises(frequency, noise, carrier):
    with pytest.raises(ValueError):
        rms_jitter_ps(frequency, noise, carrier)
