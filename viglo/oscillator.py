from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from viglo import sequencer
from viglo.measure import edge_times
from viglo.spice import SimulationError, preamble, read_wrdata, run

SETTLE = 12e-9               # s, regulator, buffer bias and off bank plates after the kick
MIN_PERIODS = 8
SLOWEST = 0.15e9             # Hz, default bounds of a point with no estimate
FASTEST = 3.0e9
STEPS_PER_CYCLE = 50
SPREAD = 1.5                 # bounds of an estimated point, either way
CLOSE_SPREAD = 1.1           # at a VCTRL where bands 0 and 15 were counted; the estimate is within 4% there
NEAR_SPREAD = 1.15           # between such VCTRLs
FAR_SPREAD = 1.3             # from one VCTRL by the guessed gain
RETRY_SPREAD = 1.5           # about the rough count of a point that left its bounds
KV_GUESS = 2.0               # Kv/f0 per volt, for estimates away from a measured VCTRL
MIDDLE_BOUNDS = [(0.6e9, 2.4e9), (0.2e9, 1.0e9)]  # Hz, bands 0 and 15 at Vmid; a point outside is run again
CLK_LOAD = 200e-15           # F, the tile's clock load
DIVIDER_LOAD = 20e-15        # F, divider clock input and its 50 um wire
BUFFER_LEVEL = 0.78          # VBUF over VDD under the buffer's load, the bufreg cell's 0.80 less the regulator's error
WIRE_RESISTANCE = 0.4        # ohm, 80 um of 10 um wide met3 from regulator to ring
SIGNALS = ["clk", "vreg", "vring", "vbuf"]  # as the oscillator decks write them


@dataclass(frozen=True)
class Point:
    band: int
    vctrl: float             # V, the reference source
    vreg: float              # V, mean regulator output over the count
    frequency: float         # Hz, counted on CLK
    ring_current: float      # A, mean current of the vco cell from VREG


SUPPLY_PATHS = ("reg", "enable", "buf", "cell", "bits")

CIRCUIT = """\
* SUPPLY AND ENABLE
{supplies}
renable {enable_vdd} en 10k

* CONTROL VOLTAGE through the filter's impedance
vcontrol source 0 {vctrl}
rcontrol source vctrl 1k
ccontrol vctrl 0 5.4p

* BAND CODE from register outputs
{band_sources}

* REGULATORS AND OSCILLATOR
xreg vctrl vreg en {reg_vdd} 0 reg
rwire vreg vring {wire}
cwire vring 0 8f
{buffer_rail}
xvco vring vbuf bit0 bit1 bit2 bit3 cken en clk divck {cell_vdd} 0 vco

* CLOCK GATE open, CKEN high from a register output
rcken {cell_vdd} cken 1k

* LOADS
cclk clk 0 {clk_load}
cdivck divck 0 {divider_load}

.ic v(xvco.ring1)=0
.options method=trap klu
"""


def buffer_rail(supply="vdd", enable="en", suffix=""):
    """Deck lines of the buffer rail VBUF+SUFFIX: its own regulator, as in the pll."""
    return (f"xbufreg{suffix} vbuf{suffix} {enable} {supply} 0 bufreg\n"
            f"cvbuf{suffix} vbuf{suffix} 0 8f")


def _band_sources(split=False):
    lines = []
    for bit in range(4):
        # A high bit follows its own supply node, so a ripple on it reaches the band and hold gates.
        lines.append(f"ebit{bit} source{bit} 0 vddbits 0 0" if split else f"vbit{bit} source{bit} 0 0")
        lines.append(f"rbit{bit} source{bit} bit{bit} 1k")
    return "\n".join(lines)


