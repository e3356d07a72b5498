from dataclasses import dataclass

import numpy as np

from viglo.measure import edge_times

WHOLE_PULSE = 0.4            # of the mean period, the shortest pulse that counts as whole
HIGH_LEVEL = 0.9             # of VDD, reached by a whole high pulse
LOW_LEVEL = 0.1              # of VDD, reached by a whole low pulse and held while gated
SLOT_SPREAD = 0.25           # of a period, how far a clock's edges may sit from their steady phase


@dataclass(frozen=True)
class Pulse:
    start: float             # s, crossing of VDD/2 that opens it
    stop: float              # s, crossing that closes it
    high: bool
    extreme: float           # V, peak of a high pulse or trough of a low one


@dataclass(frozen=True)
class Gating:
    period: float            # s, mean ring period over the analysed run
    window_period: float     # s, mean ring period from the first CKEN fall to the end
    running_frequency: float # Hz, CLK's rising edges before the first CKEN fall
    min_pulse_fraction: float
    stop_cycles: int
    start_cycles: int
    partial_pulses: int
    lost_divck_edges: int
    held_low: int
    dropped_pulses: int
    stops: tuple             # CLK rising edges in each CKEN-low window
    starts: tuple            # CLK cycles withheld after each CKEN rise
    held: tuple              # whether CLK stayed low after its stop cycles, each CKEN-low window
    fall_phases: tuple       # each CKEN fall, in CLK periods after a CLK rising edge
    rise_phases: tuple       # each CKEN rise, the same
    falls: tuple             # s, CKEN crossings of VDD/2
    rises: tuple
    first_pulses: tuple      # high CLK pulse after each CKEN rise, of the mean period
    last_pulses: tuple       # last high CLK pulse after each CKEN fall, of the mean period
    bad_pulses: tuple        # Pulse of every partial or short pulse
    missing_divck: tuple     # s, where each missing DIVCK edge was due
    extra_divck: tuple       # s, each DIVCK edge beyond one a ring cycle


# RING TIMEBASE

def cycle_position(ring_edges, times):
    """Ring cycles at each of TIMES (s) counted from the first of RING_EDGES, interpolated between edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if ring_edges.ndim != 1 or ring_edges.size < 2 or np.any(np.diff(ring_edges) <= 0):
        raise ValueError("ring edges must be at least two increasing times")
    if times.size and (np.min(times) < ring_edges[0] or np.max(times) > ring_edges[-1]):
        raise ValueError("a time lies outside the span of the ring edges")
    return np.interp(times, ring_edges, np.arange(ring_edges.size, dtype=float))


def steady_phase(positions, spread=SLOT_SPREAD):
    """Circular mean (cycles, 0 to 1) of the fractional parts of POSITIONS.

    A clock driven by the ring sits at one phase of it. Fewer than three quarters of the edges within
    SPREAD of that phase means there is none, and ValueError is raised.
    """
    positions = np.asarray(positions, dtype=float)
    if positions.size == 0 or not np.all(np.isfinite(positions)):
        raise ValueError("no finite edge position to take a phase from")
    phase = float(np.angle(np.mean(np.exp(2j * np.pi * positions))) / (2 * np.pi) % 1.0)
    distance = np.abs((positions - phase + 0.5) % 1.0 - 0.5)
    if np.count_nonzero(distance <= spread) < 0.75 * positions.size:
        raise ValueError(f"edges hold no steady phase to the ring: {positions.size} edges spread over the cycle")
    return phase


def largest_gap(phases):
    """Largest gap between PHASES (cycles) around one cycle, the wrap included."""
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("phases must be a non-empty list of finite numbers")
    ordered = np.sort(phases % 1.0)
    return float(np.max(np.diff(np.append(ordered, ordered[0] + 1.0))))


# CLOCK PULSES

def clock_pulses(time, value, vdd):
    """Every pulse of a clock between two crossings of VDD/2, with its peak or trough."""
    rising = edge_times(time, value, 0.5 * vdd, "rising", minimum=0)
    falling = edge_times(time, value, 0.5 * vdd, "falling", minimum=0)
    crossings = sorted([(edge, True) for edge in rising] + [(edge, False) for edge in falling])
    pulses = []
    for (start, high), (stop, _) in zip(crossings, crossings[1:]):
        inside = (time >= start) & (time <= stop)
        samples = value[inside] if np.any(inside) else np.array([0.5 * vdd])
        pulses.append(Pulse(start=float(start), stop=float(stop), high=high,
                            extreme=float(np.max(samples) if high else np.min(samples))))
    return pulses


def whole(pulse, period, vdd):
    """Whether a pulse reaches its rail (90% or 10% of VDD) and lasts WHOLE_PULSE of the period."""
    reaches = pulse.extreme >= HIGH_LEVEL * vdd if pulse.high else pulse.extreme <= LOW_LEVEL * vdd
    return bool(reaches and pulse.stop - pulse.start >= WHOLE_PULSE * period)


# ENABLE WINDOWS

def enable_edges(time, cken, vdd, windows):
    """CKEN's falls and rises through VDD/2: high at the start, then WINDOWS low windows, each closed."""
    falls = edge_times(time, cken, 0.5 * vdd, "falling", minimum=0)
    rises = edge_times(time, cken, 0.5 * vdd, "rising", minimum=0)
    if cken[0] < 0.5 * vdd:
        raise ValueError("CKEN starts low; the run must open with CLK running")
    if falls.size != windows or rises.size != windows:
        raise ValueError(f"CKEN falls {falls.size} and rises {rises.size} times, {windows} each expected")
    order = np.empty(2 * windows)
    order[0::2], order[1::2] = falls, rises
    if np.any(np.diff(order) <= 0):
        raise ValueError("CKEN's falls and rises do not alternate")
    return falls, rises


