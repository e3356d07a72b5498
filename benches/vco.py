#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, vco_source  # noqa: E402

TARGETS = (0.7e9, 0.9e9, 1.0e9)
LOCAL_STEP = 0.025           # V either side of the lock point for the local Kv
BANDS = range(sequencer.BANDS)
ENDS = ("low", "middle", "high")


def window_points(corner):
    low, high = sequencer.window(corner.vdd)
    middle = sequencer.preset_taps(corner.vdd)[0]
    return {"low": low, "middle": middle, "high": high}


def mismatch_sample(corner):
    """True where the kit's mismatch is switched on in this run's models."""
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", Path(corner.header).read_text(), re.MULTILINE) is not None


def overlap_pct(frequency):
    """Least overlap (%) of each band's low end under the next slower band's high end."""
    return min(
        (frequency[(band + 1, "high")] - frequency[(band, "low")]) / frequency[(band, "low")] * 100
        for band in BANDS if band < sequencer.BANDS - 1)


def main():
    corner = corner_from_env()
    ends = window_points(corner)
    estimate = oscillator.window_estimator(corner, "vco_extremes")

    # MISMATCH SAMPLE
    # Only the overlap row is judged on a sample, so a sample counts just the bands at the window ends.
    if mismatch_sample(corner):
        keys = [(band, end) for end in ("low", "high") for band in BANDS]
        points = [(band, ends[end]) for band, end in keys]
        frequency = dict(zip(keys, oscillator.frequencies(corner, points, "vco_bands", estimate.bounds(points))))
        print(f"corner {corner.name} mismatch sample, reg schematic, vco {vco_source(corner)}, VDD {corner.vdd:g} V, "
              f"window {ends['low']:.3f} to {ends['high']:.3f} V")
        print("band  f_low/GHz  f_high/GHz")
        for band in BANDS:
            print(f"{band:4d}  {frequency[(band, 'low')] / 1e9:9.4f}  {frequency[(band, 'high')] / 1e9:10.4f}")
        print(f"overlap_pct = {overlap_pct(frequency):.2f}")
        return

    # EVERY BAND AT BOTH WINDOW ENDS AND VMID
    keys = [(band, end) for end in ENDS for band in BANDS]
    points = [(band, ends[end]) for band, end in keys]
    measured = oscillator.measure(corner, points, "vco_bands", estimate.bounds(points))
    table = dict(zip(keys, measured))
    frequency = {key: point.frequency for key, point in table.items()}

    # LOCAL GAIN AT THE PICKED BANDS
    picked = []
    for target in TARGETS:
        band = sequencer.band_search(lambda code: frequency[(code, "middle")], target)
        curve = [frequency[(band, end)] for end in ENDS]
        vctrl = float(np.interp(target, curve, [ends[end] for end in ENDS]))
        if not ends["low"] + LOCAL_STEP <= vctrl <= ends["high"] - LOCAL_STEP:
            raise SimulationError(f"{target / 1e9:g} GHz needs {vctrl:.3f} V in band {band}, at the window's edge")
        picked.append((target, band, vctrl))
    local_points = [(band, vctrl + sign * LOCAL_STEP) for _, band, vctrl in picked for sign in (-1, 1)]
    local = oscillator.frequencies(corner, local_points, "vco_local", estimate.bounds(local_points))

    # FIGURES
    overlap = overlap_pct(frequency)
    print(f"corner {corner.name}, reg schematic, vco {vco_source(corner)}, VDD {corner.vdd:g} V, window {ends['low']:.3f} to {ends['high']:.3f} V")
    print("band  f_low/GHz  f_mid/GHz  f_high/GHz  I_high/mA  step_mid/%")
    for band in BANDS:
        step = ""
        if band < sequencer.BANDS - 1:
            step = f"{(1 - frequency[(band + 1, 'middle')] / frequency[(band, 'middle')]) * 100:9.2f}"
        print(f"{band:4d}  {frequency[(band, 'low')] / 1e9:9.4f}  {frequency[(band, 'middle')] / 1e9:9.4f}  "
              f"{frequency[(band, 'high')] / 1e9:10.4f}  {table[(band, 'high')].ring_current * 1e3:9.3f}  {step}")
    for index, (target, band, vctrl) in enumerate(picked):
        below, above = local[2 * index], local[2 * index + 1]
        kv = (above - below) / (2 * LOCAL_STEP)
        name = f"{round(target / 1e8):02d}"
        print(f"band_{name} = {band}")
        print(f"vctrl_{name} = {vctrl:.4f}")
        print(f"kv_ghz_per_v_{name} = {kv / 1e9:.4f}")
        print(f"kv_over_f0_per_v_{name} = {kv / (0.5 * (below + above)):.4f}")
    print(f"ring_current_max_ma = {max(point.ring_current for point in measured) * 1e3:.4f}")
    print(f"f_fastest_ghz = {frequency[(0, 'high')] / 1e9:.4f}")
    print(f"f_low_ghz = {frequency[(sequencer.BANDS - 1, 'low')] / 1e9:.4f}")
    print(f"f_high_ghz = {frequency[(0, 'high')] / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")


if __name__ == "__main__":
    bench_main(main, "vco")
