#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import measure, model, oscillator, sequencer, settling  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, measures, preamble, read_wrdata, run, vco_source  # noqa: E402

F_REF = sequencer.F_REF
RATIOS = (7, 8, 9, 10)
STEP = 20e6                   # Hz, in-band step ending at 900 MHz
OUTPUT = (0.7e9, 1.0e9)       # Hz, the specified output range
INTEGER = (9, 0)
FRACTIONAL = (9, 13107)       # 901.25 MHz
REFERENCE_FLOOR = -150.0      # dBc/Hz, L of the 100 MHz reference
DETECTOR_LOAD = 10e-15        # F, pump switch gates, monitor and wire on UP or DN
KICKS = 30
KICK_CHARGE = 3e-15           # C, a few percent of a ring node's charge swing
KICK_WIDTH = 10e-12
KICK_SPACING = 3              # ring periods between kicks
STEPS_PER_CYCLE = 200
STEP_START = (8, 838861)      # 880.000 MHz, 8 + 838861/2^20
STEP_PHASE = 0.2e-9           # s, REF ahead of FB at release, small so the loop locks early
LOCK_BEFORE_STEP = 2.2e-6     # s from release to the step, VCTRL within 0.1 mV of its lock by 2.0 us
AFTER_STEP = 2.0e-6           # s of run after the step, two and a half 5% settling times
STEP_RUN_MAX_STEPS = (100e-12, 90e-12, 110e-12)   # s, analog step limits of the step run, in order of trial


# One record of the model's parameters for benches/fit_parameters.py. Floats are printed in full,
# so that the parameter file gives every figure of this bench again.
def parameter(kind, **fields):
    words = ["parameter", kind]
    for key, value in fields.items():
        if isinstance(value, str):
            text = str(value)
        elif isinstance(value, (int, np.integer)):
            text = str(int(value))
        else:
            text = repr(float(value))
        words += [key, text]
    print(" ".join(words))


class Operating:
    """One operating point: band, VCTRL, frequency, local Kv and the code the sequencer loads."""

    def __init__(self, band, vctrl, frequency, kv, code, stored_kv):
        self.band, self.vctrl, self.frequency = band, vctrl, frequency
        self.kv, self.code, self.stored_kv = kv, code, stored_kv


# OSCILLATOR POINTS

class Oscillator(oscillator.Ring):
    """The corner's reg and vco points, with the local gain and the nearest measured point."""

    def __init__(self, corner):
        super().__init__(corner, "oscillator")

    def local(self, band, vctrl):
        """Frequency at VCTRL and its slope (Hz/V), from the parabola through the band's counts at
        the two Kv taps and Vmid, which the sequencer has already run and which span the accepted
        range."""
        taps = sorted(sequencer.preset_taps(self.corner.vdd))
        if not taps[0] <= vctrl <= taps[-1]:
            raise SimulationError(f"{vctrl:.3f} V lies outside the taps {taps[0]:.3f} to {taps[-1]:.3f} V")
        frequency = self.frequencies([(band, tap) for tap in taps])
        curve = np.poly1d(np.polyfit(taps, frequency, 2))
        kv = float(curve.deriv()(vctrl))
        if not kv > 0:
            raise SimulationError(f"band {band} at {vctrl:.3f} V: local Kv {kv:.3g} Hz/V is not positive")
        return float(curve(vctrl)), kv

    def nearest(self, band, vctrl):
        """The measured point of BAND nearest VCTRL."""
        measured = [point for key, point in self.points.items() if key[0] == band]
        return min(measured, key=lambda point: abs(point.vctrl - vctrl))


def operating_points(corner, ring):
    """Calibration per ratio, then the in-band points where the code is reloaded for a new target.

    A target may stay in the calibrated band anywhere in the accepted range, so the two points of
    each ratio are its ends, drawn in to the output range where the band reaches past it. VCTRL for
    an output end is the sequencer's prediction from the band's count at Vmid and the stored Kv.
    """
    low, high = sequencer.accepted_range(corner.vdd)
    middle = sequencer.preset_taps(corner.vdd)[0]
    calibrations, points = {}, []
    for ratio in RATIOS:
        calibration = sequencer.calibrate(ring.frequencies, ratio * F_REF, ratio, corner.vdd)
        calibrations[ratio] = calibration
        ends = []
        for limit, output in ((low, OUTPUT[0]), (high, OUTPUT[1])):
            predicted = middle + (output - calibration.f_middle) / calibration.kv
            ends.append(max(limit, predicted) if limit == low else min(limit, predicted))
        for vctrl in ends:
            frequency, kv = ring.local(calibration.band, vctrl)
            code = sequencer.pump_code(calibration.kv, frequency / F_REF, corner.vdd)
            points.append(Operating(calibration.band, vctrl, frequency, kv, code, calibration.kv))
    return calibrations, points


