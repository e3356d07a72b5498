from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from viglo import oscillator
from viglo.spice import SimulationError

VDD = 1.8


def clock(frequency, stop=30e-9, step=5e-12, delay=0.0):
    """Rail-to-rail square wave with 30 ps edges, starting DELAY (s) after zero."""
    time = np.arange(0, stop, step)
    phase = np.clip(time - delay, 0, None) * frequency
    value = VDD * (0.5 + 0.5 * np.tanh(12 * np.sin(2 * np.pi * phase)))
    value[time < delay] = 0.0
    return time, value


# CLOCK COUNT

def test_count_gives_the_known_frequency():
    time, value = clock(0.9e9)
    first, last, frequency = oscillator.count_clock(time, value, VDD)
    assert frequency == pytest.approx(0.9e9, rel=1e-3)
    assert first >= oscillator.SETTLE
    assert last - first == pytest.approx(round((last - first) * 0.9e9) / 0.9e9, abs=2e-12)


def test_count_tells_two_rates_apart():
    slow = oscillator.count_clock(*clock(0.7e9), VDD)[2]
    fast = oscillator.count_clock(*clock(1.4e9), VDD)[2]
    assert fast / slow == pytest.approx(2.0, rel=2e-3)


def test_count_ignores_edges_before_settling():
    time, value = clock(1.0e9)
    value[time < 5e-9] = VDD * (time[time < 5e-9] * 2e9 % 1 > 0.5)
    assert oscillator.count_clock(time, value, VDD)[2] == pytest.approx(1.0e9, rel=1e-3)


def test_clock_that_never_toggles_fails():
    time = np.arange(0, 30e-9, 5e-12)
    with pytest.raises(SimulationError):
        oscillator.count_clock(time, np.full(time.size, 0.9), VDD)


def test_short_count_fails():
    time, value = clock(0.3e9)
    with pytest.raises(SimulationError, match="rising CLK edges"):
        oscillator.count_clock(time, value, VDD)


def test_clock_short_of_the_rails_fails():
    time, value = clock(1.0e9)
    with pytest.raises(SimulationError, match="rail to rail"):
        oscillator.count_clock(time, 0.3 + 1.2 * value / VDD, VDD)


def test_garbled_waveform_fails():
    time, value = clock(1.0e9)
    value[100] = np.nan
    with pytest.raises(SimulationError):
        oscillator.count_clock(time, value, VDD)
    with pytest.raises(SimulationError):
        oscillator.count_clock(time[::-1], value, VDD)


# MEAN CURRENT

def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert oscillator.window_mean(time, time * 1e9, 2.05e-9, 6.05e-9) == pytest.approx(4.05, rel=1e-9)


def test_window_outside_the_data_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(SimulationError):
        oscillator.window_mean(time, time, 5e-9, 11e-9)


def waveforms(frequency, current, vreg=1.15):
    time, value = clock(frequency)
    ripple = 0.3 * current * np.sin(2 * np.pi * frequency * 3 * time)
    drop = (current + ripple) * oscillator.WIRE_RESISTANCE
    return {"time": time, "clk": value, "vreg": np.full(time.size, vreg), "vring": vreg - drop}


def test_point_from_waveforms():
    point = oscillator.evaluate(waveforms(0.9e9, 1.2e-3), 5, 1.15, VDD)
    assert point.band == 5 and point.vctrl == 1.15
    assert point.frequency == pytest.approx(0.9e9, rel=1e-3)
    assert point.ring_current == pytest.approx(1.2e-3, rel=1e-3)
    assert point.vreg == pytest.approx(1.15)


def test_current_drawn_backwards_fails():
    with pytest.raises(SimulationError, match="not positive"):
        oscillator.evaluate(waveforms(0.9e9, -1.2e-3), 5, 1.15, VDD)


def test_clock_faster_than_the_step_resolves_fails():
    data = waveforms(2.4e9, 1e-3)
    with pytest.raises(SimulationError, match="above"):
        oscillator.evaluate(data, 0, 1.3, VDD, fastest=2e9)


# DECK

CORNER = SimpleNamespace(vdd=VDD, header="header.spice", netlist="cells.spice")


def test_deck_sets_each_point_after_reset():
    text = oscillator.deck(CORNER, [(5, 1.0), (10, 1.2)], "run")
    runs = text.split("reset")[1:]
    assert len(runs) == 2
    assert "alter vbit0 dc=1.8" in runs[0] and "alter vbit2 dc=1.8" in runs[0]
    assert "alter vbit1 dc=0.0" in runs[0] and "alter vbit3 dc=0.0" in runs[0]
    assert "alter vbit1 dc=1.8" in runs[1] and "alter vbit3 dc=1.8" in runs[1]
    assert "alter vcontrol dc=1.00000" in runs[0] and "alter vcontrol dc=1.20000" in runs[1]
    assert "wrdata run_1.txt" in runs[1]


