import numpy as np
import pytest

from viglo.tie import peak_to_peak, time_interval_error

CARRIER = 0.9e9
MODULATION = 20e6


def modulated_edges(peak, count=451, carrier=CARRIER, offset=0.0):
    """Rising edges of a clock whose edge times move by PEAK * sin(2 pi fm t) (s)."""
    ideal = offset + np.arange(count) / carrier
    return ideal + peak * np.sin(2 * np.pi * MODULATION * ideal)


# KNOWN ANSWERS

def test_sine_modulation_gives_twice_its_peak():
    # 451 edges at 0.9 GHz span 10 periods of 20 MHz exactly.
    edges = modulated_edges(7e-12)
    assert peak_to_peak(edges) == pytest.approx(14e-12, rel=0.01)


def test_double_modulation_doubles_the_error():
    single = peak_to_peak(modulated_edges(5e-12))
    double = peak_to_peak(modulated_edges(10e-12))
    assert double / single == pytest.approx(2.0, rel=1e-3)


def test_mean_frequency_and_start_are_removed():
    clean = peak_to_peak(modulated_edges(5e-12))
    offset = peak_to_peak(modulated_edges(5e-12, count=901, carrier=2 * CARRIER, offset=3.3e-9))
    assert offset == pytest.approx(clean, rel=0.02)
    assert peak_to_peak(np.arange(100) / CARRIER) < 1e-18


def test_late_edge_is_positive():
    edges = np.arange(101) / CARRIER
    edges[50] += 2e-12
    error = time_interval_error(edges)
    assert error[50] == pytest.approx(2e-12, rel=0.02)
    assert np.argmax(error) == 50
    assert np.all(np.abs(np.delete(error, 50)) < 0.1e-12)


def test_window_selects_edges():
    edges = np.arange(201) / CARRIER
    edges[20] -= 5e-12
    assert peak_to_peak(edges) == pytest.approx(5e-12, rel=0.05)
    assert peak_to_peak(edges, start=edges[40]) < 1e-18
    assert peak_to_peak(edges, stop=edges[100]) == pytest.approx(5e-12, rel=0.05)


# GARBLED INPUT

def test_missing_edge_fails():
    edges = np.delete(np.arange(100) / CARRIER, 40)
    with pytest.raises(ValueError, match="missing"):
        time_interval_error(edges)


@pytest.mark.parametrize("edges", [
    [],
    [1e-9, 2e-9],
    [1e-9, 3e-9, 2e-9, 4e-9],
    [1e-9, np.nan, 3e-9, 4e-9],
    [[1e-9, 2e-9], [3e-9, 4e-9]],
])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        time_interval_error(edges)


def test_empty_window_fails():
    with pytest.raises(ValueError):
        peak_to_peak(np.arange(100) / CARRIER, start=1.0)
