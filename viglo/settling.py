"""The loop's settling run: pll_core on transistors around an event-driven oscillator and divider."""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viglo import cosim, measure, oscillator, sequencer
from viglo.spice import ROOT, SimulationError, measures, preamble, read_wrdata, run

F_REF = sequencer.F_REF
T_REF = 1 / F_REF
STD_CELLS = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
TOP = ROOT / "circuits/pll.spice"

REF_EDGE = 100e-12           # s, reference edges from the clock tree
REF_RESISTANCE = 200         # ohm, clock tree driver
REF_WIRE = 20e-15            # F
CLOCK_TO_OUTPUT = 100e-12    # s, the sequencer's flip-flops before their kit buffers
REGISTER_RESISTANCE = 1e3    # ohm, static register outputs
FB_RESISTANCE = 200          # ohm, divider output stage
FB_WIRE = 5e-15              # F, 50 um divider to detector
OSCILLATOR_EDGE = 10e-12     # s, event delay of the oscillator model
MAX_STEP = 1e-9              # s, the oscillator's edges are events and set the step near them
OPTIONS = "method=trap klu"   # KLU takes about 15% less CPU on the core's 1400 equations

PHASE_ERROR = 2e-9           # s, first REF edge after release ahead of its FB edge
PHASE_TOLERANCE = 50e-12     # s
FIRST_REFERENCE = 45e-9      # s, earliest first REF edge after release
RUN_AFTER_RELEASE = 5e-6 + 70 * T_REF
FINAL_CYCLES = 20            # REF cycles averaged for the final VCTRL and VREG

FIT_SPAN = (sequencer.WINDOW_LOW, sequencer.WINDOW_HIGH)   # on VCTRL, the control window
FIT_POINTS = 7
TIMING_SETTLE = 15e-9        # s, divider timing run before its edges count
TIMING_STOP = 45e-9          # s
TIMING_STEP = 10e-12         # s

SIGNALS = ["ref", "fb", "vctrl", "zero", "vreg", "en"]


class SettlingError(SimulationError):
    pass


# OSCILLATOR AND DIVIDER MODEL

@dataclass(frozen=True)
class OscillatorFit:
    band: int
    vreg: tuple              # V, ascending
    frequency: tuple         # Hz at each VREG, on CLK
    current: tuple           # A drawn from VREG by the vco cell at each VREG
    divider_delay: float     # s, rising DIVCK edge to rising FB edge
    fb_edge: float           # s, FB 10 to 90% rise time
    capacitance: float = 0.0  # F, the vco cell's own load on VREG, its decoupling among it

    def frequency_at(self, vreg):
        """Frequency (Hz) of the model at VREG (V), extrapolated linearly as d_osc does."""
        x, y = np.asarray(self.vreg), np.asarray(self.frequency)
        if vreg <= x[0]:
            return float(y[0] + (vreg - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))
        if vreg >= x[-1]:
            return float(y[-1] + (vreg - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2]))
        return float(np.interp(vreg, x, y))


def fit_points(corner, band):
    low, high = FIT_SPAN
    return [(band, vctrl) for vctrl in np.linspace(low * corner.vdd, high * corner.vdd, FIT_POINTS)]


