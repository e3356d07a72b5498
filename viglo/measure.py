from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal.windows import hann

REFERENCE = 100e6  # Hz


# INPUT CHECKS

def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be 1-D of one length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, value


def _edges(edges, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise ValueError(f"{edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edge times hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must increase strictly")
    return edges


def _window(time, stop, cycles, reference):
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"window of {cycles} REF cycles: a whole number is needed")
    stop = time[-1] if stop is None else float(stop)
    start = stop - cycles / reference
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the data "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    return start, stop


# EDGES

def edge_times(time, value, threshold, edge="rising", minimum=2):
    """Times (s) where VALUE crosses THRESHOLD, interpolated linearly between samples.

    A sample at or above the threshold counts as high, so rising and falling edges alternate, a start
    that sits on the threshold adds no edge, and the first sample never makes one. There is no
    hysteresis. Raises ValueError on garbled input or fewer than MINIMUM edges.
    """
    time, value = _waveform(time, value)
    high = value >= threshold
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "falling":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if index.size < minimum:
        raise ValueError(f"{index.size} {edge} edges through {threshold}, at least {minimum} needed")

    before, after = value[index], value[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


# LOCK TIME

def edge_offsets(reference_edges, feedback_edges):
    """REF edge times (s) and, for each, the nearest FB rising edge time less the REF edge time (s).

    REF edges more than half a REF period outside the span of FB edges are dropped, so a run that
    stops between a REF edge and its FB edge does not end on a false offset of a whole period.
    """
    reference = _edges(reference_edges)
    feedback = _edges(feedback_edges, minimum=1)
    period = np.median(np.diff(reference))
    reference = reference[(reference >= feedback[0] - period / 2) & (reference <= feedback[-1] + period / 2)]
    if reference.size == 0:
        raise ValueError("no REF edge lies within the span of FB edges")

    following = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    preceding = np.clip(following - 1, 0, feedback.size - 1)
    later, earlier = feedback[following] - reference, feedback[preceding] - reference
    return reference, np.where(np.abs(later) < np.abs(earlier), later, earlier)


def offsets_after(reference_edges, feedback_edges, release):
    """REF edge times at or after RELEASE (s) and their offsets to the nearest FB edge (s).

    Every such REF edge must have an FB edge within one REF period, or FB has stopped and the
    offsets mean nothing, so ValueError is raised. Only the last REF edge may go without, as a run
    can end between it and its FB edge, and it is then dropped.
    """
    reference = _edges(reference_edges)
    feedback = _edges(feedback_edges, minimum=1)
    period = np.median(np.diff(reference))
    reference = reference[reference >= release]
    if reference.size and reference[-1] > feedback[-1] + period / 2:
        reference = reference[:-1]
    if reference.size == 0:
        raise ValueError(f"no REF edge after the release at {release * 1e9:.3f} ns")

    following = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    preceding = np.clip(following - 1, 0, feedback.size - 1)
    later, earlier = feedback[following] - reference, feedback[preceding] - reference
    offsets = np.where(np.abs(later) < np.abs(earlier), later, earlier)
    lost = np.flatnonzero(np.abs(offsets) > period)
    if lost.size:
        raise ValueError(
            f"{lost.size} REF edges after release have no FB edge within a REF period, "
            f"the first at {reference[lost[0]] * 1e9:.3f} ns")
    return reference, offsets


def first_offset(reference_edges, feedback_edges, release):
    """Offset (s) of the first REF edge at or after RELEASE to its nearest FB edge, FB less REF."""
    _, offsets = offsets_after(reference_edges, feedback_edges, release)
    return offsets[0]


@dataclass(frozen=True)
class Lock:
    time_us: float           # lock time after release
    offset: float            # s, final FB less REF offset
    drift: float             # s, fitted change of the offset over the drift window
    cycles: int              # REF cycles in the last in-band stretch


def lock(reference_edges, feedback_edges, release, cycles=50, tolerance=15e-12, limit=100e-12,
         final_count=20, drift_cycles=50):
    """Lock time and static offset from REF and FB rising edge times (s); RELEASE in s.

    The offset of each REF cycle after release is its nearest FB edge less the REF edge
    (offsets_after). The final value is the mean of the last FINAL_COUNT offsets, which must lie
    within TOLERANCE of it, and a line fitted to the last DRIFT_CYCLES offsets must change by less
    than TOLERANCE over them. A cycle is in band when its offset lies within TOLERANCE of the final
    value and within LIMIT of zero. The lock time is the REF edge that opens the last unbroken
    stretch of in-band cycles that reaches the end of the run, less RELEASE, and that stretch must
    hold at least CYCLES cycles. A run that has not locked raises ValueError.
    """
    times, offsets = offsets_after(reference_edges, feedback_edges, release)
    needed = max(cycles, final_count, drift_cycles)
    if offsets.size < needed:
        raise ValueError(f"{offsets.size} REF cycles after release, at least {needed} needed")

    # final value and its drift
    tail = offsets[-final_count:]
    final = tail.mean()
    if np.max(np.abs(tail - final)) > tolerance:
        raise ValueError(
            f"no lock: the last {final_count} offsets spread {np.ptp(tail) * 1e12:.1f} ps "
            f"about {final * 1e12:.1f} ps")
    slope = np.polyfit(np.arange(drift_cycles), offsets[-drift_cycles:], 1)[0]
    drift = slope * drift_cycles
    if abs(drift) >= tolerance:
        raise ValueError(
            f"no lock: the offset still drifts {drift * 1e12:.1f} ps over the last {drift_cycles} cycles")

    # last in-band stretch
    inside = (np.abs(offsets - final) <= tolerance) & (np.abs(offsets) <= limit)
    outside = np.flatnonzero(~inside)
    first = outside[-1] + 1 if outside.size else 0
    stretch = offsets.size - first
    if stretch < cycles:
        raise ValueError(
            f"no lock: the last {stretch} REF cycles are in band, {cycles} needed, "
            f"final offset {final * 1e12:.1f} ps")
    return Lock(time_us=(times[first] - release) * 1e6, offset=final, drift=drift, cycles=int(stretch))


def lock_time_us(reference_edges, feedback_edges, release, **limits):
    """Lock time (us after RELEASE) by lock(); a run that has not locked raises ValueError."""
    return lock(reference_edges, feedback_edges, release, **limits).time_us


# CLOCK COUNT

def edges_per_cycle(reference_edges, clock_edges, cycles):
    """CLK rising edges in each of the last CYCLES REF periods.

    In lock a CLK edge sits a divider delay ahead of every REF edge, and a picosecond of phase
    movement would carry it from one cycle into the next. The window of every cycle is therefore
    moved, by the same amount and by less than a CLK period, so that its ends fall midway between
    CLK edges. A clock at another ratio still gives another count in some cycle.
    """
    reference = _edges(reference_edges, minimum=cycles + 1)
    clock = _edges(clock_edges, minimum=2)
    bounds = reference[-cycles - 1:]
    if clock[0] > bounds[0] or clock[-1] < bounds[-1]:
        raise ValueError(
            f"CLK edges from {clock[0] * 1e9:.3f} to {clock[-1] * 1e9:.3f} ns do not span the REF "
            f"window {bounds[0] * 1e9:.3f} to {bounds[-1] * 1e9:.3f} ns")
    inside = clock[(clock >= bounds[0]) & (clock <= bounds[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two CLK edges in the REF window")
    period = np.median(np.diff(inside))
    since = bounds - clock[np.searchsorted(clock, bounds, side="right") - 1]
    shift = period / 2 - np.median(since)
    bounds = bounds + shift
    if clock[-1] < bounds[-1] - period:
        raise ValueError("CLK stops before the end of the REF window")
    return np.diff(np.searchsorted(clock, bounds))


# CONTROL STEP

def step_across(time, value, before, after):
    """Change of VALUE from time BEFORE to time AFTER (s), interpolated linearly."""
    time, value = _waveform(time, value)
    if not time[0] <= before < after <= time[-1]:
        raise ValueError(f"times {before} and {after} s must be in order inside the data")
    return float(np.interp(after, time, value) - np.interp(before, time, value))


# REFERENCE SPUR

def spur_dbc(edges, reference=REFERENCE, cycles=8):
    """First reference sideband (dBc) of a clock from its rising edge times (s).

    Over the last CYCLES REF cycles, the time interval error is the edge times less a quadratic in
    edge count, which takes out the mean period and a steady drift of frequency while the loop
    corrects. Its Fourier coefficient at the reference frequency, times 2 pi f0, is the modulation
    index beta, and each sideband is beta/2 of the carrier. The trend and the coefficient are
    fitted together, which keeps the coefficient exact on unevenly spaced edges and a window that
    does not hold a whole number of clock cycles. Phase alone makes equal sidebands:
    sidebands_dbc() separates them from a waveform.

    The fit is weighted by a half sine over the window, a Hann window on the squared error. A loop
    still settling leaves a tail that no quadratic follows, and with even weights its remainder
    leaks into the coefficient through the window's ends: a 300 ps tail of 11 REF cycles read up to
    3 dB over a -70 dBc tone 16 cycles after the start. The taper takes that leak down by orders of
    magnitude and leaves an exact tone exact.
    """
    edges = _edges(edges)
    start, stop = _window(edges, None, cycles, reference)
    window = edges[edges >= start]
    if window.size < 2 * cycles + 2:
        raise ValueError(f"{window.size} edges in {cycles} REF cycles: the clock must run above twice the reference")

    count = np.arange(window.size) / window.size
    angle = 2 * np.pi * reference * window
    basis = np.column_stack([np.ones(window.size), count, count**2, np.cos(angle), np.sin(angle)])
    weight = np.sin(np.pi * (window - start) / (stop - start))
    solution, *_ = np.linalg.lstsq(basis * weight[:, None], (window - window[0]) * weight, rcond=None)
    cosine, sine = solution[3:]
    period = (window[-1] - window[0]) / (window.size - 1)
    beta = 2 * np.pi / period * np.hypot(cosine, sine)
    return 20 * np.log10(beta / 2)


def tone_amplitude(time, value, frequency=REFERENCE, cycles=8, stop=None, harmonics=40):
    """Peak amplitude of the tone at FREQUENCY (Hz) in a sampled waveform (s, V), in its unit.

    The last CYCLES periods of FREQUENCY before STOP (s, default the last sample) are resampled at
    four times the median step of the data, at least 256 points a period. A quadratic trend, so a
    slow settling does not leak into the tone, is fitted together with the tone and its HARMONICS.
    The harmonics (the ring's supply current at 9 times the reference among them) have to be in
    the fit because the trend is not orthogonal to them.
    """
    time, value = _waveform(time, value)
    start, stop = _window(time, stop, cycles, frequency)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in {cycles} periods")
    step = np.median(np.diff(time[inside]))
    points = int(np.clip(4 * (stop - start) / step, 256 * cycles, 200_000))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)

    scaled = (grid - start) / (stop - start)
    angle = 2 * np.pi * frequency * (grid - start)
    columns = [np.cos(angle), np.sin(angle), np.ones(points), scaled, scaled**2]
    for order in range(2, harmonics + 1):
        columns += [np.cos(order * angle), np.sin(order * angle)]
    (cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(np.hypot(cosine, sine))


def sidebands_dbc(time, value, reference=REFERENCE, cycles=40, stop=None):
    """Lower and upper first reference sidebands (dBc) of a sampled clock waveform (s, V).

    The last CYCLES REF cycles before STOP (s, default the last sample) are resampled uniformly at 64
    points a carrier cycle or finer, Hann-windowed, and transformed at exactly fc - fref, fc and
    fc + fref. The carrier fc is the mean rate of rising edges through mid-swing in the window. The
    window holds a whole number of reference periods, and the Hann window keeps the carrier's
    leakage far below any spur of interest.
    """
    time, value = _waveform(time, value)
    start, stop = _window(time, stop, cycles, reference)
    inside = (time >= start) & (time <= stop)
    middle = (value[inside].min() + value[inside].max()) / 2
    edges = edge_times(time[inside], value[inside], middle, minimum=2 * cycles + 2)
    carrier = (edges.size - 1) / (edges[-1] - edges[0])

    points = int(np.ceil((stop - start) * max(64 * carrier, 1 / np.median(np.diff(time[inside])))))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, value)
    weighted = hann(points, sym=False) * (samples - samples.mean())

    def amplitude(frequency):
        return np.abs(np.sum(weighted * np.exp(-2j * np.pi * frequency * grid)))

    level = amplitude(carrier)
    lower = 20 * np.log10(amplitude(carrier - reference) / level)
    upper = 20 * np.log10(amplitude(carrier + reference) / level)
    return lower, upper


def waveform_spur_dbc(time, value, reference=REFERENCE, cycles=40, stop=None):
    """The larger first reference sideband (dBc) of a sampled clock waveform; see sidebands_dbc()."""
    return max(sidebands_dbc(time, value, reference, cycles, stop))


# SUPPLY POWER

def supply_power_mw(time, voltage, current, reference=REFERENCE, cycles=8, stop=None):
    """Mean power (mW) delivered by a supply over the last CYCLES REF cycles before STOP (s).

    VOLTAGE (V) is across the supply source and CURRENT (A) is its ngspice branch current, which
    flows into the positive terminal, so the delivered power is -v*i. The product is integrated by
    trapezoids over the non-uniform samples, cut at the window ends by linear interpolation, and
    divided by the window length.
    """
    time, voltage = _waveform(time, voltage)
    _, current = _waveform(time, current)
    start, stop = _window(time, stop, cycles, reference)

    power = -voltage * current
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return trapezoid(np.interp(grid, time, power), grid) / (stop - start) * 1e3


# STEADY SPUR

SPUR_CYCLES = 32             # REF cycles of the spur figure
SPUR_CHECK_CYCLES = 16       # REF cycles of the shorter window that it must agree with
SPUR_AGREEMENT = 3.0         # dB
SPUR_RUN_CYCLES = (48, 96)   # REF cycles of the first run and of the one longer run


@dataclass(frozen=True)
class SpurWindows:
    long_dbc: float          # over the last SPUR_CYCLES REF cycles, the figure
    short_dbc: float         # over the last SPUR_CHECK_CYCLES
    steady: bool             # the two agree within SPUR_AGREEMENT


def spurs_agree(long_dbc, short_dbc, agreement=SPUR_AGREEMENT):
    """Whether two spur readings (dBc) lie within AGREEMENT (dB) of each other, either one the larger."""
    values = np.array([long_dbc, short_dbc, agreement], dtype=float)
    if not np.all(np.isfinite(values)) or agreement < 0:
        raise ValueError(f"spurs {long_dbc} and {short_dbc} dBc against {agreement} dB cannot be compared")
    return bool(abs(values[0] - values[1]) <= agreement)


def spur_windows(edges, reference=REFERENCE, cycles=SPUR_CYCLES, check_cycles=SPUR_CHECK_CYCLES,
                 agreement=SPUR_AGREEMENT):
    """Spur (dBc) over the last CYCLES and over the last CHECK_CYCLES REF cycles of CLK edge times (s).

    While the loop still corrects a phase error, the pump's correction adds a ripple of its own
    that dies with the error, and the two windows read it differently. They agree within AGREEMENT
    once the tone that is left holds still.
    """
    if not 0 < check_cycles < cycles:
        raise ValueError(f"check window of {check_cycles} REF cycles must be shorter than {cycles}")
    long_dbc = spur_dbc(edges, reference, cycles)
    short_dbc = spur_dbc(edges, reference, check_cycles)
    return SpurWindows(float(long_dbc), float(short_dbc), spurs_agree(long_dbc, short_dbc, agreement))


@dataclass(frozen=True)
class SteadySpur:
    cycles: int              # REF cycles of the run that gave the windows
    windows: SpurWindows
    result: object           # what that run returned beside its edges
    attempts: tuple          # (cycles, SpurWindows) of every run made, in order


def steady_spur(run, lengths=SPUR_RUN_CYCLES, reference=REFERENCE):
    """Spur windows of the first run in LENGTHS (REF cycles, ascending) whose windows agree.

    RUN(cycles) makes a run of that many REF cycles and returns its CLK rising edge times (s), cut
    at the run's last REF edge, and anything else the caller keeps. A longer run follows only when
    the windows disagree. Where even the longest disagrees, the result is returned with
    windows.steady false, and the caller fails.
    """
    lengths = [int(cycles) for cycles in lengths]
    if not lengths or lengths[0] < SPUR_CYCLES or np.any(np.diff(lengths) <= 0):
        raise ValueError(f"run lengths {lengths} must ascend from at least {SPUR_CYCLES} REF cycles")
    attempts = []
    for cycles in lengths:
        edges, result = run(cycles)
        windows = spur_windows(edges, reference)
        attempts.append((cycles, windows))
        if windows.steady:
            break
    return SteadySpur(cycles=cycles, windows=windows, result=result, attempts=tuple(attempts))


def ripple_spur_dbc(kv, ripple, reference=REFERENCE):
    """First reference sideband (dBc) that a RIPPLE (V peak) at REFERENCE (Hz) on the control of an
    oscillator of gain KV (Hz/V) makes: beta = Kv A / fref, each sideband beta/2."""
    kv, ripple = float(kv), float(ripple)
    if not (np.isfinite(kv) and np.isfinite(ripple)) or kv <= 0 or ripple <= 0:
        raise ValueError(f"Kv {kv} Hz/V and ripple {ripple} V must be positive")
    return float(20 * np.log10(kv * ripple / reference / 2))