# BLOCK DECKS

def code_lines(code, vdd, prefix="vcode", node="i"):
    return "\n".join(f"{prefix}{bit} {node}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7))


def code_alters(code, vdd):
    return "\n".join(f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(7))


def pump_state(vdd, up, down):
    levels = {"vup": vdd if up else 0, "vupb": 0 if up else vdd, "vdn": vdd if down else 0, "vdnb": 0 if down else vdd}
    return "\n".join(f"alter {name} dc={level}" for name, level in levels.items())


def filter_values(corner):
    """R, C1 and C2 of the lf cell from its admittance far above and far below the zero."""
    deck = f"""* loop filter admittance
{preamble(corner)}
vdrive drive 0 dc 0 ac 1
xfilter drive 0 lf
.control
ac lin 1 1e9 1e9
let admittance = -i(vdrive)
let filter_r = 1/real(admittance)
let filter_c2 = imag(admittance)/(2*pi*1e9)
print filter_r
print filter_c2
ac lin 1 100 100
let admittance = -i(vdrive)
let filter_total = imag(admittance)/(2*pi*100)
print filter_total
.endc
.end
"""
    log = run(deck, "filter", corner.workdir)
    values = measures_checked(log, "filter_r", "filter_c2", "filter_total")
    return values["filter_r"], values["filter_total"] - values["filter_c2"], values["filter_c2"]


def measures_checked(log, *names):
    values = measures(log, *names)
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"{name} = {value} is not a positive number")
    return values


PUMP_DECK = """\
* pump current at the loaded codes, and its noise with both sources on
{preamble}
vsupply vdd 0 dc {vdd} ac 0
venable en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcontrol vctrl 0 {vctrl}
{codes}
xpump up upb dn dnb vctrl en i0 i1 i2 i3 i4 i5 i6 vdd 0 cp
hsense sense 0 vcontrol 1
.control
option numdgt=7
{body}
.endc
.end
"""


def pump(corner, settings, noise_code, noise_vctrl):
    """Mean of the source and sink currents (A) at each (code, vctrl), and the pump's output noise."""
    vdd = corner.vdd
    body = []
    for index, (code, vctrl) in enumerate(settings):
        body += [code_alters(code, vdd), f"alter vcontrol dc={vctrl:.5f}",
                 pump_state(vdd, True, False), "op", f"let source_{index} = i(vcontrol)", f"print source_{index}",
                 pump_state(vdd, False, True), "op", f"let sink_{index} = -i(vcontrol)", f"print sink_{index}"]
    body += [code_alters(noise_code, vdd), f"alter vcontrol dc={noise_vctrl:.5f}", pump_state(vdd, True, True),
             "noise v(sense) vsupply dec 10 1e3 1e9", "setplot previous", "wrdata pump_noise.txt onoise_spectrum"]
    deck = PUMP_DECK.format(preamble=preamble(corner), vdd=vdd, vctrl=settings[0][1],
                            codes=code_lines(settings[0][0], vdd), body="\n".join(body))
    log = run(deck, "pump", corner.workdir)
    names = [f"{kind}_{index}" for index in range(len(settings)) for kind in ("source", "sink")]
    values = measures_checked(log, *names)
    currents = [(values[f"source_{index}"] + values[f"sink_{index}"]) / 2 for index in range(len(settings))]
    return currents, noise_spectrum(corner.workdir / "pump_noise.txt")


def noise_spectrum(path):
    data = read_wrdata(path, ["density"])
    return model.Spectrum(data["time"], data["density"] ** 2)


