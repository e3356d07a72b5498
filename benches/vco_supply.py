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
BOW_LIMIT = 1e-12            # s, error that the mean period's drift over the window may add to the p-p
LOWEST = 0.7e9               # Hz, slowest output frequency
RATIO = LOWEST / sequencer.F_REF
KV_STEP = 0.02               # V, either side of the split's point for the ring's local gain
PATH_NAMES = {"reg": "ring regulator VDD, EN clean", "enable": "regulator enable alone, through 10 kohm",
              "buf": "buffer rail regulator and its reference", "cell": "vco cell VDD pin (final taper, CKEN)",
              "bits": "high band bits"}


class StillSettling(SimulationError):
    """The ring's mean period still drifts over the counted window."""


@dataclass(frozen=True)
class Ripple:
    frequency: float         # Hz, mean over the window
    tj_pp: float             # s
    drift: float             # s, mean period of the last two ripple periods less that of the first two
    bow: float               # s, error p-p that a period moving at that rate adds over the window
    settle: float            # s, settling before the window
    quiet: bool              # the quiet twin's own error was taken off each edge
    vreg: complex            # V, VREG's tone at the ripple frequency as amplitude and phase against its sine
    vbuf: complex            # V, VBUF's tone likewise
    tie: complex             # s, fundamental of the time interval error likewise

    @property
    def vreg_ripple(self):
        return abs(self.vreg)

    @property
    def vbuf_ripple(self):
        return abs(self.vbuf)

    @property
    def tie_phase(self):
        return phase_of(self.tie)


# A phasor here is a tone's amplitude and its phase against sin(2 pi f t): A sin(2 pi f t + phi) is A exp(j phi).

def phase_of(phasor):
    return float(np.degrees(np.angle(phasor)))


def tone(time, value, frequency, start, stop):
    """Phasor of VALUE at FREQUENCY over START to STOP (s), a whole number of its periods."""
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    projection = trapezoid(samples * np.exp(-2j * np.pi * frequency * grid), grid)
    # The projection of a sine lags its phasor by 90 degrees.
    return complex(2j * projection / (stop - start))