def _supply_paths(paths, vdd):
    """Source specification of each supply path, the corner's VDD for a path that PATHS leaves out."""
    unknown = set(paths) - set(SUPPLY_PATHS)
    if unknown:
        raise ValueError(f"unknown supply paths {sorted(unknown)}, expected some of {SUPPLY_PATHS}")
    specifications = {path: str(paths.get(path) or vdd).strip() for path in SUPPLY_PATHS}
    for path, specification in specifications.items():
        if not specification or "\n" in specification:
            raise ValueError(f"supply of path {path} is not one source specification: {specification!r}")
    return specifications


def _bit_levels(band, vdd):
    if not 0 <= band < sequencer.BANDS or int(band) != band:
        raise ValueError(f"band {band} is not a code from 0 to {sequencer.BANDS - 1}")
    return [vdd if int(band) >> bit & 1 else 0.0 for bit in range(4)]


def _bounds(points, bounds):
    if bounds is None:
        return [(SLOWEST, FASTEST)] * len(points)
    bounds = [(float(slowest), float(fastest)) for slowest, fastest in bounds]
    if len(bounds) != len(points):
        raise ValueError(f"{len(bounds)} frequency bounds for {len(points)} points")
    for slowest, fastest in bounds:
        if not 0 < slowest < fastest:
            raise ValueError(f"frequency bounds {slowest} and {fastest} Hz are out of order")
    return bounds


def around(estimates, spread=SPREAD):
    """Frequency bounds (Hz) for points whose frequencies are known within SPREAD either way."""
    return [(estimate / spread, estimate * spread) for estimate in estimates]


def deck(corner, points, name, bounds=None):
    """One ngspice deck that runs every (band, vctrl) point in turn and writes NAME_K.txt for point K.

    A point with bounds (slowest, fastest) in Hz runs MIN_PERIODS + 2 periods of the slowest after
    SETTLE, in steps of a fiftieth of the fastest period.
    """
    if not points:
        raise ValueError("no oscillator point to run")
    runs = []
    for (band, vctrl), (slowest, fastest) in zip(points, _bounds(points, bounds)):
        runs.append((band, vctrl, 1 / (STEPS_PER_CYCLE * fastest), SETTLE + (MIN_PERIODS + 2) / slowest))
    return transient_deck(corner, runs, name)


def transient_deck(corner, runs, name, supply=None, paths=None):
    """A deck of transients, one for each (band, vctrl, step, stop) in RUNS, writing NAME_K.txt.

    SUPPLY replaces the constant VDD source's value, for a ripple (an ngspice source specification).
    PATHS instead gives each supply path its own source, as a mapping from some of SUPPLY_PATHS to
    specifications: "reg" feeds the ring's regulator, "enable" the regulators' EN through its
    10 kohm, "buf" the buffer rail's regulator and its reference, "cell" the vco cell's VDD pin (the
    final taper) and the clock gate's enable, and "bits" every high band bit. A path left out stays
    at the corner's VDD.
    """
    if not runs:
        raise ValueError("no oscillator point to run")
    if supply is not None and paths is not None:
        raise ValueError("give one supply or separate supply paths, not both")
    body = []
    for index, (band, vctrl, step, stop) in enumerate(runs):
        if not 0 < step < stop:
            raise ValueError(f"step {step} s and stop {stop} s are out of order")
        # reset restores the netlist values, so it has to come before the alters.
        body.append("reset")
        levels = _bit_levels(band, corner.vdd)
        if paths is None:
            body += [f"alter vbit{bit} dc={level}" for bit, level in enumerate(levels)]
        else:
            body += [f"alter ebit{bit} gain={1 if level else 0}" for bit, level in enumerate(levels)]
        body.append(f"alter vcontrol dc={float(vctrl):.5f}")
        body.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        body.append(f"wrdata {name}_{index}.txt " + " ".join(f"v({signal})" for signal in SIGNALS))
        body.append("destroy all")
    if paths is None:
        supplies, reg_vdd, enable_vdd, buf_vdd, cell_vdd = f"vsupply vdd 0 {supply or corner.vdd}", "vdd", "vdd", "vdd", "vdd"
    else:
        sources = _supply_paths(paths, corner.vdd)
        supplies = "\n".join(f"vsupply{path} vdd{path} 0 {sources[path]}" for path in SUPPLY_PATHS)
        # In the chip EN comes from the logic, so the split gives it a source of its own.
        reg_vdd, enable_vdd, buf_vdd, cell_vdd = "vddreg", "vddenable", "vddbuf", "vddcell"
    circuit = CIRCUIT.format(
        supplies=supplies, reg_vdd=reg_vdd, enable_vdd=enable_vdd, buffer_rail=buffer_rail(buf_vdd), cell_vdd=cell_vdd,
        vctrl=float(runs[0][1]),
        band_sources=_band_sources(paths is not None), wire=WIRE_RESISTANCE, clk_load=CLK_LOAD,
        divider_load=DIVIDER_LOAD)
    return (
        "* oscillator points on the regulator and ring\n"
        + preamble(corner)
        + circuit
        + ".control\nset num_threads=1\n"
        + "\n".join(body)
        + "\nquit\n.endc\n.end\n"
    )