REGULATOR_DECK = """\
* regulator transfer and output noise under the ring's current
{preamble}
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vcontrol vctrl 0 dc {vctrl} ac 1
xreg vctrl vreg en vdd 0 reg
rring vreg 0 {load}
.control
ac dec 40 1e4 1e9
meas ac gain_db find vdb(vreg) at=1e4
let level = gain_db-3
meas ac pole_hz when vdb(vreg)=$&level fall=1
let regulator_gain = 10^(gain_db/20)
print regulator_gain
let regulator_pole = pole_hz
print regulator_pole
noise v(vreg) vcontrol dec 10 1e3 1e9
setplot previous
wrdata regulator_noise.txt onoise_spectrum
.endc
.end
"""


def regulator(corner, vctrl, point):
    """VREG/VCTRL gain and -3 dB frequency, and VREG noise, with the ring as a resistor of its
    own VREG over its current."""
    load = point.vreg / point.ring_current
    deck = REGULATOR_DECK.format(preamble=preamble(corner), vdd=corner.vdd, vctrl=f"{vctrl:.5f}", load=f"{load:.2f}")
    log = run(deck, "regulator", corner.workdir)
    values = measures_checked(log, "regulator_gain", "regulator_pole")
    return values["regulator_gain"], values["regulator_pole"], noise_spectrum(corner.workdir / "regulator_noise.txt")


DETECTOR_DECK = """\
* detector reset pulse at zero phase error, pump as its load
{preamble}
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vref refsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref refsource ref 200
vfb fbsource 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfb fbsource fb 200
xdetector ref fb en up upb dn dnb phok vdd 0 pfd
xpump up upb dn dnb vctrl en i0 i1 i2 i3 i4 i5 i6 vdd 0 cp
vcontrol vctrl 0 {vctrl}
{codes}
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
.options method=trap
.control
tran 4p 13.5n 0 4p
meas tran up_width trig v(up) val={half} rise=2 targ v(up) val={half} fall=2
meas tran down_width trig v(dn) val={half} rise=2 targ v(dn) val={half} fall=2
meas tran up_edge trig v(up) val={low} rise=2 targ v(up) val={high} rise=2
meas tran down_edge trig v(dn) val={low} rise=2 targ v(dn) val={high} rise=2
.endc
.end
"""