def fit_oscillator(corner, calibration, ratio=9, name="fit"):
    """Frequency and ring current against VREG for the calibrated band, and the divider's timing,
    on transistors. Each run is only as long as the calibration's count at Vmid and its Kv, close
    to linear over the window, say its point needs."""
    band = calibration.band
    middle = sequencer.preset_taps(corner.vdd)[0]
    wanted = fit_points(corner, band)
    estimates = [max(calibration.f_middle + calibration.kv * (vctrl - middle), 0.3 * calibration.f_middle)
                 for _, vctrl in wanted]
    points = oscillator.measure(corner, wanted, name, oscillator.around(estimates, oscillator.FAR_SPREAD))
    points = sorted(points, key=lambda point: point.vreg)
    vreg = np.array([point.vreg for point in points])
    frequency = np.array([point.frequency for point in points])
    if np.any(np.diff(vreg) <= 0) or np.any(np.diff(frequency) <= 0):
        raise SettlingError(
            f"band {band}: frequency must rise with VREG, got {np.round(frequency / 1e6, 1)} MHz "
            f"at {np.round(vreg, 4)} V")
    middle = points[len(points) // 2]
    delay, edge = divider_timing(corner, band, middle.vctrl, ratio, f"{name}_divider")
    capacitance = supply_capacitance(corner, band, middle.vreg, f"{name}_capacitance")
    return OscillatorFit(
        band=band, vreg=tuple(map(float, vreg)), frequency=tuple(map(float, frequency)),
        current=tuple(float(point.ring_current) for point in points), divider_delay=delay, fb_edge=edge,
        capacitance=capacitance)


CAPACITANCE_DECK = """\
* vco cell's capacitance on VREG, ring held at its bias point
{preamble}
vsupply vdd 0 {vdd}
vregulator vreg 0 dc {vreg} ac 1
renable vdd en 10k
{band}
{buffer_rail}
xvco vreg vbuf bit0 bit1 bit2 bit3 vdd en clk divck vdd 0 vco
cclk clk 0 200f
cdivck divck 0 20f
.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let capacitance = imag(-i(vregulator)) / (2 * pi * {frequency})
print capacitance
quit
.endc
.end
"""


def supply_capacitance(corner, band, vreg, name, frequency=10e6):
    """Capacitance (F) that the vco cell puts on VREG at FREQUENCY, from a small-signal run.

    The ring stands at its DC bias point, so its devices' share is approximate, but the cell's
    decoupling, which is most of it, is exact.
    """
    deck = CAPACITANCE_DECK.format(
        preamble=preamble(corner), vdd=corner.vdd, vreg=f"{vreg:.5f}", band=static_bits("bit", band, 4, corner.vdd),
        buffer_rail=oscillator.buffer_rail(),
        frequency=f"{frequency:g}")
    capacitance = measures(run(deck, name, corner.workdir), "capacitance")["capacitance"]
    if not 0 < capacitance < 1e-9:
        raise SettlingError(f"vco cell capacitance on VREG {capacitance} F is not plausible")
    return capacitance


DIVIDER_DECK = """\
* divider timing on the ring's own DIVCK
{preamble}
vsupply vdd 0 {vdd}
renable vdd en 10k
vcontrol source 0 {vctrl}
rcontrol source vctrl 1k
ccontrol vctrl 0 5.4p
{band}
{ratio}
xreg vctrl vreg en vdd 0 reg
{buffer_rail}
xvco vreg vbuf bit0 bit1 bit2 bit3 vdd en clk divck vdd 0 vco
xdiv divck p0 p1 p2 p3 fb vdd 0 div
cclk clk 0 200f
cdivck divck 0 5f ; wire
cfb fb 0 {fb_load} ; wire and the detector's input
.ic v(xvco.ring1)=0
.options {options}
.control
set num_threads=1
tran {step} {stop} 0 {step}
wrdata {data} v(divck) v(fb)
quit
.endc
.end
"""


def static_bits(prefix, code, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"v{prefix}{bit} {prefix}source{bit} 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}source{bit} {prefix}{bit} {REGISTER_RESISTANCE:g}")
    return "\n".join(lines)


def divider_timing(corner, band, vctrl, ratio, name):
    """Delay from a rising DIVCK edge to the rising FB edge it completes, and the FB rise time."""
    deck = DIVIDER_DECK.format(
        preamble=preamble(corner), vdd=corner.vdd, vctrl=f"{vctrl:.5f}",
        band=static_bits("bit", band, 4, corner.vdd), ratio=static_bits("p", ratio, 4, corner.vdd),
        fb_load=f"{2e-15 + FB_WIRE:g}", step=f"{TIMING_STEP:g}", stop=f"{TIMING_STOP:g}", data=f"{name}.txt",
        options=OPTIONS, buffer_rail=oscillator.buffer_rail())
    run(deck, name, corner.workdir)
    data = read_wrdata(Path(corner.workdir) / f"{name}.txt", ["divck", "fb"])
    half = corner.vdd / 2
    divck = measure.edge_times(data["time"], data["divck"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    fb = fb[fb > TIMING_SETTLE]
    if fb.size < 2:
        raise SettlingError(f"{fb.size} FB edges after {TIMING_SETTLE * 1e9:g} ns in the divider timing run")
    counts = np.diff(np.searchsorted(divck, fb))
    if np.any(counts != ratio):
        raise SettlingError(f"divider counts {list(counts)} DIVCK edges a period, {ratio} expected")
    preceding = divck[np.searchsorted(divck, fb) - 1]
    delay = float(np.median(fb - preceding))

    low = measure.edge_times(data["time"], data["fb"], 0.1 * corner.vdd)
    high = measure.edge_times(data["time"], data["fb"], 0.9 * corner.vdd)
    low = low[low > TIMING_SETTLE]
    high = high[high > low[0]]
    count = min(low.size, high.size)
    edge = float(np.median(high[:count] - low[:count]))
    if not 0 < edge < 1e-9:
        raise SettlingError(f"FB rise time {edge * 1e12:.0f} ps is not a clock edge")
    return delay, edge


# SETTLING DECK

@dataclass(frozen=True)
class Setup:
    n: int = 9
    fraction: int = 0
    code: int = 64
    ref_delay: float = 5e-9          # s, first rising edge of the REF source
    release: float = 1.0             # s, the REF source edge after which EN rises and PRE opens
    stop: float = 100e-9             # s
    step: float = None               # s, REF source edge that loads the second ratio and code
    n_after: int = None
    fraction_after: int = None
    code_after: int = None
    max_step: float = MAX_STEP       # s, analog step limit


HEAD = """\
{preamble}
.include {std_cells}
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}

* REFERENCE from the clock tree
vref refsource 0 pulse(0 {vdd} {ref_delay} {ref_edge} {ref_edge} {ref_high} {t_ref})
rref refsource ref {ref_resistance}
cref ref 0 {ref_wire}

* SEQUENCER OUTPUTS through kit buffers
vregen regensource 0 {vdd}
xregen regensource 0 0 vddl vddl regen sky130_fd_sc_hd__buf_1
venable enablesource 0 pwl(0 0 {release_start} 0 {release_end} {vdd})
xenable enablesource 0 0 vddl vddl en sky130_fd_sc_hd__buf_1
vpreset presetsource 0 pwl(0 {preset} {release_start} {preset} {release_end} 0)
xpreset presetsource 0 0 vddl vddl pre sky130_fd_sc_hd__buf_1
"""


def head(corner, ref_delay, release, preset=True):
    """Supplies, REF from the clock tree, and REGEN, EN and PRE through kit buffers. EN rises and
    PRE falls one flip-flop delay after RELEASE (s); without PRESET, PRE stays low."""
    release_start = release + CLOCK_TO_OUTPUT
    return HEAD.format(
        preamble=preamble(corner, TOP), std_cells=STD_CELLS, vdd=corner.vdd, ref_delay=seconds(ref_delay),
        ref_edge=f"{REF_EDGE:g}", ref_high=f"{T_REF / 2 - REF_EDGE:.6e}", t_ref=f"{T_REF:.6e}",
        ref_resistance=REF_RESISTANCE, ref_wire=f"{REF_WIRE:g}", release_start=seconds(release_start),
        release_end=seconds(release_start + 50e-12), preset=corner.vdd if preset else 0)


DECK = """\
* settling run, pll_core on transistors with the oscillator and divider as events
{head}vstep stepsource 0 pwl(0 0 {step_start} 0 {step_end} {vdd})
{static}
{code}

* CORE ON TRANSISTORS
xcore ref fb en regen pre s0 s1 i0 i1 i2 i3 i4 i5 i6 phok whi wlo vctrl vreg vdd 0 pll_core

* OSCILLATOR MODEL, band {band} fitted at this corner
aoscillator vreg divck oscillator
.model oscillator d_osc(cntl_array=[{vreg}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0
+ rise_delay={oscillator_edge} fall_delay={oscillator_edge})
bring vreg 0 i=pwl(v(vreg), {current})
cring vreg 0 {capacitance}
cvreg vreg 0 8f ; wire

{divider}
alogicout [fb_d] [fbsource] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise={fb_edge} t_fall={fb_edge})
rfb fbsource fb {fb_resistance}
cfb fb 0 {fb_wire} ; wire

.options {options}
.save v(ref) v(fb) v(vctrl) v(xcore.xlf.zero) v(vreg) v(en)
.control
set num_threads=1
tran {max_step} {stop} 0 {max_step}
wrdata {data} v(ref) v(fb) v(vctrl) v(xcore.xlf.zero) v(vreg) v(en)
quit
.endc
.end
"""


def fixed_ratio(setup):
    return setup.fraction == 0 and setup.step is None


def divider_lines(setup, image, vdd, delay):
    """The divider in logic, DIVCK events in and FB_D out, with DELAY (s) to the rising FB edge.

    An integer ratio without a step uses XSPICE's own counter. Anything else needs the modulator
    and ratio register in d_cosim, which cannot take back an oscillator edge when ngspice rejects a
    time step and prints a time reversal, which fails the run.
    """
    if fixed_ratio(setup):
        cosim.check_ratio(setup.n, setup.fraction)
        return "\n".join([
            "* DIVIDER in logic, fixed ratio",
            "alogic divck fb_d logic",
            f".model logic d_fdiv(div_factor={setup.n} high_cycles={setup.n // 2} i_count=0"
            f" rise_delay={delay:.4e} fall_delay={delay:.4e})",
        ])
    half = vdd / 2
    return "\n".join([
        "* MODULATOR, RATIO REGISTER AND DIVIDER in logic",
        f"vreset resetsource 0 pwl(0 0 2n 0 2.05n {vdd})",
        "alogicin [ref en resetsource stepsource] [ref_d en_d reset_d step_d] logic_in",
        f".model logic_in adc_bridge(in_low={half} in_high={half} rise_delay={cosim.BRIDGE_DELAY}"
        f" fall_delay={cosim.BRIDGE_DELAY})",
        "alogic [ref_d divck en_d reset_d step_d] [fb_d] logic",
        f".model logic d_cosim simulation=\"ivlng\" delay={delay:.4e} sim_args=[\"{cosim.image_argument(image)}\"]",
    ])


def build_logic(workdir, setup):
    """Compile viglo_cosim_loop for the setup's ratios; return the vvp image."""
    n_after = setup.n if setup.n_after is None else setup.n_after
    fraction_after = setup.fraction if setup.fraction_after is None else setup.fraction_after
    for n, fraction in ((setup.n, setup.fraction), (n_after, fraction_after)):
        cosim.check_ratio(n, fraction)
    name = f"viglo_loop_n{setup.n}_f{setup.fraction}_n{n_after}_f{fraction_after}.vvp"
    parameters = {"N0": setup.n, "FRACTION0": setup.fraction, "N1": n_after, "FRACTION1": fraction_after}
    return cosim.build_module(workdir, "viglo_cosim_loop", parameters, name)


def code_sources(setup, vdd):
    """Pump code bits from register outputs, reloaded with the ratio in a step run."""
    lines = []
    for bit in range(7):
        before = vdd if setup.code >> bit & 1 else 0
        if setup.step is None or setup.code_after is None:
            lines.append(f"vi{bit} isource{bit} 0 {before}")
        else:
            after = vdd if setup.code_after >> bit & 1 else 0
            start = setup.step + CLOCK_TO_OUTPUT
            lines.append(f"vi{bit} isource{bit} 0 pwl(0 {before} {seconds(start)} {before} {seconds(start + 50e-12)} {after})")
        lines.append(f"ri{bit} isource{bit} i{bit} {REGISTER_RESISTANCE:g}")
    return "\n".join(lines)


def seconds(value):
    """A time for a deck, to a femtosecond."""
    return f"{value * 1e9:.6f}n"


def deck(corner, fit, setup, image, data):
    if not sequencer.CODE_MIN <= setup.code <= sequencer.CODE_MAX:
        raise SettlingError(f"pump code {setup.code} is out of range")
    # The step input is sampled at the REF edge, so it rises half a period before it.
    step_edge = 1.0 if setup.step is None else setup.step - T_REF / 2
    static = "\n".join(
        f"vs{bit} ssource{bit} 0 0\nrs{bit} ssource{bit} s{bit} {REGISTER_RESISTANCE:g}" for bit in range(2))
    current = ", ".join(f"{v:.5f}, {i:.6e}" for v, i in zip(fit.vreg, fit.current))
    return DECK.format(
        head=head(corner, setup.ref_delay, setup.release), vdd=corner.vdd, half=corner.vdd / 2,
        step_start=seconds(step_edge), step_end=seconds(step_edge + 50e-12),
        static=static, code=code_sources(setup, corner.vdd), band=fit.band,
        vreg=" ".join(f"{v:.5f}" for v in fit.vreg), frequency=" ".join(f"{f:.6e}" for f in fit.frequency),
        current=current, capacitance=f"{fit.capacitance:.4e}", oscillator_edge=f"{OSCILLATOR_EDGE:g}",
        divider=divider_lines(setup, image, corner.vdd, max(fit.divider_delay - OSCILLATOR_EDGE, 1e-12)),
        fb_edge=f"{fit.fb_edge / 0.8:.4e}", fb_resistance=FB_RESISTANCE, fb_wire=f"{FB_WIRE:g}",
        max_step=f"{setup.max_step:g}", options=OPTIONS, stop=seconds(setup.stop), data=data)


def simulate(corner, fit, setup, name="settling", timeout=1800):
    """Run the settling deck for SETUP; return its waveforms (time, ref, fb, vctrl, zero, vreg, en).

    ZERO is the integrating capacitor's node, behind the filter's zero resistor.
    """
    image = None if fixed_ratio(setup) else build_logic(corner.workdir, setup)
    run(deck(corner, fit, setup, image, f"{name}.txt"), name, corner.workdir, timeout=timeout)
    return read_wrdata(Path(corner.workdir) / f"{name}.txt", SIGNALS)


# START AND LOCK

def place_reference(corner, fit, setup, phase_error=PHASE_ERROR, name="settling_prerun"):
    """A setup whose first REF edge after release leads its FB edge by PHASE_ERROR.

    A short run without release gives the FB edges, which before release depend on the oscillator
    alone. REF is then moved so that one of its rising edges after FIRST_REFERENCE falls
    PHASE_ERROR ahead of an FB edge. The preset switch injects charge when it opens, which moves
    that FB edge by tens of picoseconds, so a second short run with the release corrects the
    placement by what it measures. The run itself measures the offset again.
    """
    probe = Setup(**{**setup.__dict__, "release": 1.0, "step": None, "stop": FIRST_REFERENCE + 3 * T_REF})
    data = simulate(corner, fit, probe, name)
    half = corner.vdd / 2
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    lag = float(np.median(ref - (probe.ref_delay + np.arange(ref.size) * T_REF)))
    later = fb[fb > FIRST_REFERENCE + phase_error]
    if later.size == 0:
        raise SettlingError(f"no FB edge after {FIRST_REFERENCE * 1e9:g} ns in the placement run")
    first = later[0] - phase_error
    ref_delay = (first - lag) % T_REF

    # Release on the falling REF edge half a period before: on the rising edge a period before, the
    # FB edge between the two would reach the detector first, and the loop would start from a DN
    # pulse of about 8 ns rather than from the 2 ns error.
    release = first - lag - T_REF / 2
    placed = Setup(**{**setup.__dict__, "ref_delay": ref_delay, "release": release})

    # correction for the release itself
    probe = Setup(**{**placed.__dict__, "step": None, "stop": first + phase_error + 1e-9})
    data = simulate(corner, fit, probe, f"{name}_release")
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    enable = measure.edge_times(data["time"], data["en"], half, minimum=1)
    shift = measure.first_offset(ref, fb, enable[0]) - phase_error
    return Setup(**{**placed.__dict__, "ref_delay": (ref_delay + shift) % T_REF, "release": release + shift})


@dataclass(frozen=True)
class Settling:
    release: float                   # s, EN through VDD/2
    first_offset: float              # s, FB less REF at the first REF edge after release
    start_frequency: float           # Hz, N times the FB rate before release
    lock: object                     # measure.Lock, or None
    failure: str                     # why there is no lock, or ""
    vctrl: float                     # V, mean over the last REF cycles
    vzero: float                     # V, the integrating capacitor, mean over the last REF cycles
    vreg: float                      # V, mean over the last REF cycles
    data: dict


def evaluate(data, setup, vdd):
    """Release, start, lock and final state of a settling run's waveforms."""
    half = vdd / 2
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    enable = measure.edge_times(data["time"], data["en"], half, minimum=1)
    if enable.size != 1:
        raise SettlingError(f"EN rises {enable.size} times, once expected")
    release = float(enable[0])

    before = fb[(fb > 10e-9) & (fb < release)]
    if before.size < 2:
        raise SettlingError("fewer than two FB edges before release")
    start_frequency = setup.n * (before.size - 1) / (before[-1] - before[0])
    first_offset = measure.first_offset(ref, fb, release)

    try:
        lock, failure = measure.lock(ref, fb, release), ""
    except ValueError as reason:
        lock, failure = None, str(reason)

    final = data["time"] >= data["time"][-1] - FINAL_CYCLES * T_REF
    return Settling(
        release=release, first_offset=float(first_offset), start_frequency=float(start_frequency),
        lock=lock, failure=failure, vctrl=float(np.mean(data["vctrl"][final])),
        vzero=float(np.mean(data["zero"][final])), vreg=float(np.mean(data["vreg"][final])), data=data)


def settle(corner, fit, n, fraction, code, phase_error=PHASE_ERROR, run_after=RUN_AFTER_RELEASE, name="settling",
           check=True):
    """The settling run from the sequencer's release: REF placed, run, and evaluated.

    With CHECK a first offset outside PHASE_TOLERANCE of PHASE_ERROR raises SettlingError.
    """
    setup = place_reference(corner, fit, Setup(n=n, fraction=fraction, code=code), phase_error, f"{name}_prerun")
    setup = Setup(**{**setup.__dict__, "stop": setup.release + run_after + T_REF / 2})
    data = simulate(corner, fit, setup, name, timeout=3000)
    result = evaluate(data, setup, corner.vdd)
    if check and abs(result.first_offset - phase_error) > PHASE_TOLERANCE:
        raise SettlingError(
            f"first REF edge after release leads FB by {result.first_offset * 1e9:.3f} ns, "
            f"{phase_error * 1e9:g} ns +/- {PHASE_TOLERANCE * 1e12:g} ps expected")
    return result