def tie_tone(edges, frequency=RIPPLE_FREQUENCY):
    """Phasor (s) of the time interval error's fundamental at FREQUENCY.

    Phase zero puts the latest edges at the ripple's positive peaks.
    """
    edges = np.asarray(edges, dtype=float)
    error = tie.time_interval_error(edges)
    basis = np.column_stack([
        np.sin(2 * np.pi * frequency * edges), np.cos(2 * np.pi * frequency * edges), np.ones(edges.size)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, error, rcond=None)
    return complex(sine, cosine)


def tie_phase(edges, frequency=RIPPLE_FREQUENCY):
    """Phase (degrees) of the time interval error's fundamental at FREQUENCY, against sin(2 pi f t)."""
    return phase_of(tie_tone(edges, frequency))


def ring_share(vreg, kv_over_f0, frequency=RIPPLE_FREQUENCY):
    """Phasor (s) of the time interval error that VREG's phasor gives through the ring's gain alone.

    The ring's frequency follows VREG, and its edges lag by the integral of that, so the error is
    (Kv/f0) v / (2 pi fm) in amplitude, 90 degrees ahead of VREG: TIE p-p = (Kv/f0) v / (pi fm).
    """
    return complex(1j * kv_over_f0 * vreg / (2 * np.pi * frequency))


def clock_edges(time, clk, vdd):
    try:
        return edge_times(time, clk, 0.5 * vdd)
    except ValueError as garbled:
        raise SimulationError(f"CLK waveform: {garbled}") from None


def partner_error(edges, first, count, quiet):
    """The quiet twin's own time interval error over the same COUNT edges as EDGES from index FIRST.

    The twin starts from the same operating point, so its edges pair with the rippled run's by count
    from the start of the run, and differ by the ripple's error alone.
    """
    quiet = np.asarray(quiet, dtype=float)
    if quiet.size < first + count:
        raise SimulationError(f"the quiet twin gave {quiet.size} CLK edges, {first + count} needed")
    window, partners = edges[first:first + count], quiet[first:first + count]
    period = (window[-1] - window[0]) / (count - 1)
    if np.any(np.abs(partners - window) > 0.25 * period):
        raise SimulationError("the quiet twin's edges do not pair with the rippled run's")
    return tie.time_interval_error(partners)


def ripple_jitter(time, clk, vreg, vbuf, vdd, periods, settle=SETTLE, ripple_frequency=RIPPLE_FREQUENCY, quiet=None):
    """Ripple from one run's waveforms: TIE p-p over PERIODS whole ripple periods after SETTLE.

    QUIET, the CLK edges of the same point on a clean supply, has its own error taken off each edge.
    Raises SimulationError when CLK does not cover the window, and StillSettling when the mean period
    still drifts so much that it would add over BOW_LIMIT to the error.
    """
    every = clock_edges(time, clk, vdd)
    opening = int(np.searchsorted(every, settle))
    edges = every[opening:]
    span = periods / ripple_frequency
    if edges.size < 2 or edges[-1] - edges[0] < span:
        covered = np.ptp(edges) if edges.size else 0.0
        raise SimulationError(f"CLK edges cover {covered * 1e9:.1f} ns, {periods} ripple periods needed")
    start = edges[0]
    mean_period = (edges[-1] - edges[0]) / (edges.size - 1)
    window = edges[edges <= start + span + 0.5 * mean_period]
    if quiet is not None and window.size > 2:
        window = window - partner_error(every, opening, window.size, quiet)

    # SETTLED RING
    # Off plates settle through their weak hold devices, slowest at a cold slow die and low VREG
    # (in band 1 at 1.015 V the period still creeps after 5 us). A period that changes steadily over
    # the window bends the error into a parabola of (change over the window) x (cycles) / 8 p-p, which
    # the ripple did not cause: 0.1 ps of drift at 0.82 GHz adds 6 ps.
    first = window[window <= start + 2 / ripple_frequency]
    last = window[window >= window[-1] - 2 / ripple_frequency]
    drift = np.ptp(last) / (last.size - 1) - np.ptp(first) / (first.size - 1)
    bow = abs(drift) * periods / (periods - 2) * (window.size - 1) / 8
    if bow > BOW_LIMIT:
        raise StillSettling(f"mean period moves {drift * 1e12:.3f} ps over the window, up to {bow * 1e12:.2f} ps "
                            "of error, the ring is still settling")
    try:
        tj_pp = tie.peak_to_peak(window)
        fundamental = tie_tone(window, ripple_frequency)
    except ValueError as garbled:
        raise SimulationError(f"CLK edges: {garbled}") from None
    return Ripple(
        frequency=(window.size - 1) / (window[-1] - window[0]), tj_pp=tj_pp, drift=drift, bow=bow, settle=settle,
        quiet=quiet is not None,
        vreg=tone(time, vreg, ripple_frequency, start, start + span),
        vbuf=tone(time, vbuf, ripple_frequency, start, start + span), tie=fundamental)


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
    0.139 ps after SETTLE, so a cold run settles for SETTLE_LONG from the start."""
    return SETTLE_LONG if corner.temp < COLD else SETTLE


SETTLE_LABELS = {SETTLE: "", SETTLE_LONG: "_long"}


class QuietTwins:
    """CLK edges of points on a clean supply, one run for each point, step and settling, kept for
    every case at that point that still settles."""

    def __init__(self, corner):
        self.corner, self.edges = corner, {}

    def __call__(self, point, step, settle, stop):
        key = (point, step, settle)
        if key not in self.edges or self.edges[key][-1] < stop - 2 * STEPS_PER_CYCLE * step:
            band, vctrl = point
            label = f"supply_quiet_{band}_{round(vctrl * 1e4)}{SETTLE_LABELS[settle]}"
            run(oscillator.transient_deck(self.corner, [(band, vctrl, step, stop)], label, paths={}),
                label, self.corner.workdir)
            data = read_wrdata(Path(self.corner.workdir) / f"{label}_0.txt", oscillator.SIGNALS)
            self.edges[key] = clock_edges(data["time"], data["clk"], self.corner.vdd)
        return self.edges[key]


def ripple_runs(corner, point, frequency, cases, name, periods, settle_from=None, twins=None):
    """Ripple of each case in CASES (a list of supply-path mappings) at one (band, vctrl) point.

    Each case settles first for SETTLE_FROM (first_settle's by default). A case whose ring still
    settles so that it would bend the error by over BOW_LIMIT has the error of its quiet twin (TWINS,
    a QuietTwins) taken off, and is run again with SETTLE_LONG where that is not enough.
    """
    band, vctrl = point
    step = 1 / (STEPS_PER_CYCLE * frequency)
    settles = [settle for settle in SETTLE_LABELS if settle >= (settle_from or first_settle(corner))]
    twins = twins or QuietTwins(corner)
    results = []
    for index, paths in enumerate(cases):
        for settle in settles:
            # One deck a run, so each transient's log and data stand on their own.
            label = f"{name}_{index}{SETTLE_LABELS[settle]}"
            stop = settle + (periods + 1) / RIPPLE_FREQUENCY
            run(oscillator.transient_deck(corner, [(band, vctrl, step, stop)], label, paths=paths),
                label, corner.workdir)
            data = read_wrdata(Path(corner.workdir) / f"{label}_0.txt", oscillator.SIGNALS)
            waveforms = data["time"], data["clk"], data["vreg"], data["vbuf"], corner.vdd, periods, settle
            try:
                try:
                    results.append(ripple_jitter(*waveforms))
                except StillSettling as failure:
                    print(f"{name} case {index}: {failure} after {settle * 1e9:g} ns, the quiet twin's error "
                          "taken off", flush=True)
                    results.append(ripple_jitter(*waveforms, quiet=twins(point, step, settle, stop)))
                break
            except StillSettling as failure:
                if settle == settles[-1]:
                    raise SimulationError(f"{name} case {index} ({', '.join(paths)}): {failure}") from None
                longer = settles[settles.index(settle) + 1]
                print(f"{name} case {index}: {failure} after {settle * 1e9:g} ns, run again with "
                      f"{longer * 1e9:g} ns", flush=True)
            except SimulationError as failure:
                raise SimulationError(f"{name} case {index} ({', '.join(paths)}): {failure}") from None
    return results


def report(suffix, point, result):
    band, vctrl = point
    print(f"band_{suffix} = {band}")
    print(f"vctrl_{suffix} = {vctrl:.4f}")
    print(f"f_ghz_{suffix} = {result.frequency / 1e9:.4f}")
    print(f"vreg_ripple_mv_{suffix} = {result.vreg_ripple * 1e3:.4f}")
    print(f"vbuf_ripple_mv_{suffix} = {result.vbuf_ripple * 1e3:.4f}")
    print(f"rejection_db_{suffix} = {20 * np.log10(result.vreg_ripple / RIPPLE):.2f}")
    print(f"period_drift_ps_{suffix} = {result.drift * 1e12:.4f}")
    print(f"settle_ns_{suffix} = {result.settle * 1e9:g}")
    print(f"settling_bow_ps_{suffix} = {result.bow * 1e12:.3f}")
    print(f"quiet_twin_{suffix} = {int(result.quiet)}")
    print(f"tj_phase_deg_{suffix} = {result.tie_phase:.1f}")
    print(f"tj_pp_{suffix}_ps = {result.tj_pp * 1e12:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--split", action="store_true", help="also ripple on one supply path at a time")
    parser.add_argument("--split-at", choices=("lock", "low_end"),
                        help="point of the split, the worse point by default")
    arguments = parser.parse_args()
    split, split_at = arguments.split or arguments.split_at is not None, arguments.split_at
    corner = corner_from_env()
    ripple = f"sin({corner.vdd} {RIPPLE} {RIPPLE_FREQUENCY:g})"
    ring = oscillator.Ring(corner, "supply_points")
    print(f"corner {corner.name}, reg schematic, vco {vco_source(corner)}, {corner.temp:g} C, VDD {corner.vdd:g} V with {RIPPLE * 1e3:g} mV at "
          f"{RIPPLE_FREQUENCY / 1e6:g} MHz on both regulators, their enable, the vco cell and the high band bits")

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
    twins = QuietTwins(corner)
    whole = {path: ripple for path in oscillator.SUPPLY_PATHS}
    for suffix, point in points.items():
        same = [earlier for earlier in results if points[earlier] == point]
        if same:
            results[suffix] = results[same[0]]
            continue
        results[suffix] = ripple_runs(
            corner, point, expected[suffix], [whole], f"supply_{suffix}", PERIODS, twins=twins)[0]
    for suffix in ("lock", "low_end"):
        if suffix in results:
            report(suffix, points[suffix], results[suffix])
        else:
            print(f"tj_pp_{suffix}_ps: none")

    name, tj_pp = worst({f"tj_pp_{suffix}_ps": result.tj_pp for suffix, result in results.items()})

    # RIPPLE ON ONE PATH AT A TIME
    # About 40 CPU minutes at a cold slow die, so only the design bench vco_supply_split makes these runs.
    if split:
        where = split_at or name[len("tj_pp_"):-len("_ps")]
        if where not in points:
            raise SimulationError(f"no {where.replace('_', ' ')} point to split at")
        split_paths(corner, ring, points[where], expected[where], results[where], ripple, where, twins)

    print(f"worse point: {name}")
    print(f"tj_pp_ps = {tj_pp * 1e12:.3f}")


def local_gain(ring, point):
    """Kv (Hz/V of VREG) and f0 (Hz) at POINT, from short runs of its band KV_STEP either side and at it."""
    band, vctrl = point
    below, middle, above = ring.measure([(band, vctrl - KV_STEP), point, (band, vctrl + KV_STEP)])
    kv = (above.frequency - below.frequency) / (above.vreg - below.vreg)
    if not kv > 0:
        raise SimulationError(f"band {band} at {vctrl:.4f} V: Kv {kv:.4g} Hz/V is not positive")
    return kv, middle.frequency


def split_paths(corner, ring, point, frequency, whole, ripple, where, twins):
    """Ripple on each supply path alone at POINT, each path's share against what Kv and its VREG ripple explain."""
    kv, f0 = local_gain(ring, point)
    print(f"split at the {where.replace('_', ' ')} point, {SPLIT_PERIODS} ripple periods after "
          f"{whole.settle * 1e9:g} ns (main runs {PERIODS}), the other paths at a clean {corner.vdd:g} V")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"kv_f_ghz = {f0 / 1e9:.4f}")
    print(f"kv_over_f0_per_v = {kv / f0:.4f}")
    cases = [{path: ripple} for path in oscillator.SUPPLY_PATHS]
    # Each path starts from the settling that the main run at this point needed.
    shares = dict(zip(oscillator.SUPPLY_PATHS, ripple_runs(
        corner, point, frequency, cases, "supply_split", SPLIT_PERIODS, whole.settle, twins)))
    print("all: every path together, the main run")
    for path, result in [("all", whole)] + list(shares.items()):
        if path != "all":
            print(f"{path}: {PATH_NAMES[path]}")
        # ring: what Kv and VREG's ripple explain; rest: the fundamental less that
        ring_part = ring_share(result.vreg, kv / f0)
        rest = result.tie - ring_part
        print(f"vreg_ripple_mv_{path} = {result.vreg_ripple * 1e3:.4f}")
        print(f"vreg_phase_deg_{path} = {phase_of(result.vreg):.1f}")
        print(f"vbuf_ripple_mv_{path} = {result.vbuf_ripple * 1e3:.4f}")
        print(f"tj_phase_deg_{path} = {result.tie_phase:.1f}")
        print(f"tj_pp_{path}_ps = {result.tj_pp * 1e12:.3f}")
        print(f"tj_fundamental_pp_{path}_ps = {2 * abs(result.tie) * 1e12:.3f}")
        print(f"settle_ns_{path} = {result.settle * 1e9:g}")
        print(f"settling_bow_ps_{path} = {result.bow * 1e12:.3f}")
        print(f"quiet_twin_{path} = {int(result.quiet)}")
        print(f"tj_ring_pp_{path}_ps = {2 * abs(ring_part) * 1e12:.3f}")
        print(f"tj_ring_phase_deg_{path} = {phase_of(ring_part):.1f}")
        print(f"tj_rest_pp_{path}_ps = {2 * abs(rest) * 1e12:.3f}")
        print(f"tj_rest_phase_deg_{path} = {phase_of(rest):.1f}")
    total = sum(result.tie for result in shares.values())
    print(f"paths_sum_fundamental_pp_ps = {2 * abs(total) * 1e12:.3f}")
    print(f"paths_sum_phase_deg = {phase_of(total):.1f}")


if __name__ == "__main__":
    bench_main(main, "vco_supply")