def test_deck_writes_every_signal_that_is_read():
    text = oscillator.deck(CORNER, [(5, 1.0)], "run")
    written = next(line.split()[2:] for line in text.splitlines() if line.startswith("wrdata"))
    assert written == [f"v({signal})" for signal in oscillator.SIGNALS]
    assert "v(vbuf)" in written
    assert "xvco vring vbuf " in text


def test_enable_has_its_own_path():
    assert "enable" in oscillator.SUPPLY_PATHS
    together = oscillator.transient_deck(CORNER, [(5, 1.0, 7e-12, 1e-6)], "run", "1.8")
    assert "renable vdd en 10k" in together
    apart = oscillator.transient_deck(CORNER, [(5, 1.0, 7e-12, 1e-6)], "run", paths={"enable": "1.9"})
    assert "vsupplyenable vddenable 0 1.9" in apart and "renable vddenable en 10k" in apart
    assert "xreg vctrl vreg en vddreg 0 reg" in apart


def test_deck_steps_and_stops_follow_the_bounds():
    text = oscillator.deck(CORNER, [(0, 1.0), (15, 1.0)], "run", [(0.5e9, 2e9), (0.25e9, 1e9)])
    tran = [line.split() for line in text.splitlines() if line.startswith("tran")]
    assert float(tran[0][1]) == pytest.approx(10e-12)
    assert float(tran[1][1]) == pytest.approx(20e-12)
    assert float(tran[0][2]) == pytest.approx(oscillator.SETTLE + 20e-9)
    assert float(tran[1][2]) == pytest.approx(oscillator.SETTLE + 40e-9)


@pytest.mark.parametrize("bounds", [[(2e9, 1e9)], [(0, 1e9)], [(0.5e9, 1e9), (0.5e9, 1e9)]])
def test_bad_bounds_fail(bounds):
    with pytest.raises(ValueError):
        oscillator.deck(CORNER, [(0, 1.0)], "run", bounds)


def test_bounds_around_estimates():
    assert oscillator.around([1e9, 0.5e9], 1.5) == [(pytest.approx(1e9 / 1.5), 1.5e9), (pytest.approx(0.5e9 / 1.5), 0.75e9)]


def test_interpolation_is_linear_in_period():
    assert oscillator.interpolate(0, 1.2e9, 0.6e9) == pytest.approx(1.2e9)
    assert oscillator.interpolate(15, 1.2e9, 0.6e9) == pytest.approx(0.6e9)
    middle = 1 / (0.5 / 1.2e9 + 0.5 / 0.6e9)
    assert oscillator.interpolate(7.5, 1.2e9, 0.6e9) == pytest.approx(middle)
    assert oscillator.interpolate(5, 1.2e9, 0.6e9) > oscillator.interpolate(10, 1.2e9, 0.6e9)


@pytest.mark.parametrize("band", [-1, 16, 2.5])
def test_band_out_of_range_fails(band):
    with pytest.raises(ValueError):
        oscillator.deck(CORNER, [(band, 1.0)], "run")


def test_no_point_fails():
    with pytest.raises(ValueError):
        oscillator.deck(CORNER, [], "run")


# ROUGH COUNT AND RETRY

def test_rough_count_of_a_clock():
    time, value = clock(0.9e9)
    assert oscillator.rough_frequency({"time": time, "clk": value}, VDD) == pytest.approx(0.9e9, rel=1e-2)


def test_rough_count_needs_three_edges():
    time, value = clock(0.05e9)
    assert oscillator.rough_frequency({"time": time, "clk": value}, VDD) is None


class FakeSimulator:
    """Stands in for ngspice: each point's CLK runs at TRUTH[band] for as long as its deck asks."""

    def __init__(self, truth):
        self.truth, self.decks = truth, {}

    def run(self, deck, name, workdir):
        self.decks[name] = deck

    def read(self, path, signals):
        name, index = Path(path).stem.rsplit("_", 1)
        block = self.decks[name].split("reset")[1:][int(index)]
        band = sum(1 << bit for bit in range(4) if f"alter vbit{bit} dc={VDD}" in block)
        tran = next(line.split() for line in block.splitlines() if line.startswith("tran"))
        time, value = clock(self.truth[band], stop=float(tran[2]), step=min(float(tran[1]), 5e-12))
        return {"time": time, "clk": value, "vreg": np.full(time.size, 1.1), "vring": np.full(time.size, 1.09),
                "vbuf": np.full(time.size, 1.4)}