def count_clock(time, clk, vdd, start=SETTLE, min_periods=MIN_PERIODS):
    """First and last rising CLK edges after START (s) and the frequency between them (Hz).

    Raises SimulationError when CLK does not cross VDD/2 or gives fewer than MIN_PERIODS periods.
    """
    try:
        rising = edge_times(time, clk, 0.5 * vdd, minimum=0)
    except ValueError as garbled:
        raise SimulationError(f"CLK waveform: {garbled}") from None
    rising = rising[rising >= start]
    if rising.size < min_periods + 1:
        raise SimulationError(
            f"{rising.size} rising CLK edges after {start * 1e9:.1f} ns, {min_periods + 1} needed")
    low, high = np.min(clk[time >= start]), np.max(clk[time >= start])
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise SimulationError(f"CLK swings {low:.3f} to {high:.3f} V, not rail to rail at {vdd} V")
    return float(rising[0]), float(rising[-1]), float((rising.size - 1) / (rising[-1] - rising[0]))


def window_mean(time, value, first, last):
    """Mean of VALUE from FIRST to LAST (s), by trapezoids cut at both ends."""
    if not time[0] <= first < last <= time[-1]:
        raise SimulationError(f"window {first} to {last} s lies outside the data")
    inside = (time > first) & (time < last)
    grid = np.concatenate(([first], time[inside], [last]))
    return float(trapezoid(np.interp(grid, time, value), grid) / (last - first))


def evaluate(data, band, vctrl, vdd, fastest=FASTEST):
    """A Point from one run's waveforms (time, clk, vreg, vring)."""
    first, last, frequency = count_clock(data["time"], data["clk"], vdd)
    if frequency > fastest:
        raise SimulationError(f"CLK at {frequency / 1e9:.3f} GHz, above the {fastest / 1e9:g} GHz the step resolves")
    current = window_mean(data["time"], (data["vreg"] - data["vring"]) / WIRE_RESISTANCE, first, last)
    if not current > 0:
        raise SimulationError(f"ring current {current} A is not positive")
    return Point(
        band=int(band), vctrl=float(vctrl), vreg=window_mean(data["time"], data["vreg"], first, last),
        frequency=frequency, ring_current=current)


def rough_frequency(data, vdd, start=SETTLE / 2):
    """CLK frequency (Hz) from every rising edge after START (s), or None below two edges.

    Good enough to bound a point that left its bounds, whose step or count is too short to trust.
    """
    try:
        rising = edge_times(data["time"], data["clk"], 0.5 * vdd, minimum=0)
    except ValueError:
        return None
    rising = rising[rising >= start]
    if rising.size < 3:
        return None
    return float((rising.size - 1) / (rising[-1] - rising[0]))


