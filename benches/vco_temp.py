#!/usr/bin/env python3
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, vco_source  # noqa: E402

TARGETS = (0.70e9, 0.85e9, 1.00e9)
COVERAGE = (0.70e9, 0.80e9, 0.90e9, 1.00e9)
CHOICE_TEMP = 27.0
EDGE = 0.03                  # V inside the window ends, the outer points of each curve
TEMPERATURE_SPREAD = 1.4     # bounds at the corner about the same point at 27 C, either way
CURVE_SPREAD = 1.15          # at the corner, about the 27 C curve scaled by the band's ratio at Vmid
EDGE_SPREAD = 1.35           # the same at the window's edges, with the 27 C curve carried out from its ends


def header_at(corner, temp):
    """A copy of the corner's model header at another temperature, in the run folder."""
    text = Path(corner.header).read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise SimulationError(f"{corner.header} holds {count} .temp lines, one expected")
    path = Path(corner.workdir) / f"header_{temp:g}.spice"
    path.write_text(text)
    return dataclasses.replace(corner, header=path, temp=temp)


def control_for(target, vctrls, frequencies):
    """VCTRL (V) at which a band's curve reaches TARGET (Hz), extrapolated linearly past its ends."""
    vctrls, frequencies = np.asarray(vctrls), np.asarray(frequencies)
    if np.any(np.diff(frequencies) <= 0):
        raise SimulationError("frequency does not rise with VCTRL along the curve")
    if target < frequencies[0]:
        slope = (vctrls[1] - vctrls[0]) / (frequencies[1] - frequencies[0])
        return float(vctrls[0] + (target - frequencies[0]) * slope)
    if target > frequencies[-1]:
        slope = (vctrls[-1] - vctrls[-2]) / (frequencies[-1] - frequencies[-2])
        return float(vctrls[-1] + (target - frequencies[-1]) * slope)
    return float(PchipInterpolator(frequencies, vctrls)(target))


def curves(corner, bands, grid, name, bounds):
    """Each band's frequencies (Hz) on GRID, with BOUNDS(band, vctrl) giving each point's bounds."""
    points = [(band, vctrl) for band in bands for vctrl in grid]
    measured = oscillator.frequencies(corner, points, name, [bounds(band, vctrl) for band, vctrl in points])
    return {band: measured[index * len(grid):(index + 1) * len(grid)] for index, band in enumerate(bands)}


def coverage(ring):
    """Each COVERAGE target calibrated by the sequencer's rule on RING, this condition's own short runs.

    Returns the number of targets refused and the least margin (V) of a predicted lock point from
    the nearer end of the accepted range, over the targets that could be placed at all.
    """
    corner = ring.corner
    refused, margins = 0, []
    print("target/GHz  band  kv/(GHz/V)  code  vctrl/V  margin/mV  rule")
    for target in COVERAGE:
        ratio = target / sequencer.F_REF
        try:
            band, kv, _, vctrl = sequencer.place(ring.frequencies, target, corner.vdd)
        except sequencer.CalibrationError as failure:
            refused += 1
            print(f"{target / 1e9:10.2f}  refused, {failure}")
            continue
        margin = sequencer.accept_margin(vctrl, corner.vdd)
        margins.append(margin)
        try:
            code = sequencer.calibrate(ring.frequencies, target, ratio, corner.vdd).code
            rule = "placed"
        except sequencer.CalibrationError as failure:
            refused += 1
            code, rule = "-", f"refused, {failure}"
        print(f"{target / 1e9:10.2f}  {band:4d}  {kv / 1e9:10.3f}  {code:>4}  {vctrl:7.4f}  "
              f"{margin * 1e3:9.1f}  {rule}")
    return refused, (min(margins) if margins else None)