def fake(monkeypatch, truth):
    simulator = FakeSimulator(truth)
    monkeypatch.setattr(oscillator, "run", simulator.run)
    monkeypatch.setattr(oscillator, "read_wrdata", simulator.read)
    return simulator


RUN_CORNER = SimpleNamespace(vdd=VDD, header="header.spice", netlist="cells.spice", workdir="/nonexistent")


def test_points_inside_their_bounds_run_once(monkeypatch):
    simulator = fake(monkeypatch, {0: 1.0e9, 15: 0.5e9})
    measured = oscillator.frequencies(RUN_CORNER, [(0, 1.0), (15, 1.0)], "run", [(0.9e9, 1.1e9), (0.45e9, 0.55e9)])
    assert measured == [pytest.approx(1.0e9, rel=1e-3), pytest.approx(0.5e9, rel=1e-3)]
    assert list(simulator.decks) == ["run"]


def test_points_outside_their_bounds_run_again(monkeypatch):
    simulator = fake(monkeypatch, {0: 1.6e9, 5: 1.0e9, 15: 0.3e9})
    bounds = [(0.9e9, 1.1e9), (0.9e9, 1.1e9), (0.45e9, 0.55e9)]
    measured = oscillator.frequencies(RUN_CORNER, [(0, 1.0), (5, 1.0), (15, 1.0)], "run", bounds)
    assert measured == [pytest.approx(1.6e9, rel=1e-3), pytest.approx(1.0e9, rel=1e-3), pytest.approx(0.3e9, rel=1e-3)]
    assert list(simulator.decks) == ["run", "run_retry"]
    assert simulator.decks["run_retry"].count("tran ") == 2


def test_point_that_fails_its_retry_fails(monkeypatch):
    fake(monkeypatch, {0: 0.01e9})
    with pytest.raises(SimulationError, match="run again"):
        oscillator.frequencies(RUN_CORNER, [(0, 1.0)], "run", [(0.9e9, 1.1e9)])


# ESTIMATES

def estimator(vctrls, fastest, slowest):
    estimate = oscillator.Estimator.__new__(oscillator.Estimator)
    estimate.vctrls, estimate.fastest, estimate.slowest = map(np.array, (vctrls, fastest, slowest))
    return estimate


def test_spread_is_closest_at_a_counted_vctrl():
    estimate = estimator([0.9, 1.152, 1.404], [0.7e9, 1.35e9, 2.0e9], [0.24e9, 0.5e9, 0.77e9])
    assert estimate.spread(1.152) == oscillator.CLOSE_SPREAD
    assert estimate.spread(1.0) == oscillator.NEAR_SPREAD
    assert estimate.spread(1.5) == oscillator.FAR_SPREAD
    assert estimator([1.152], [1.35e9], [0.5e9]).spread(1.0) == oscillator.FAR_SPREAD


def test_bounds_take_the_given_spread_or_the_point_own():
    estimate = estimator([1.152], [1.35e9], [0.5e9])
    assert estimate.bounds([(0, 1.152)]) == [(pytest.approx(1.35e9 / 1.1), pytest.approx(1.35e9 * 1.1))]
    assert estimate.bounds([(0, 1.152)], 1.4) == [(pytest.approx(1.35e9 / 1.4), pytest.approx(1.35e9 * 1.4))]


def test_guided_estimator_joins_its_guide(monkeypatch):
    measured = []

    def counts(corner, points, name, bounds):
        measured.append((points, bounds))
        return [2.0e9 if band == 0 else 0.75e9 for band, _ in points]

    monkeypatch.setattr(oscillator, "frequencies", counts)
    guide = estimator([1.152], [1.35e9], [0.5e9])
    joined = oscillator.Estimator(RUN_CORNER, [1.404], "ends", guide=guide)
    assert list(joined.vctrls) == [1.152, 1.404]
    assert measured[0][1][0] == pytest.approx(oscillator.around([1.35e9 * (1 + 2 * 0.252)], oscillator.FAR_SPREAD)[0])
    apart = oscillator.Estimator(RUN_CORNER, [1.152], "other", guide=guide, spread=1.4, join=False)
    assert list(apart.vctrls) == [1.152] and list(apart.fastest) == [2.0e9]