def _evaluate_run(corner, points, name, bounds):
    """A Point, or the SimulationError that its waveforms gave, for each point of one batched run, and
    the rough count of each point that failed."""
    run(deck(corner, points, name, bounds), name, corner.workdir)
    results, rough = [], []
    for index, ((band, vctrl), (_, fastest)) in enumerate(zip(points, bounds)):
        data = read_wrdata(Path(corner.workdir) / f"{name}_{index}.txt", SIGNALS)
        try:
            results.append(evaluate(data, band, vctrl, corner.vdd, fastest))
            rough.append(None)
        except SimulationError as failure:
            results.append(SimulationError(f"{name} point {index} (band {band}, {vctrl:.3f} V): {failure}"))
            rough.append(rough_frequency(data, corner.vdd))
    return results, rough


def measure(corner, points, name="oscillator", bounds=None):
    """A Point for each (band, vctrl) point, from one batched run of reg and vco on transistors.

    BOUNDS gives each point's (slowest, fastest) frequency in Hz, SLOWEST to FASTEST by default. A
    point slower than its bounds gives a short count and a faster one too few steps a cycle. Such a
    point is run once more in a second deck, NAME_retry, within RETRY_SPREAD of its rough count (or
    far wider bounds where it gave too few edges for one), and fails if it fails there too.
    """
    points = [(band, float(vctrl)) for band, vctrl in points]
    bounds = _bounds(points, bounds)
    results, rough = _evaluate_run(corner, points, name, bounds)

    def rerun(failed, wider, retry):
        return _evaluate_run(corner, [points[index] for index in failed], retry, wider)[0]

    return retry_failed(results, rough, bounds, rerun, name)


def retry_failed(results, rough, bounds, rerun, name):
    """RESULTS with each SimulationError in it replaced by the point's result from a second run.

    ROUGH gives each failed point's rough frequency (Hz) or None, and BOUNDS each point's (slowest,
    fastest). RERUN(indices, bounds, NAME_retry) runs the failed points again within RETRY_SPREAD of
    their rough frequencies (or far wider bounds where there is none) and gives their results. A
    point that fails there too raises both failures.
    """
    failed = [index for index, result in enumerate(results) if isinstance(result, SimulationError)]
    if not failed:
        return results
    wider = []
    for index in failed:
        slowest, fastest = bounds[index]
        wider.append(around([rough[index]], RETRY_SPREAD)[0] if rough[index]
                     else (slowest / 4, fastest * RETRY_SPREAD))
    results = list(results)
    for index, result in zip(failed, rerun(failed, wider, f"{name}_retry")):
        if isinstance(result, SimulationError):
            raise SimulationError(f"{results[index]}; run again: {result}")
        results[index] = result
    return results


def frequencies(corner, points, name="oscillator", bounds=None):
    """CLK frequency (Hz) at each (band, vctrl) point."""
    return [point.frequency for point in measure(corner, points, name, bounds)]


def interpolate(band, fastest, slowest):
    """Frequency (Hz) of BAND from bands 0 and 15 at the same VCTRL; the period is close to linear in the code."""
    last = sequencer.BANDS - 1
    return 1 / (1 / fastest + (1 / slowest - 1 / fastest) * band / last)


