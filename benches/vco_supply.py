#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer, tie  # noqa: E402
from viglo.measure import edge_times  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, read_wrdata, run, vco_source  # noqa: E402

RIPPLE = 0.02                # V, amplitude on VDD
RIPPLE_FREQUENCY = 20e6
PERIODS = 10
SPLIT_PERIODS = 4            # ripple periods of each one-path run
STEPS_PER_CYCLE = 200
SETTLE = 600e-9              # s, the ring, its off plates and the regulator before the counted window
SETTLE_LONG = 1.5e-6         # s, the one retry where the plates settle slower (slow die, cold)
COLD = 0.0                   # C, below which a run settles for SETTLE_LONG from the start
DRIFT_LIMIT = 0.1e-12        # s, change of the mean period from the first to the last ripple periods
LOWEST = 0.7e9               # Hz, slowest output frequency
RATIO = LOWEST / sequencer.F_REF
SIGNALS = ["clk", "vreg", "vring"]
PATH_NAMES = {"reg": "regulator VDD and enable", "cell": "vco cell VDD pin", "bits": "high band bits"}


class StillSettling(SimulationError):
    """The ring's mean period still drifts over the counted window."""


@dataclass(frozen=True)
class Ripple:
    frequency: float         # Hz, mean over the window
    tj_pp: float             # s
    drift: float             # s, mean period of the last two ripple periods less that of the first two
    vreg_ripple: float       # V, amplitude at the ripple frequency
    tie_phase: float         # degrees, fundamental of the time interval error against the ripple's sine


def tone(time, value, frequency, start, stop):
    """Amplitude of VALUE at FREQUENCY over START to STOP (s), a whole number of its periods."""
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    phasor = trapezoid(samples * np.exp(-2j * np.pi * frequency * grid), grid)
    return 2 * abs(phasor) / (stop - start)