def main():
    corner = corner_from_env()
    vdd = corner.vdd
    low, high = sequencer.window(vdd)
    middle = sequencer.preset_taps(vdd)[0]
    accepted = sequencer.accepted_range(vdd)
    grid = [low + EDGE, accepted[0], middle, accepted[1], high - EDGE]
    choice = header_at(corner, CHOICE_TEMP)

    # BAND SEARCH AT 27 C
    estimate = oscillator.Estimator(choice, [middle], "choice_ends", oscillator.MIDDLE_BOUNDS)
    points = [(band, middle) for band in range(sequencer.BANDS)]
    at_middle = oscillator.frequencies(choice, points, "choice_middle", estimate.bounds(points))

    def search(target):
        return sequencer.band_search(lambda code: at_middle[code], target)

    # TARGETS AND CURVES AT 27 C
    # A target's band is the one nearest it at Vmid, so at 27 C its VCTRL lies within half a band
    # step of Vmid, inside the accepted range, and the 27 C curves need only that range's ends and
    # Vmid. The range ends stand for an in-band step, so they stay in the band chosen for 0.85 GHz.
    central = search(0.85e9)
    chosen = [search(target) for target in TARGETS] + [central, central]
    bands = sorted(set(chosen))
    inner = [accepted[0], middle, accepted[1]]
    before = curves(choice, bands, inner, "choice_curves", lambda band, vctrl: estimate.bounds([(band, vctrl)])[0])
    targets = list(TARGETS) + [before[central][0], before[central][-1]]

    # CALIBRATION AT THIS TEMPERATURE AND SUPPLY
    # Its counts at Vmid also scale the 27 C curves into the corner's bounds.
    print(f"corner {corner.name}, reg schematic, vco {vco_source(corner)}, VDD {vdd:g} V, {corner.temp:g} C, window {low:.3f} to {high:.3f} V, "
          f"accepted {accepted[0]:.3f} to {accepted[1]:.3f} V")
    ring = oscillator.Ring(corner, "coverage", oscillator.Estimator(
        corner, [middle], "coverage_ends", guide=estimate, spread=TEMPERATURE_SPREAD, join=False))
    refused, margin = coverage(ring)
    at_corner_middle = dict(zip(bands, ring.frequencies([(band, middle) for band in bands])))

    # CURVES AT THE CORNER
    def corner_bounds(band, vctrl):
        at_middle_27 = before[band][inner.index(middle)]
        scale = at_corner_middle[band] / at_middle_27
        if vctrl in inner:
            return oscillator.around([before[band][inner.index(vctrl)] * scale], CURVE_SPREAD)[0]
        end = 0 if vctrl < middle else -1
        slope = np.log(before[band][end] / at_middle_27) / (inner[end] - middle)
        carried = before[band][end] * np.exp(slope * (vctrl - inner[end]))
        return oscillator.around([carried * scale], EDGE_SPREAD)[0]

    after = curves(corner, bands, grid, "corner_curves", corner_bounds)

    # HEADROOM
    print("target/GHz  band  vctrl_27C/V  vctrl/V  drift/mV  headroom/mV")
    headrooms, drifts = [], []
    for target, band in zip(targets, chosen):
        at_choice = control_for(target, inner, before[band])
        at_corner = control_for(target, grid, after[band])
        headroom = min(at_corner - low, high - at_corner)
        headrooms.append(headroom)
        drifts.append(at_corner - at_choice)
        print(f"{target / 1e9:10.4f}  {band:4d}  {at_choice:11.4f}  {at_corner:7.4f}  "
              f"{(at_corner - at_choice) * 1e3:8.1f}  {headroom * 1e3:11.1f}")
    for index, drift in enumerate(drifts):
        print(f"drift_mv_{index} = {drift * 1e3:.2f}")
    print(f"drift_max_mv = {max(abs(drift) for drift in drifts) * 1e3:.2f}")
    print(f"headroom_mv = {min(headrooms) * 1e3:.1f}")
    print(f"targets_refused = {refused}")
    if margin is not None:
        print(f"accept_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    bench_main(main, "vco_temp")