class Estimator:
    """Bands 0 and 15 measured at a few VCTRL values, and estimates of any (band, vctrl) from them."""

    def __init__(self, corner, vctrls, name, bounds=None, guide=None, spread=None, join=True):
        """BOUNDS, if given, holds (slowest, fastest) in Hz for band 0 and band 15 at each VCTRL in turn.

        GUIDE, an Estimator already measured, gives those bounds from its own estimates instead,
        within SPREAD or as close as its spread() allows. Its VCTRLs join this one's where JOIN holds,
        so a guide at another temperature is given with JOIN false.
        """
        vctrls = sorted({float(vctrl) for vctrl in vctrls})
        last = sequencer.BANDS - 1
        points = [(band, vctrl) for vctrl in vctrls for band in (0, last)]
        if guide is not None:
            bounds = guide.bounds(points, spread)
        measured = dict(zip(vctrls, zip(*[iter(frequencies(corner, points, name, bounds))] * 2)))
        if guide is not None and join:
            for vctrl, fastest, slowest in zip(guide.vctrls, guide.fastest, guide.slowest):
                measured.setdefault(float(vctrl), (float(fastest), float(slowest)))
        self.vctrls = np.array(sorted(measured))
        self.fastest = np.array([measured[vctrl][0] for vctrl in self.vctrls])
        self.slowest = np.array([measured[vctrl][1] for vctrl in self.vctrls])

    def __call__(self, band, vctrl):
        if len(self.vctrls) == 1:
            scale = 1 + KV_GUESS * (vctrl - self.vctrls[0])
            return interpolate(band, self.fastest[0], self.slowest[0]) * max(scale, 0.2)
        fastest = np.exp(np.interp(vctrl, self.vctrls, np.log(self.fastest)))
        slowest = np.exp(np.interp(vctrl, self.vctrls, np.log(self.slowest)))
        return interpolate(band, fastest, slowest)

    def spread(self, vctrl):
        """How far either way a point at VCTRL may lie from its estimate."""
        if np.min(np.abs(self.vctrls - vctrl)) < 1e-3:
            return CLOSE_SPREAD
        if len(self.vctrls) > 1 and self.vctrls[0] < vctrl < self.vctrls[-1]:
            return NEAR_SPREAD
        return FAR_SPREAD

    def bounds(self, points, spread=None):
        """Bounds of each point about its estimate, SPREAD either way or as close as spread() allows."""
        return [around([self(band, vctrl)], spread or self.spread(vctrl))[0] for band, vctrl in points]


def window_estimator(corner, name):
    """Bands 0 and 15 at Vmid, then at both ends of the control window within bounds from the first."""
    low, high = sequencer.window(corner.vdd)
    middle = Estimator(corner, [sequencer.preset_taps(corner.vdd)[0]], f"{name}_middle", MIDDLE_BOUNDS)
    return Estimator(corner, [low, high], f"{name}_ends", guide=middle)


class Ring:
    """Points of reg and vco at one corner, each (band, vctrl) run once.

    Bands 0 and 15 at Vmid, run first, bound the length of every later run, so a calibration of
    all sixteen bands costs a few short runs. Points are keyed to 10 uV of VCTRL.
    """

    def __init__(self, corner, name="oscillator", estimate=None):
        """ESTIMATE, an Estimator of this corner, stands in for the first runs of bands 0 and 15."""
        self.corner, self.name = corner, name
        self.points = {}
        self.runs = 0
        self._estimate = estimate

    def estimate(self):
        if self._estimate is None:
            middle = sequencer.preset_taps(self.corner.vdd)[0]
            self._estimate = Estimator(self.corner, [middle], f"{self.name}_ends", MIDDLE_BOUNDS)
        return self._estimate

    def measure(self, points):
        wanted = [(int(band), round(float(vctrl), 5)) for band, vctrl in points]
        missing = list(dict.fromkeys(point for point in wanted if point not in self.points))
        if missing:
            self.runs += 1
            bounds = self.estimate().bounds(missing)
            for key, result in zip(missing, measure(self.corner, missing, f"{self.name}_{self.runs}", bounds)):
                self.points[key] = result
        return [self.points[point] for point in wanted]

    def frequencies(self, points):
        return [point.frequency for point in self.measure(points)]


def calibrate(corner, target, ratio, drift=sequencer.DRIFT, ring=None):
    """Band, Kv, pump code and lock point by the sequencer's rule, on this corner's short runs.

    Calibrations that share RING share its runs.
    """
    ring = ring or Ring(corner, "calibration")
    return sequencer.calibrate(ring.frequencies, target, ratio, corner.vdd, drift)