def tie_phase(edges, frequency=RIPPLE_FREQUENCY):
    """Phase (degrees) of the time interval error's fundamental at FREQUENCY, against sin(2 pi f t).

    Zero puts the latest edges at the ripple's positive peaks.
    """
    edges = np.asarray(edges, dtype=float)
    error = tie.time_interval_error(edges)
    basis = np.column_stack([
        np.sin(2 * np.pi * frequency * edges), np.cos(2 * np.pi * frequency * edges), np.ones(edges.size)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, error, rcond=None)
    return float(np.degrees(np.arctan2(cosine, sine)))


def ripple_jitter(time, clk, vreg, vdd, periods, settle=SETTLE, ripple_frequency=RIPPLE_FREQUENCY):
    """Ripple from one run's waveforms: TIE p-p over PERIODS whole ripple periods after SETTLE.

    Raises SimulationError when CLK does not cover the window or its mean period still drifts.
    """
    try:
        edges = edge_times(time, clk, 0.5 * vdd)
    except ValueError as garbled:
        raise SimulationError(f"CLK waveform: {garbled}") from None
    edges = edges[edges >= settle]
    span = periods / ripple_frequency
    if edges.size < 2 or edges[-1] - edges[0] < span:
        covered = np.ptp(edges) if edges.size else 0.0
        raise SimulationError(f"CLK edges cover {covered * 1e9:.1f} ns, {periods} ripple periods needed")
    start = edges[0]
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = edges[edges <= start + span + 0.5 * mean_period]

    # SETTLED RING
    # Off plates settle through their weak hold devices, up to some 150 ns at ss; a period still
    # drifting over the window would read as jitter that the ripple did not cause.
    first = window[window <= start + 2 / ripple_frequency]
    last = window[window >= window[-1] - 2 / ripple_frequency]
    drift = np.ptp(last) / (last.size - 1) - np.ptp(first) / (first.size - 1)
    if abs(drift) > DRIFT_LIMIT:
        raise StillSettling(f"mean period moves {drift * 1e12:.3f} ps over the window, the ring is still settling")
    try:
        tj_pp = tie.peak_to_peak(window)
        phase = tie_phase(window, ripple_frequency)
    except ValueError as garbled:
        raise SimulationError(f"CLK edges: {garbled}") from None
    return Ripple(
        frequency=(window.size - 1) / (window[-1] - window[0]), tj_pp=tj_pp, drift=drift,
        vreg_ripple=tone(time, vreg, ripple_frequency, start, start + span), tie_phase=phase)


def worst(figures):
    """The largest of FIGURES that exist (None marks a point that does not), and its name."""
    present = {name: value for name, value in figures.items() if value is not None}
    if not present:
        raise SimulationError(f"none of the points {', '.join(figures) or '(none)'} exists")
    for name, value in present.items():
        if not np.isfinite(value) or value < 0:
            raise SimulationError(f"figure {name} = {value} is not a finite non-negative number")
    name = max(present, key=present.get)
    return name, present[name]


def first_settle(corner):
    """Settling before the first run of a case. At ss, 1.71 V and -40 C the mean period still moved
    0.139 ps after SETTLE, so a cold run settles for SETTLE_LONG from the start instead of running twice."""
    return SETTLE_LONG if corner.temp < COLD else SETTLE


def ripple_runs(corner, point, frequency, cases, name, periods):
    """Ripple of each case in CASES (a list of supply-path mappings) at one (band, vctrl) point.

    A case whose ring is still settling after SETTLE is run once more, settling for SETTLE_LONG.
    """
    band, vctrl = point
    step = 1 / (STEPS_PER_CYCLE * frequency)
    settles = tuple(dict.fromkeys((first_settle(corner), SETTLE_LONG)))
    results = []
    for index, paths in enumerate(cases):
        for settle in settles:
            # One deck a run, so each transient's log and data stand on their own.
            label = f"{name}_{index}_long" if settle == SETTLE_LONG else f"{name}_{index}"
            stop = settle + (periods + 1) / RIPPLE_FREQUENCY
            run(oscillator.transient_deck(corner, [(band, vctrl, step, stop)], label, paths=paths),
                label, corner.workdir)
            data = read_wrdata(Path(corner.workdir) / f"{label}_0.txt", SIGNALS)
            try:
                results.append(ripple_jitter(data["time"], data["clk"], data["vreg"], corner.vdd, periods, settle))
                break
            except StillSettling as failure:
                if settle == SETTLE_LONG:
                    raise SimulationError(f"{name} case {index} ({', '.join(paths)}): {failure}") from None
                print(f"{name} case {index}: {failure} after {settle * 1e9:g} ns, run again with "
                      f"{SETTLE_LONG * 1e9:g} ns", flush=True)
            except SimulationError as failure:
                raise SimulationError(f"{name} case {index} ({', '.join(paths)}): {failure}") from None
    return results


def report(suffix, point, result):
    band, vctrl = point
    print(f"band_{suffix} = {band}")
    print(f"vctrl_{suffix} = {vctrl:.4f}")
    print(f"f_ghz_{suffix} = {result.frequency / 1e9:.4f}")
    print(f"vreg_ripple_mv_{suffix} = {result.vreg_ripple * 1e3:.4f}")
    print(f"rejection_db_{suffix} = {20 * np.log10(result.vreg_ripple / RIPPLE):.2f}")
    print(f"period_drift_ps_{suffix} = {result.drift * 1e12:.4f}")
    print(f"tj_phase_deg_{suffix} = {result.tie_phase:.1f}")
    print(f"tj_pp_{suffix}_ps = {result.tj_pp * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--split", action="store_true", help="also ripple on one supply path at a time")
    split = parser.parse_args().split
    corner = corner_from_env()
    ripple = f"sin({corner.vdd} {RIPPLE} {RIPPLE_FREQUENCY:g})"
    ring = oscillator.Ring(corner, "supply_points")
    print(f"corner {corner.name}, reg schematic, vco {vco_source(corner)}, {corner.temp:g} C, VDD {corner.vdd:g} V with {RIPPLE * 1e3:g} mV at "
          f"{RIPPLE_FREQUENCY / 1e6:g} MHz on the regulator, the vco cell and the high band bits")

    # LOCK POINT FOR THE LOWEST FREQUENCY
    points, expected = {}, {}
    try:
        calibration = oscillator.calibrate(corner, LOWEST, RATIO, ring=ring)
    except sequencer.CalibrationError as refused:
        print(f"lock point: none, the sequencer refuses {LOWEST / 1e9:g} GHz ({refused})")
    else:
        points["lock"] = (calibration.band, round(calibration.vctrl, 5))
        expected["lock"] = LOWEST

    # BANDS AT THE LOW END OF THE ACCEPTED RANGE
    # Kv/f0 grows with the switched capacitance, so the worst band in use there is the slowest one
    # that still reaches the lowest output frequency.
    low_end = round(sequencer.accepted_range(corner.vdd)[0], 5)
    at_low_end = ring.frequencies([(band, low_end) for band in range(sequencer.BANDS)])
    reaching = [band for band, frequency in enumerate(at_low_end) if frequency >= LOWEST]
    if reaching:
        points["low_end"] = (max(reaching), low_end)
        expected["low_end"] = at_low_end[max(reaching)]
    else:
        print(f"low end point: none, no band reaches {LOWEST / 1e9:g} GHz at {low_end:.3f} V")
    if not points:
        raise SimulationError("neither the lock point nor a low end point exists")

    # RIPPLE ON EVERY PATH AT EACH POINT
    results = {}
    whole = {path: ripple for path in oscillator.SUPPLY_PATHS}
    for suffix, point in points.items():
        same = [earlier for earlier in results if points[earlier] == point]
        if same:
            results[suffix] = results[same[0]]
            continue
        results[suffix] = ripple_runs(corner, point, expected[suffix], [whole], f"supply_{suffix}", PERIODS)[0]
    for suffix in ("lock", "low_end"):
        if suffix in results:
            report(suffix, points[suffix], results[suffix])
        else:
            print(f"tj_pp_{suffix}_ps: none")

    # RIPPLE ON ONE PATH AT A TIME
    # About 20 CPU minutes on the drawn cell, so only the design bench vco_supply_split makes these runs.
    if split:
        where = "lock" if "lock" in points else "low_end"
        print(f"split at the {where.replace('_', ' ')} point, {SPLIT_PERIODS} ripple periods after "
              f"{first_settle(corner) * 1e9:g} ns "
              f"(main runs {PERIODS}), the other paths at a clean {corner.vdd:g} V")
        frequency = results[where].frequency
        cases = [{path: ripple} for path in oscillator.SUPPLY_PATHS]
        for path, result in zip(oscillator.SUPPLY_PATHS, ripple_runs(
                corner, points[where], frequency, cases, "supply_split", SPLIT_PERIODS)):
            print(f"{path}: {PATH_NAMES[path]}")
            print(f"vreg_ripple_mv_{path} = {result.vreg_ripple * 1e3:.4f}")
            print(f"tj_phase_deg_{path} = {result.tie_phase:.1f}")
            print(f"tj_pp_{path}_ps = {result.tj_pp * 1e12:.3f}")

    name, tj_pp = worst({f"tj_pp_{suffix}_ps": result.tj_pp for suffix, result in results.items()})
    print(f"worse point: {name}")
    print(f"tj_pp_ps = {tj_pp * 1e12:.3f}")


if __name__ == "__main__":
    bench_main(main, "vco_supply")