def detector(corner, code, vctrl):
    """Reset pulse (s) and an edge jitter estimate (s rms): sqrt(kT/C) over the slew of the UP and DN
    rising edges, which are independent, on DETECTOR_LOAD."""
    vdd = corner.vdd
    deck = DETECTOR_DECK.format(preamble=preamble(corner), vdd=vdd, vctrl=f"{vctrl:.5f}",
                                codes=code_lines(code, vdd), half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    log = run(deck, "detector", corner.workdir)
    values = measures_checked(log, "up_width", "down_width", "up_edge", "down_edge")
    pulse = (values["up_width"] + values["down_width"]) / 2
    noise = np.sqrt(model.BOLTZMANN * (corner.temp + 273.15) / DETECTOR_LOAD)
    jitter = np.hypot(noise / (0.6 * vdd / values["up_edge"]), noise / (0.6 * vdd / values["down_edge"]))
    return pulse, jitter


# RING SENSITIVITY AND DEVICE NOISE

def probe_cell(corner):
    """The vco cell with its three ring nodes brought out as ports, from the cell netlist."""
    text = Path(corner.netlist).read_text()
    found = re.search(r"^\.subckt\s+vco\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise SimulationError("the cell netlist holds no vco subcircuit")
    ports, body = found.group(1).split(), found.group(2)
    for node in ("ring1", "ring2", "ring3"):
        if not re.search(rf"\b{node}\b", body, re.IGNORECASE):
            raise SimulationError(f"the vco cell has no node {node}")
    return f".subckt vco_probe {' '.join(ports)} ring1 ring2 ring3\n{body}.ends vco_probe\n"


RING_DECK = """\
* ring sensitivity: one copy kicked, one quiet, on the same time steps
{preamble}
{cell}
vsupply vdd 0 {vdd}
renable vdd en 10k
vcontrol source 0 {vctrl}
rcontrol source vctrl 1k
ccontrol vctrl 0 5.4p
{bits}
xreg_quiet vctrl vreg_quiet en vdd 0 reg
{rail_quiet}
xvco_quiet vreg_quiet vbuf_quiet bit0 bit1 bit2 bit3 vdd vdd clk_quiet divck_quiet vdd 0 quiet1 quiet2 quiet3 vco_probe
cclk_quiet clk_quiet 0 200f
cdivck_quiet divck_quiet 0 20f
xreg_kicked vctrl vreg_kicked en vdd 0 reg
{rail_kicked}
xvco_kicked vreg_kicked vbuf_kicked bit0 bit1 bit2 bit3 vdd vdd clk_kicked divck_kicked vdd 0 kicked1 kicked2 kicked3 vco_probe
cclk_kicked clk_kicked 0 200f
cdivck_kicked divck_kicked 0 20f
ikick 0 kicked1 pwl({kicks})
.ic v(quiet1)=0 v(kicked1)=0
.options method=trap klu
.control
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata ring.txt v(quiet1) v(quiet2) v(quiet3) v(vreg_quiet) v(kicked1)
.endc
.end
"""

NOISE_DECK = """\
* ring device noise at the cycle's bias points
{preamble}
{cell}
vsupply vdd 0 {vdd}
vregulated vreg 0 dc {vreg} ac 0
vbuffer vbuf 0 dc {vbuf} ac 0
vnode1 node1 0 0
vnode2 node2 0 0
vnode3 node3 0 0
{bits}
xvco vreg vbuf bit0 bit1 bit2 bit3 vdd vdd clk divck vdd 0 node1 node2 node3 vco_probe
cclk clk 0 200f
cdivck divck 0 20f
hsense sense 0 vnode1 1
.control
{body}
.endc
.end
"""

NOISE_FREQUENCIES = (1e5, 1e9)


def ring_noise(corner, band, vctrl, period):
    """Sensitivity (rad/C) at KICKS phases of ring1's cycle, and the noise into ring1 at each."""
    vdd = corner.vdd
    cell = probe_cell(corner)
    bits = "\n".join(f"vbit{bit} bit{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(4))
    start = 30e-9
    spacing = KICK_SPACING * period + period / KICKS
    moments = start + spacing * np.arange(KICKS)
    current = KICK_CHARGE / KICK_WIDTH
    pwl = ["0 0"]
    for moment in moments:
        pwl += [f"{moment - 1e-12:.6e} 0", f"{moment:.6e} {current:.4e}",
                f"{moment + KICK_WIDTH:.6e} {current:.4e}", f"{moment + KICK_WIDTH + 1e-12:.6e} 0"]
    stop = moments[-1] + spacing
    deck = RING_DECK.format(preamble=preamble(corner), cell=cell, vdd=vdd, vctrl=f"{vctrl:.5f}", bits=bits,
                            rail_quiet=oscillator.buffer_rail(suffix="_quiet"),
                            rail_kicked=oscillator.buffer_rail(suffix="_kicked"),
                            kicks=" ".join(pwl), step=period / STEPS_PER_CYCLE, stop=stop)
    run(deck, "ring", corner.workdir, timeout=1800)
    data = read_wrdata(corner.workdir / "ring.txt", ["quiet1", "quiet2", "quiet3", "vreg", "kicked1"])

    # EDGES OF BOTH COPIES, paired by count
    threshold = float(np.mean(data["vreg"][data["time"] > start])) / 2
    quiet = measure.edge_times(data["time"], data["quiet1"], threshold)
    kicked = measure.edge_times(data["time"], data["kicked1"], threshold)
    quiet, kicked = quiet[quiet > start - 5 * period], kicked[kicked > start - 5 * period]
    count = min(quiet.size, kicked.size)
    if count < KICKS * KICK_SPACING:
        raise SimulationError(f"ring run gave {count} paired edges for {KICKS} kicks")
    quiet, kicked = quiet[:count], kicked[:count]
    measured = float(np.mean(np.diff(quiet)))
    if abs(measured / period - 1) > 0.05:
        raise SimulationError(f"ring period {measured * 1e12:.1f} ps, {period * 1e12:.1f} ps expected")
    shift = kicked - quiet

    # PHASE STEP OF EACH KICK
    def settled(moment):
        """Mean edge shift over the edges in the period before MOMENT."""
        window = (kicked > moment - 1.2 * measured) & (kicked < moment)
        if not np.any(window):
            raise SimulationError("no ring edge before a kick")
        return float(np.mean(shift[window]))

    boundaries = np.append(moments, stop)
    sensitivity, phase = [], []
    for index, moment in enumerate(moments):
        step = settled(boundaries[index + 1]) - settled(moment)
        sensitivity.append(-2 * np.pi * step / measured / KICK_CHARGE)
        last_edge = kicked[kicked < moment][-1]
        phase.append(((moment + KICK_WIDTH / 2 - last_edge) / measured) % 1)
    phase = np.asarray(phase)
    order = np.argsort(phase)
    phase, sensitivity = phase[order], np.asarray(sensitivity)[order]

    # BIAS POINTS from the quiet copy's last cycle
    reference = quiet[quiet < stop - measured][-1] - measured
    moments_quiet = reference + phase * measured
    nodes = [np.interp(moments_quiet, data["time"], data[name]) for name in ("quiet1", "quiet2", "quiet3")]
    vreg = float(np.interp(reference, data["time"], data["vreg"]))
    body = []
    for index in range(KICKS):
        body += [f"alter vnode{node + 1} dc={nodes[node][index]:.5f}" for node in range(3)]
        body += [f"noise v(sense) vregulated lin 2 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[1]:g}",
                 "setplot previous", f"wrdata ring_noise_{index}.txt onoise_spectrum", "destroy all"]
    deck = NOISE_DECK.format(preamble=preamble(corner), cell=cell, vdd=vdd, vreg=f"{vreg:.5f}", bits=bits,
                             vbuf=f"{oscillator.BUFFER_LEVEL * vdd:.5f}", body="\n".join(body))
    run(deck, "ring_noise", corner.workdir)
    white, flicker = [], []
    low, high = NOISE_FREQUENCIES
    for index in range(KICKS):
        spectrum = noise_spectrum(corner.workdir / f"ring_noise_{index}.txt")
        if spectrum.frequency.size != 2:
            raise SimulationError(f"ring noise point {index} has {spectrum.frequency.size} frequencies")
        at_low, at_high = spectrum.density
        coefficient = max(0.0, (at_low - at_high) / (1 / low - 1 / high))
        white.append(max(0.0, at_high - coefficient / high))
        flicker.append(coefficient)

    # The kicks land at slightly uneven phases, so every quantity is resampled on an even grid.
    even = (np.arange(KICKS) + 0.5) / KICKS
    samples = [np.interp(even, phase, values, period=1) for values in (sensitivity, white, flicker)]
    return model.Ring(sensitivity=samples[0], white=samples[1], flicker=samples[2]), phase


# MODEL

def plot(loop, sources, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    frequency = np.logspace(3, np.log10(F_REF / 2), 400)
    noise = model.noise_by_source(loop, sources, frequency)
    figure, axis = plt.subplots(figsize=(6.4, 4), dpi=100)
    for name in model.SOURCE_NAMES:
        if np.any(noise[name] > 0):
            axis.semilogx(frequency, 10 * np.log10(noise[name]), linewidth=0.9, label=name)
    axis.semilogx(frequency, 10 * np.log10(sum(noise.values())), color="black", linewidth=1.4, label="total")
    axis.axvspan(1e3, model.JITTER_BAND[0], color="0.9")
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model estimate, {loop.n * loop.f_ref / 1e6:.2f} MHz fractional, "
                   f"{corner.name}\n(model bench, parameters from block runs, vco {vco_source(corner)})", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def loop_at(point, icp, filter_rc, gain, pole, f_ref=F_REF):
    r, c1, c2 = filter_rc
    return model.Loop(icp=icp, r=r, c1=c1, c2=c2, kv=point.kv, n=point.frequency / f_ref,
                      regulator_pole=pole, f_ref=f_ref)


# AGREEMENT

def agreement(corner, calibration, loop):
    """The settling run stepped from 880 to 900 MHz, against the model's step with LOOP.

    Both VCTRL responses are averaged over each REF cycle and timed from the FB edge where the
    divider first counts the new ratio. The modulator clears on the step and leaves its phase
    behind, up to two oscillator cycles, so the model takes that phase step with the frequency step.
    """
    vdd = corner.vdd
    start_ratio = STEP_START[0] + STEP_START[1] / 2 ** 20
    start_code = sequencer.pump_code(calibration.kv, start_ratio, vdd)
    fit = settling.fit_oscillator(corner, calibration, ratio=9, name="agreement_fit")

    # The fractional start needs the modulator in d_cosim, which cannot take back an oscillator
    # edge when ngspice rejects a time step, and the run then fails on a time reversal. At the
    # settling run's 1 ns limit that happens at once. At 100 ps it is rare but not absent (ff at
    # 173 ns), so a run that fails on a reversal is made again on the next step limit, which moves
    # every time point. Any other failure ends the bench.
    for attempt, max_step in enumerate(STEP_RUN_MAX_STEPS):
        try:
            setup = settling.place_reference(
                corner, fit, settling.Setup(n=STEP_START[0], fraction=STEP_START[1], code=start_code,
                                            max_step=max_step),
                STEP_PHASE, f"agreement_prerun_{attempt}")
            edge = np.ceil((setup.release + LOCK_BEFORE_STEP - setup.ref_delay) / settling.T_REF)
            step = setup.ref_delay + edge * settling.T_REF
            setup = settling.Setup(**{**setup.__dict__, "step": step, "n_after": 9, "fraction_after": 0,
                                      "code_after": calibration.code, "stop": step + AFTER_STEP})
            data = settling.simulate(corner, fit, setup, f"agreement_{attempt}", timeout=3000)
        except SimulationError as failure:
            if "time reversal" not in str(failure) or attempt == len(STEP_RUN_MAX_STEPS) - 1:
                raise
            print(f"step run at a {max_step * 1e12:.0f} ps step limit failed on a co-simulation time reversal")
            continue
        print(f"step run at a {max_step * 1e12:.0f} ps step limit")
        break

    # TRANSISTOR RESPONSE
    half = vdd / 2
    ref = measure.edge_times(data["time"], data["ref"], half)
    fb = measure.edge_times(data["time"], data["fb"], half)
    after = fb[fb > step - 4 * settling.T_REF]
    frequency = fit.frequency_at(float(np.interp(step, data["time"], data["vreg"])))
    start = model.ratio_change(after, frequency, 9)
    phase = model.abandoned_phase(fb, frequency, start, start_ratio)
    ref_start = ref[np.argmin(np.abs(ref - start))]
    before = (data["time"] > ref_start - 30 * settling.T_REF) & (data["time"] <= ref_start)
    if data["time"][before][0] - (ref_start - 30 * settling.T_REF) > settling.T_REF:
        raise SimulationError("the run holds fewer than 30 REF cycles before the step")
    ends, means = model.cycle_average(data["time"], data["vctrl"], ref_start - 30 * settling.T_REF, settling.T_REF)
    initial = float(np.mean(means[:30]))
    circuit = model.step_times(ends, means, ref_start, initial=initial)

    # MODEL RESPONSE
    time, vctrl = model.vctrl_step(loop, STEP, duration=AFTER_STEP, phase_cycles=phase)
    model_ends, model_means = model.cycle_average(time, vctrl, 0, settling.T_REF)
    predicted = model.step_times(model_ends, model_means, 0, initial=0)

    print(f"step from {start_ratio * F_REF / 1e6:.3f} to 900 MHz in band {calibration.band}, codes {start_code} "
          f"then {calibration.code}, VCTRL {initial:.4f} to {float(np.mean(means[-10:])):.4f} V")
    print(f"phase left by the modulator {phase:.3f} cycles")
    print(f"rise 10-90%: model {predicted[0] * 1e9:.1f} ns, transistors {circuit[0] * 1e9:.1f} ns")
    print(f"settling 5%: model {predicted[1] * 1e9:.1f} ns, transistors {circuit[1] * 1e9:.1f} ns")
    print(f"step_error_pct = {model.step_error_pct(predicted, circuit):.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--agreement", action="store_true")
    arguments = parser.parse_args()
    corner = corner_from_env()
    vdd = corner.vdd
    ring = Oscillator(corner)

    # CALIBRATION AND OPERATING POINTS
    calibrations, points = operating_points(corner, ring)
    nine = calibrations[9]
    lock_frequency, lock_kv = ring.local(nine.band, nine.vctrl)
    integer_point = Operating(nine.band, nine.vctrl, INTEGER[0] * F_REF, lock_kv, nine.code, nine.kv)
    ratio = FRACTIONAL[0] + FRACTIONAL[1] / 2 ** 20
    fractional_point = Operating(nine.band, nine.vctrl + (ratio - 9) * F_REF / lock_kv, ratio * F_REF, lock_kv,
                                 sequencer.pump_code(nine.kv, ratio, vdd), nine.kv)
    before_step = nine.vctrl - STEP / lock_kv
    low, high = sequencer.accepted_range(vdd)
    if not low <= before_step <= high:
        print(f"note: 880 MHz needs VCTRL {before_step:.3f} V in band {nine.band}, outside {low:.3f} to {high:.3f} V")
    bias = ring.nearest(nine.band, nine.vctrl)

    # BLOCKS
    filter_rc = filter_values(corner)
    everything = points + [integer_point, fractional_point]
    currents, pump_noise = pump(corner, [(point.code, point.vctrl) for point in everything],
                                integer_point.code, integer_point.vctrl)
    gain, pole, regulator_noise = regulator(corner, nine.vctrl, bias)

    # OPERATING POINTS
    print(f"corner {corner.name}, VDD {vdd:g} V, {corner.temp:g} C, accepted range {low:.3f} to {high:.3f} V")
    print(f"filter R {filter_rc[0] / 1e3:.3f} kohm, C1 {filter_rc[1] * 1e12:.2f} pF, C2 {filter_rc[2] * 1e12:.3f} pF")
    print(f"regulator gain {gain:.4f}, pole {pole / 1e6:.2f} MHz, "
          f"ring load {bias.ring_current * 1e3:.3f} mA at {bias.vreg:.3f} V (band {bias.band} at {bias.vctrl:.3f} V)")
    print("band  vctrl/V  f/MHz    Kv/(GHz/V)  stored Kv  code  Icp/uA  fc/MHz  bw/MHz  pm/deg")
    for point, icp in zip(points, currents):
        loop = loop_at(point, icp, filter_rc, gain, pole)
        print(f"{point.band:4d}  {point.vctrl:7.3f}  {point.frequency / 1e6:7.2f}  {point.kv / 1e9:10.3f}  "
              f"{point.stored_kv / 1e9:9.3f}  {point.code:4d}  {icp * 1e6:6.2f}  {model.crossover(loop) / 1e6:6.3f}  "
              f"{model.bandwidth(loop) / 1e6:6.3f}  {model.phase_margin(loop):6.2f}")
    for point, icp in zip(points, currents):
        loop = loop_at(point, icp, filter_rc, gain, pole)
        print(f"kv_ghz_per_v = {point.kv / 1e9:.4f}")
        print(f"icp_ua = {icp * 1e6:.4f}")
        print(f"r_kohm = {filter_rc[0] / 1e3:.4f}")
        print(f"c1_pf = {filter_rc[1] * 1e12:.4f}")
        print(f"c2_pf = {filter_rc[2] * 1e12:.4f}")
        print(f"n = {loop.n:.4f}")
        print(f"bw_mhz = {model.bandwidth(loop) / 1e6:.4f}")
        print(f"pm_deg = {model.phase_margin(loop):.3f}")

    # SETTLING
    integer_loop = loop_at(integer_point, currents[-2], filter_rc, gain, pole)
    fractional_loop = loop_at(fractional_point, currents[-1], filter_rc, gain, pole)
    print(f"settle_us = {model.settling_time(integer_loop, STEP) * 1e6:.4f}")

    # PARAMETERS OF THE MODEL MODULE
    parameter("corner", name=corner.name, vdd=vdd, temp=corner.temp)
    parameter("constants", f_ref=F_REF, reference_floor_dbc=REFERENCE_FLOOR, mash_order=model.mash.ORDER)
    parameter("filter", r=filter_rc[0], c1=filter_rc[1], c2=filter_rc[2])
    parameter("regulator", gain=gain, pole=pole, band=bias.band, vctrl=bias.vctrl, vreg=bias.vreg,
              ring_current=bias.ring_current)
    for (band, vctrl), counted in sorted(ring.points.items()):
        parameter("oscillator", band=band, vctrl=vctrl, frequency=counted.frequency, vreg=counted.vreg,
                  ring_current=counted.ring_current)
    for ratio, calibration in calibrations.items():
        parameter("calibration", ratio=ratio, band=calibration.band, kv=calibration.kv, code=calibration.code,
                  f_middle=calibration.f_middle, vctrl=calibration.vctrl)
    roles = ["range"] * len(points) + ["integer", "fractional"]
    for role, point, icp in zip(roles, everything, currents):
        parameter("point", role=role, band=point.band, vctrl=point.vctrl, frequency=point.frequency, kv=point.kv,
                  code=point.code, stored_kv=point.stored_kv, current=icp)
    parameter("pump_noise_bias", code=integer_point.code, vctrl=integer_point.vctrl)
    for frequency, density in zip(pump_noise.frequency, pump_noise.density):
        parameter("pump_noise", frequency=frequency, density=density)
    for frequency, density in zip(regulator_noise.frequency, regulator_noise.density):
        parameter("regulator_noise", frequency=frequency, density=density)

    # AGREEMENT
    # The step compares responses alone, so the agreement run leaves the noise to the model bench.
    if arguments.agreement:
        agreement(corner, nine, integer_loop)
    else:
        jitter(corner, nine, integer_point.code, {"integer": integer_loop, "fractional": fractional_loop},
               lock_frequency, gain, pump_noise, regulator_noise)
    seconds = sum(resource.getrusage(who).ru_utime for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"CPU time {seconds:.0f} s")


def jitter(corner, nine, code, loops, lock_frequency, gain, pump_noise, regulator_noise):
    """Detector, ring noise and the jitter of the integer and fractional LOOPS at 900 MHz, by source."""
    reset_pulse, detector_jitter = detector(corner, code, nine.vctrl)
    ring_model, _ = ring_noise(corner, nine.band, nine.vctrl, 1 / lock_frequency)
    print(f"detector reset pulse {reset_pulse * 1e12:.1f} ps, edge jitter estimate {detector_jitter * 1e15:.1f} fs")
    parameter("detector", reset_pulse=reset_pulse, jitter=detector_jitter)
    parameter("ring_lock", band=nine.band, vctrl=nine.vctrl, frequency=lock_frequency, nodes=ring_model.nodes)
    for index, values in enumerate(zip(ring_model.sensitivity, ring_model.white, ring_model.flicker)):
        parameter("ring", index=index, sensitivity=values[0], white=values[1], flicker=values[2])
    integer_loop, fractional_loop = loops["integer"], loops["fractional"]
    sources = {}
    for name, loop, fraction in (("integer", integer_loop, 0), ("fractional", fractional_loop, FRACTIONAL[1])):
        sources[name] = model.Sources(
            temperature=corner.temp, reference_floor_dbc=REFERENCE_FLOOR, detector_jitter=detector_jitter,
            pump=pump_noise, pump_duty=model.pump_duty(reset_pulse, F_REF, loop.n * F_REF, fraction),
            regulator=regulator_noise, regulator_gain=gain, ring=ring_model, fractional=bool(fraction))
    integer_jitter = model.jitter_by_source(integer_loop, sources["integer"], integer_loop.n * F_REF)
    fractional_jitter = model.jitter_by_source(fractional_loop, sources["fractional"], fractional_loop.n * F_REF)
    print("source      fractional/ps  integer/ps")
    for name in model.SOURCE_NAMES + ["total"]:
        print(f"{name:10s}  {fractional_jitter[name]:13.3f}  {integer_jitter[name]:10.3f}")
    plot(fractional_loop, sources["fractional"], corner, corner.workdir / "phase_noise.png")
    ring_1mhz = 10 * np.log10(ring_model.phase_noise(1e6))
    print(f"free-running ring L(1 MHz) estimate {ring_1mhz:.1f} dBc/Hz at {lock_frequency / 1e6:.1f} MHz")
    print(f"rj_frac_ps = {fractional_jitter['total']:.4f}")
    print(f"rj_int_ps = {integer_jitter['total']:.4f}")


if __name__ == "__main__":
    bench_main(main, "model")
