#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer, tie  # noqa: E402
from viglo.measure import edge_times  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, read_wrdata, run  # noqa: E402

RIPPLE = 0.02                # V, amplitude on VDD
RIPPLE_FREQUENCY = 20e6
PERIODS = 10
STEPS_PER_CYCLE = 200
SETTLE = 600e-9              # s, the ring, its off plates and the regulator before the counted window
DRIFT_LIMIT = 0.1e-12        # s, change of the mean period from the first to the last ripple periods
LOWEST = 0.7e9               # Hz, slowest output frequency
SIGNALS = ["clk", "vreg", "vring"]


def tone(time, value, frequency, start, stop):
    """Amplitude of VALUE at FREQUENCY over START to STOP (s), a whole number of its periods."""
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    phasor = trapezoid(samples * np.exp(-2j * np.pi * frequency * grid), grid)
    return 2 * abs(phasor) / (stop - start)


def main():
    corner = corner_from_env()
    vctrl = sequencer.accepted_range(corner.vdd)[0]

    # BANDS AT THE LOW END OF THE ACCEPTED RANGE
    # Kv/f0 grows with the switched capacitance, so the worst band in use is the slowest one
    # that still reaches the lowest output frequency there.
    estimate = oscillator.Estimator(corner, [vctrl], "supply_ends", [(0.3e9, 2.4e9), (0.12e9, 1.2e9)])
    points = [(band, vctrl) for band in range(sequencer.BANDS)]
    at_low_end = oscillator.frequencies(corner, points, "supply_bands", estimate.bounds(points))
    reaching = [band for band, frequency in enumerate(at_low_end) if frequency >= LOWEST]
    if not reaching:
        raise SimulationError(f"no band reaches {LOWEST / 1e9:g} GHz at {vctrl:.3f} V")
    band = max(reaching)
    frequency = at_low_end[band]

    # RIPPLE RUN
    stop = SETTLE + (PERIODS + 1) / RIPPLE_FREQUENCY
    step = 1 / (STEPS_PER_CYCLE * frequency)
    supply = f"sin({corner.vdd} {RIPPLE} {RIPPLE_FREQUENCY:g})"
    run(oscillator.transient_deck(corner, [(band, vctrl, step, stop)], "supply", supply), "supply", corner.workdir)
    data = read_wrdata(Path(corner.workdir) / "supply_0.txt", SIGNALS)

    # TIME INTERVAL ERROR OVER WHOLE RIPPLE PERIODS
    edges = edge_times(data["time"], data["clk"], 0.5 * corner.vdd)
    edges = edges[edges >= SETTLE]
    if edges.size < 2 or edges[-1] - edges[0] < PERIODS / RIPPLE_FREQUENCY:
        raise SimulationError(f"CLK edges cover {np.ptp(edges) * 1e9:.1f} ns, {PERIODS} ripple periods needed")
    start = edges[0]
    window = edges[edges <= start + PERIODS / RIPPLE_FREQUENCY + 0.5 / frequency]

    # SETTLED RING
    # Off plates settle through their weak hold devices, up to some 150 ns at ss; a period still
    # drifting over the window would read as jitter that the ripple did not cause.
    first = window[window <= start + 2 / RIPPLE_FREQUENCY]
    last = window[window >= window[-1] - 2 / RIPPLE_FREQUENCY]
    drift = np.ptp(last) / (last.size - 1) - np.ptp(first) / (first.size - 1)
    if abs(drift) > DRIFT_LIMIT:
        raise SimulationError(f"mean period moves {drift * 1e12:.3f} ps over the window, the ring is still settling")
    tj_pp = tie.peak_to_peak(window)
    ripple = tone(data["time"], data["vreg"], RIPPLE_FREQUENCY, start, start + PERIODS / RIPPLE_FREQUENCY)
    mean = (window.size - 1) / (window[-1] - window[0])

    print(f"corner {corner.name}, VDD {corner.vdd:g} V with {RIPPLE * 1e3:g} mV at {RIPPLE_FREQUENCY / 1e6:g} MHz")
    print(f"band = {band}")
    print(f"vctrl = {vctrl:.4f}")
    print(f"f_ghz = {mean / 1e9:.4f}")
    print(f"vreg_ripple_mv = {ripple * 1e3:.4f}")
    print(f"rejection_db = {20 * np.log10(ripple / RIPPLE):.2f}")
    print(f"period_drift_ps = {drift * 1e12:.4f}")
    print(f"tj_pp_ps = {tj_pp * 1e12:.3f}")


if __name__ == "__main__":
    bench_main(main, "vco_supply")