# GATE FIGURES

def _divck_slots(ring_edges, divck_edges, divck_phase):
    """Ring cycles in which DIVCK has no rising edge, and DIVCK edges beyond one in a cycle (times, s).

    Only ring cycles whose DIVCK slot lies wholly inside the span of the ring edges are judged.
    """
    last = ring_edges.size - 1
    positions = cycle_position(ring_edges, divck_edges)
    slots = np.rint(positions - divck_phase).astype(int)
    first_slot = int(np.ceil(0.5 - divck_phase))
    last_slot = int(np.floor(last - 0.5 - divck_phase))
    judged = (slots >= first_slot) & (slots <= last_slot)
    slots, edges = slots[judged], divck_edges[judged]
    expected = np.arange(first_slot, last_slot + 1)
    present, counts = np.unique(slots, return_counts=True)
    missing = np.setdiff1d(expected, present)
    missing_times = np.interp(missing + divck_phase, np.arange(ring_edges.size), ring_edges)
    extra = []
    for slot in present[counts > 1]:
        extra += list(edges[slots == slot][1:])
    return tuple(float(t) for t in missing_times), tuple(float(t) for t in extra)


def gate_figures(time, clk, divck, ring, cken, vdd, divck_threshold, start, windows):
    """Figures of the clock gate from one run in which CKEN is high at START and then WINDOWS times
    low and high again, each window several CLK periods long.

    The ring node (its rising edges through mid-swing) is the timebase: a time's position is its
    count of ring cycles, and CLK and DIVCK each sit at a steady phase of it, which gives each of
    their edges a slot, one a ring cycle. Everything before START (s) is left out.
    """
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in (clk, divck, ring, cken)]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise ValueError("time and every signal must be 1-D of one length")
    if not np.all(np.isfinite(time)) or not all(np.all(np.isfinite(signal)) for signal in signals):
        raise ValueError("waveform holds NaN or infinity")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} s lies outside the data")
    keep = time >= start
    time = time[keep]
    clk, divck, ring, cken = (signal[keep] for signal in signals)

    # RING
    ring_edges = edge_times(time, ring, 0.5 * (np.min(ring) + np.max(ring)), minimum=3)
    period = float((ring_edges[-1] - ring_edges[0]) / (ring_edges.size - 1))
    span = (ring_edges[0], ring_edges[-1])

    def within(edges):
        return edges[(edges >= span[0]) & (edges <= span[1])]

    # CKEN AND CLK
    falls, rises = enable_edges(time, cken, vdd, windows)
    if falls[0] < span[0] or rises[-1] > span[1]:
        raise ValueError("CKEN's edges lie outside the ring's cycles")
    toggled = ring_edges[ring_edges >= falls[0]]
    window_period = float((toggled[-1] - toggled[0]) / (toggled.size - 1))
    clk_rising = edge_times(time, clk, 0.5 * vdd, "rising", minimum=0)
    clk_falling = edge_times(time, clk, 0.5 * vdd, "falling", minimum=0)
    before = clk_rising[clk_rising < falls[0]]
    if before.size < 3:
        raise ValueError(f"{before.size} CLK rising edges before the first CKEN fall, at least 3 needed")
    running_frequency = float((before.size - 1) / (before[-1] - before[0]))
    timed = within(clk_rising)
    clk_phase = steady_phase(cycle_position(ring_edges, timed))
    clk_slots = np.rint(cycle_position(ring_edges, timed) - clk_phase).astype(int)

    def first_slot_after(moment):
        return int(np.floor(cycle_position(ring_edges, [moment])[0] - clk_phase)) + 1

    fall_phases = (cycle_position(ring_edges, falls) - clk_phase) % 1.0
    rise_phases = (cycle_position(ring_edges, rises) - clk_phase) % 1.0

    # PULSES
    pulses = clock_pulses(time, clk, vdd)
    if not pulses:
        raise ValueError("CLK makes no whole pulse")
    min_pulse_fraction = min(pulse.stop - pulse.start for pulse in pulses) / period
    bad_pulses = tuple(pulse for pulse in pulses if not whole(pulse, period, vdd))
    high = [pulse for pulse in pulses if pulse.high]
    first_pulses, last_pulses = [], []
    for fall, rise in zip(falls, rises):
        last = [pulse for pulse in high if fall < pulse.start < rise]
        if last:
            last_pulses.append((last[-1].stop - last[-1].start) / period)
        first = [pulse for pulse in high if pulse.start > rise]
        if first:
            first_pulses.append((first[0].stop - first[0].start) / period)

    # STOPS: CLK rising edges after each fall, then CLK held low to the next rise
    stops, held = [], []
    for fall, rise in zip(falls, rises):
        inside = (timed > fall) & (timed < rise)
        stops.append(int(np.count_nonzero((clk_rising > fall) & (clk_rising < rise))))
        train, expected = [], first_slot_after(fall)
        for edge, slot in zip(timed[inside], clk_slots[inside]):
            if slot != expected:
                break
            train.append(edge)
            expected += 1
        opened = train[-1] if train else fall
        closing = clk_falling[(clk_falling > opened) & (clk_falling < rise)]
        if train or np.interp(fall, time, clk) >= 0.5 * vdd:
            if closing.size == 0:
                held.append(False)
                continue
            opened = closing[0]
        after = (time >= opened) & (time <= rise)
        low = np.flatnonzero(clk[after] < LOW_LEVEL * vdd)
        if low.size == 0:
            held.append(False)
            continue
        quiet_from = time[after][low[0]]
        held.append(bool(np.all(clk[after][low[0]:] < LOW_LEVEL * vdd) and rise - quiet_from >= period))

    # STARTS: CLK cycles withheld after each rise
    starts = []
    closes = list(falls[1:]) + [time[-1]]
    for rise, close in zip(rises, closes):
        following = (timed > rise) & (timed < close)
        if not np.any(following):
            raise ValueError(
                f"CLK does not start after the CKEN rise at {rise * 1e9:.3f} ns before "
                f"{close * 1e9:.3f} ns: stuck at {np.interp(close, time, clk):.3f} V")
        starts.append(int(clk_slots[following][0] - first_slot_after(rise)))

    # DROPPED PULSES: CLK cycles missing while CKEN stays high
    dropped = 0
    edges = np.sort(np.concatenate((falls, rises)))
    for (edge, slot), (later, later_slot) in zip(zip(timed, clk_slots), zip(timed[1:], clk_slots[1:])):
        enabled = not np.any((falls < edge) & (rises > edge))
        if later_slot - slot > 1 and enabled and not np.any((edges > edge) & (edges < later)):
            dropped += int(later_slot - slot - 1)

    # DIVCK against the ring
    divck_edges = within(edge_times(time, divck, divck_threshold, minimum=0))
    if divck_edges.size == 0:
        missing, extra = tuple(float(t) for t in ring_edges[1:-1]), ()
    else:
        missing, extra = _divck_slots(ring_edges, divck_edges, steady_phase(cycle_position(ring_edges, divck_edges)))

    return Gating(
        period=period, window_period=window_period, running_frequency=running_frequency, min_pulse_fraction=float(min_pulse_fraction),
        stop_cycles=max(stops), start_cycles=max(starts), partial_pulses=len(bad_pulses),
        lost_divck_edges=len(missing) + len(extra), held_low=int(all(held)), dropped_pulses=dropped,
        stops=tuple(stops), starts=tuple(starts), held=tuple(held),
        fall_phases=tuple(float(p) for p in fall_phases), rise_phases=tuple(float(p) for p in rise_phases),
        falls=tuple(float(t) for t in falls), rises=tuple(float(t) for t in rises),
        first_pulses=tuple(first_pulses), last_pulses=tuple(last_pulses),
        bad_pulses=bad_pulses, missing_divck=missing, extra_divck=extra)


