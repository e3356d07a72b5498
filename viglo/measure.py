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


def lock_time_us(reference_edges, feedback_edges, release, cycles=50, tolerance=15e-12, limit=100e-12, final_count=20):
    """Lock time (us after RELEASE) from REF and FB rising edge times (s); RELEASE in s.

    The offset of each REF cycle is the nearest FB edge less the REF edge (edge_offsets). Its final
    value is the mean of the last FINAL_COUNT offsets of the run, and those must lie within TOLERANCE
    of their mean, or the run has not settled. A cycle is in band when its offset lies within
    TOLERANCE of the final value and within LIMIT of zero. The lock time is the REF edge that opens
    the first CYCLES consecutive cycles in band, less RELEASE. Only REF edges at or after RELEASE
    count. A run that never locks raises ValueError, and the caller decides what to report.
    """
    times, offsets = edge_offsets(reference_edges, feedback_edges)
    after = times >= release
    times, offsets = times[after], offsets[after]
    if offsets.size < max(cycles, final_count):
        raise ValueError(f"{offsets.size} REF cycles after release, at least {max(cycles, final_count)} needed")

    tail = offsets[-final_count:]
    final = tail.mean()
    if np.max(np.abs(tail - final)) > tolerance:
        raise ValueError(
            f"no lock: the last {final_count} offsets spread {np.ptp(tail) * 1e12:.1f} ps "
            f"about {final * 1e12:.1f} ps")
    inside = (np.abs(offsets - final) <= tolerance) & (np.abs(offsets) <= limit)

    # count of in-band cycles in each window of CYCLES
    count = np.convolve(inside.astype(int), np.ones(cycles, dtype=int), mode="valid")
    full = np.flatnonzero(count == cycles)
    if full.size == 0:
        raise ValueError(
            f"no lock: never {cycles} REF cycles in band, final offset {final * 1e12:.1f} ps")
    return (times[full[0]] - release) * 1e6


# REFERENCE SPUR

def spur_dbc(edges, reference=REFERENCE, cycles=40):
    """First reference sideband (dBc) of a clock from its rising edge times (s).

    Over the last CYCLES REF cycles, the time interval error is the edge times less their
    least-squares line against edge count, and its Fourier coefficient at the reference frequency,
    times 2 pi f0, is the modulation index beta. Each sideband is beta/2 of the carrier. The line and
    the coefficient are fitted together, which keeps the coefficient exact on unevenly spaced edges
    and a window that does not hold a whole number of clock cycles. Phase alone makes equal
    sidebands: sidebands_dbc() separates them from a waveform.
    """
    edges = _edges(edges)
    start, _ = _window(edges, None, cycles, reference)
    window = edges[edges >= start]
    if window.size < 2 * cycles + 2:
        raise ValueError(f"{window.size} edges in {cycles} REF cycles: the clock must run above twice the reference")

    angle = 2 * np.pi * reference * window
    basis = np.column_stack([np.ones(window.size), np.arange(window.size), np.cos(angle), np.sin(angle)])
    (_, period, cosine, sine), *_ = np.linalg.lstsq(basis, window - window[0], rcond=None)
    beta = 2 * np.pi / period * np.hypot(cosine, sine)
    return 20 * np.log10(beta / 2)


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

def supply_power_mw(time, voltage, current, reference=REFERENCE, cycles=20, stop=None):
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