# CASES FOLDED INTO THE ROWS

WORST = {                    # figure and the direction in which it gets worse
    "min_pulse_fraction": min,
    "stop_cycles": max,
    "start_cycles": max,
    "partial_pulses": max,
    "lost_divck_edges": max,
    "held_low": min,
    "dropped_pulses": max,
}


def worst_figures(cases):
    """Each of WORST's figures at its worst over CASES, a mapping of case name to Gating."""
    if not cases:
        raise ValueError("no gate case to fold")
    return {name: sense(getattr(gating, name) for gating in cases.values()) for name, sense in WORST.items()}


# START-UP

def excursions(time, value, level):
    """Every pulse of VALUE above LEVEL (V), from its upward crossing to the next downward one.

    A run that starts or ends above the level opens or closes a pulse at its first or last sample.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 2:
        raise ValueError("time and value must be 1-D of one length, two samples at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    above = value > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    before, after = value[changes], value[changes + 1]
    crossings = time[changes] + (level - before) / (after - before) * (time[changes + 1] - time[changes])
    starts = list(crossings[~above[changes]])
    stops = list(crossings[above[changes]])
    if above[0]:
        starts.insert(0, float(time[0]))
    if above[-1]:
        stops.append(float(time[-1]))
    pulses = []
    for start, stop in zip(starts, stops):
        inside = (time >= start) & (time <= stop)
        peak = float(np.max(value[inside])) if np.any(inside) else float(level)
        pulses.append(Pulse(start=float(start), stop=float(stop), high=True, extreme=peak))
    return tuple(pulses)


# WHOLE-PULSE RANGE

@dataclass(frozen=True)
class RangePoint:
    vctrl: float             # V
    frequency: float         # Hz, CLK's rising edges, or the ring's where CLK gives too few
    shortest: float          # shortest half-period over the counted cycles, of the mean period
    whole: bool              # every pulse over the counted cycles whole, and CLK counted as fast as the ring


def range_point(vctrl, time, clk, ring, vdd, start, min_periods):
    """A RangePoint from one run with CKEN high: the cycles between the first and last CLK rising
    edges after START (s) are counted, MIN_PERIODS of them at least.

    The ring node gives the frequency of a point whose CLK has lost its swing, and such a point is
    not whole. Too few ring cycles raise ValueError.
    """
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if not np.any(keep) or time[-1] <= start:
        raise ValueError(f"start {start} s lies outside the data")
    time, clk, ring = time[keep], np.asarray(clk, dtype=float)[keep], np.asarray(ring, dtype=float)[keep]
    ring_edges = edge_times(time, ring, 0.5 * (np.min(ring) + np.max(ring)), minimum=0)
    if ring_edges.size < min_periods + 1:
        raise ValueError(f"{ring_edges.size} ring cycles after {start * 1e9:.1f} ns, {min_periods + 1} needed")
    ring_frequency = float((ring_edges.size - 1) / (ring_edges[-1] - ring_edges[0]))
    rising = edge_times(time, clk, 0.5 * vdd, "rising", minimum=0)
    if rising.size < min_periods + 1:
        return RangePoint(vctrl=float(vctrl), frequency=ring_frequency, shortest=0.0, whole=False)
    period = float((rising[-1] - rising[0]) / (rising.size - 1))
    counted = [pulse for pulse in clock_pulses(time, clk, vdd)
               if pulse.start >= rising[0] and pulse.stop <= rising[-1]]
    shortest = min(pulse.stop - pulse.start for pulse in counted) / period
    keeps_pace = abs(period * ring_frequency - 1) < 0.5 / (rising.size - 1)
    return RangePoint(vctrl=float(vctrl), frequency=1 / period, shortest=float(shortest),
                      whole=bool(keeps_pace and all(whole(pulse, period, vdd) for pulse in counted)))


def whole_pulse_search(evaluate, vctrls, resolution, halvings=6):
    """The highest whole RangePoint and every point run, in order of VCTRL.

    EVALUATE maps a list of VCTRLs (V) to their RangePoints. The coarse VCTRLS are run together,
    then the gap between the last whole point and the first broken one above it is halved until
    their frequencies lie within RESOLUTION (Hz), HALVINGS times at most. A lowest point that is
    not whole raises ValueError; when every point is whole, the highest is returned.
    """
    vctrls = sorted(float(vctrl) for vctrl in vctrls)
    if not vctrls or resolution <= 0:
        raise ValueError("the search needs coarse VCTRLs and a positive resolution")
    points = list(evaluate(vctrls))
    if len(points) != len(vctrls):
        raise ValueError(f"{len(points)} points for {len(vctrls)} VCTRLs")
    if not points[0].whole:
        raise ValueError(f"CLK pulses are not whole at {points[0].vctrl:.3f} V, "
                         f"{points[0].frequency / 1e9:.3f} GHz, the lowest VCTRL of the search")
    broken = next((index for index, point in enumerate(points) if not point.whole), None)
    if broken is None:
        return points[-1], tuple(points)
    low, high = points[broken - 1], points[broken]
    for _ in range(halvings):
        if abs(high.frequency - low.frequency) <= resolution:
            break
        middle = list(evaluate([0.5 * (low.vctrl + high.vctrl)]))
        if len(middle) != 1:
            raise ValueError(f"{len(middle)} points for one VCTRL")
        points.append(middle[0])
        low, high = (middle[0], high) if middle[0].whole else (low, middle[0])
    return low, tuple(sorted(points, key=lambda point: point.vctrl))


# TAPER CURRENT

def plateau_current(time, gated, rail, drain, current, start, vdd, tolerance=0.01, drain_level=0.02, minimum=3):
    """Mean and largest magnitude (A) of CURRENT after START (s) while GATED sits within TOLERANCE (V)
    of its RAIL and the drain has come down under DRAIN_LEVEL of VDD.

    The taper's switching current and the gate's overshoot after each pulse are so left out, and
    what remains is the current that a gate held high would draw. Fewer than MINIMUM such plateaus
    raise ValueError.
    """
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in (gated, rail, drain, current)]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise ValueError("time, gate, rail, drain and current must be 1-D of one length")
    if not all(np.all(np.isfinite(signal)) for signal in signals):
        raise ValueError("waveform holds NaN or infinity")
    gated, rail, drain, current = signals
    plateau = (time >= start) & (np.abs(gated - rail) <= tolerance) & (drain <= drain_level * vdd)
    plateaus = int(np.count_nonzero(plateau[1:] & ~plateau[:-1])) + int(plateau[0])
    if plateaus < minimum:
        raise ValueError(f"{plateaus} plateaus of the taper's gate at its rail after {start * 1e9:.1f} ns, "
                         f"{minimum} needed")
    weight = np.gradient(time)[plateau]
    magnitude = np.abs(current[plateau])
    return float(np.sum(magnitude * weight) / np.sum(weight)), float(np.max(magnitude))
