"""Phase-domain model of the loop: transfer functions, margins, step settling and noise by source.

Phase noise is kept as L(f), the single-sideband density in rad^2/Hz (two-sided phase spectrum),
and jitter is twice its integral, as viglo.jitter computes it.
"""

from dataclasses import dataclass
from functools import cached_property
from math import factorial

import control
import numpy as np
from scipy import signal
from scipy.optimize import brentq

from viglo import mash, sequencer
from viglo.jitter import rms_jitter_ps

BOLTZMANN = 1.380649e-23
F_REF = 100e6
PADE_ORDER = 6
JITTER_BAND = (10e3, 50e6)


@dataclass
class Loop:
    """Measured loop parameters at one operating point (SI units, Kv in Hz/V of VCTRL)."""

    icp: float
    r: float
    c1: float
    c2: float
    kv: float
    n: float
    f_ref: float = F_REF
    regulator_pole: float | None = None   # Hz, VREG/VCTRL with unity DC gain
    delay: float | None = None            # s, detector sampling delay, Tref/2 when None

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kv", "n", "f_ref"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or not np.isfinite(value) or value <= 0:
                raise ValueError(f"loop parameter {name} = {value!r} must be a positive number")
        if self.regulator_pole is not None and not (np.isfinite(self.regulator_pole) and self.regulator_pole > 0):
            raise ValueError(f"regulator pole {self.regulator_pole!r} Hz must be positive")
        if self.delay is None:
            self.delay = 0.5 / self.f_ref
        if not (np.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"detector delay {self.delay!r} s must not be negative")


# TRANSFER FUNCTIONS

def filter_impedance(loop):
    """Z(s) of R in series with C1, both across C2, in ohms."""
    total = loop.c1 + loop.c2
    pole_time = loop.r * loop.c1 * loop.c2 / total
    return control.tf([loop.r * loop.c1, 1], [total * pole_time, total, 0])


def regulator(loop):
    if loop.regulator_pole is None:
        return control.tf([1], [1])
    return control.tf([1], [1 / (2 * np.pi * loop.regulator_pole), 1])


def sampling_delay(loop):
    if loop.delay == 0:
        return control.tf([1], [1])
    numerator, denominator = control.pade(loop.delay, PADE_ORDER)
    return control.tf(numerator, denominator)


def oscillator(loop):
    """Output phase (rad) per volt of VCTRL: 2 pi Kv H_reg(s) / s."""
    return regulator(loop) * control.tf([2 * np.pi * loop.kv], [1, 0])


def open_loop(loop):
    """L(s) = Icp/(2 pi) Z(s) 2 pi Kv H_reg(s) / s / N, with the detector's sampling delay."""
    detector = control.tf([loop.icp / (2 * np.pi)], [1])
    divider = control.tf([1], [loop.n])
    return detector * filter_impedance(loop) * oscillator(loop) * divider * sampling_delay(loop)


def closed_loop(loop):
    """G(s), normalised so that G(0) = 1: output phase over N times reference phase."""
    return control.feedback(open_loop(loop), 1)


def error_transfer(loop):
    """1 - G(s) = 1 / (1 + L(s)), which shapes every source inside the loop filter's output."""
    return control.feedback(control.tf([1], [1]), open_loop(loop))


def response(system, frequency):
    """Complex response of a transfer function at FREQUENCY (Hz)."""
    return np.asarray(system(2j * np.pi * np.asarray(frequency, dtype=float)), dtype=complex)


# LOOP FIGURES

def _sweep(loop):
    return np.logspace(np.log10(loop.f_ref) - 5, np.log10(loop.f_ref), 4001)


def crossover(loop):
    """Frequency (Hz) where |L| falls through 1."""
    system = open_loop(loop)
    frequency = _sweep(loop)
    magnitude = np.abs(response(system, frequency))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falls.size == 0:
        raise ValueError("the open loop never falls through unity gain below Fref")
    low, high = frequency[falls[0]], frequency[falls[0] + 1]
    return brentq(lambda f: abs(response(system, f)) - 1, low, high, xtol=1e-6)


def phase_margin(loop):
    """Phase margin (deg) of the open loop at its crossover."""
    # Phase is unwrapped from low frequency, where a type-II loop sits at -180 deg, so that an
    # unstable loop shows a negative margin rather than wrapping to a large positive one.
    frequency = np.geomspace(loop.f_ref * 1e-5, crossover(loop), 2001)
    phase = np.unwrap(np.angle(response(open_loop(loop), frequency)))
    phase += 2 * np.pi * np.round((-np.pi - phase[0]) / (2 * np.pi))
    return float(180 + np.degrees(phase[-1]))


def bandwidth(loop):
    """Closed-loop -3 dB frequency (Hz): where |G| falls through 1/sqrt(2) after its peak."""
    system = closed_loop(loop)
    frequency = _sweep(loop)
    magnitude = np.abs(response(system, frequency))
    level = 1 / np.sqrt(2)
    peak = int(np.argmax(magnitude))
    falls = np.flatnonzero((magnitude[peak:-1] >= level) & (magnitude[peak + 1:] < level))
    if falls.size == 0:
        raise ValueError("the closed loop does not fall 3 dB below Fref")
    index = peak + falls[0]
    return brentq(lambda f: abs(response(system, f)) - level, frequency[index], frequency[index + 1], xtol=1e-6)


def peaking_db(loop):
    magnitude = np.abs(response(closed_loop(loop), _sweep(loop)))
    return 20 * np.log10(magnitude.max())


# STEP RESPONSE
# A step is summed from the partial fractions of H(s) / s after the powers of s common to its
# numerator and denominator are cancelled. The phase error keeps the loop's double zero at the
# origin against the frequency ramp's double pole, and a state-space step that carries both loses
# most of its digits. It put the settling time up to 2.4% off and made it move with the BLAS
# thread count.

def _coefficients(system, scale):
    """Numerator and denominator of SYSTEM in p = s scale, so that time runs in units of SCALE (s)
    and the coefficients stay near unity."""
    numerator = np.atleast_1d(np.squeeze(system.num[0][0])).astype(float)
    denominator = np.atleast_1d(np.squeeze(system.den[0][0])).astype(float)
    numerator = numerator * scale ** -np.arange(numerator.size - 1, -1, -1.0)
    denominator = denominator * scale ** -np.arange(denominator.size - 1, -1, -1.0)
    return numerator / denominator[0], denominator / denominator[0]


def _step(system, time, scale=1e-6):
    numerator, denominator = _coefficients(system, scale)
    numerator = np.trim_zeros(numerator, "f")
    if numerator.size == 0:
        return np.zeros_like(time)
    denominator = np.append(denominator, 0.0)
    while numerator[-1] == 0 and denominator[-1] == 0:
        numerator, denominator = numerator[:-1], denominator[:-1]
    residues, poles, direct = signal.residue(numerator, denominator)
    if np.any(direct != 0):
        raise ValueError("the step response of an improper system holds an impulse")

    # r / (p - pole)^k gives r t^(k-1) / (k-1)! exp(pole t). The sum is taken elementwise
    # rather than as a matrix product, so that no threaded BLAS call can reorder it.
    moment = np.asarray(time, dtype=float) / scale
    output = np.zeros(moment.shape, dtype=complex)
    power = 0
    for index, (residue, pole) in enumerate(zip(residues, poles)):
        power = power + 1 if index and pole == poles[index - 1] else 1
        output += residue * moment ** (power - 1) / factorial(power - 1) * np.exp(pole * moment)
    return output.real


def _time_grid(loop, duration):
    step = min(1 / loop.f_ref / 20, duration / 2000)
    return np.arange(0, duration + step / 2, step)


def phase_error_step(loop, step_hz, duration=10e-6):
    """Output phase error (rad) after a step of STEP_HZ in the output frequency target.

    The error is (1 - G) applied to the target's phase ramp 2 pi step / s^2.
    """
    time = _time_grid(loop, duration)
    system = error_transfer(loop) * control.tf([2 * np.pi * step_hz], [1, 0])
    return time, _step(system, time)


def settling_time(loop, step_hz, tolerance_deg=5.0, duration=10e-6):
    """Time (s) after which the output phase error stays within TOLERANCE_DEG."""
    time, error = phase_error_step(loop, step_hz, duration)
    outside = np.flatnonzero(np.abs(error) > np.radians(tolerance_deg))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= time.size - 1 - time.size // 10:
        raise ValueError(f"phase error still above {tolerance_deg} deg near the end of {duration * 1e6:g} us")
    return float(time[last + 1])


def vctrl_step(loop, step_hz, duration=6e-6, phase_cycles=0.0):
    """Change of VCTRL (V) after a step of STEP_HZ in the output frequency target, together with a
    step of PHASE_CYCLES oscillator cycles in the target phase.

    The output frequency follows G, so VCTRL = G / H_reg / Kv times the target frequency
    step / s + phase_cycles, where G / H_reg = L' / (1 + L' H_reg) with L' the open loop less
    the regulator.
    """
    time = _time_grid(loop, duration)
    forward = open_loop(loop) / regulator(loop)
    target = control.tf([phase_cycles / loop.kv, step_hz / loop.kv], [1])
    return time, _step(control.feedback(forward, regulator(loop)) * target, time)


def cycle_average(time, value, start, period):
    """Mean of VALUE over each whole period from START; returns the period ends and the means."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly and both must be finite")
    if period <= 0:
        raise ValueError("period must be positive")
    cycles = int(np.floor((time[-1] - start) / period + 1e-9))
    if start < time[0] or cycles < 2:
        raise ValueError("fewer than two whole periods after the start")
    ends = start + period * np.arange(1, cycles + 1)
    integral = np.concatenate(([0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    at = np.interp(np.concatenate(([start], ends)), time, integral)
    return ends, np.diff(at) / period


def step_times(time, value, start, initial=None, settle_fraction=0.05, final_points=10):
    """10 to 90% rise time and settling time to SETTLE_FRACTION of the step, both in s from START.

    TIME and VALUE are samples after a step at START (cycle means, for example). The final value
    is the mean of the last FINAL_POINTS samples, the initial value the last sample at or before
    START unless INITIAL is given.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < final_points + 3:
        raise ValueError("step data must be 1-D of one length with enough samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly and both must be finite")
    if initial is None:
        before = np.flatnonzero(time <= start)
        if before.size == 0:
            raise ValueError("no sample at or before the step")
        initial = value[before[-1]]
    final = float(np.mean(value[-final_points:]))
    span = final - initial
    if span == 0:
        raise ValueError("the step does not move the value")
    after = time > start
    progress = (value[after] - initial) / span
    moments = time[after]

    def first_crossing(level):
        index = np.flatnonzero(progress >= level)
        if index.size == 0:
            raise ValueError(f"the response never reaches {level:.0%} of its step")
        i = index[0]
        if i == 0:
            return moments[0]
        fraction = (level - progress[i - 1]) / (progress[i] - progress[i - 1])
        return moments[i - 1] + fraction * (moments[i] - moments[i - 1])

    rise = first_crossing(0.9) - first_crossing(0.1)
    outside = np.flatnonzero(np.abs(progress - 1) > settle_fraction)
    if outside.size and outside[-1] >= progress.size - final_points:
        raise ValueError("the response is still outside its settling band among the final samples")
    settle = (moments[outside[-1] + 1] if outside.size else moments[0]) - start
    return float(rise), float(settle)


def ratio_change(feedback_edges, frequency, ratio):
    """Time (s) of the FB edge that starts the final run of periods of RATIO oscillator cycles.

    FEEDBACK_EDGES are FB rising edges (s) and FREQUENCY the oscillator's (Hz), near enough to
    round each FB period to its whole count of cycles. The divider takes a new ratio at an FB
    edge, so this is where a step to an integer ratio reaches the loop.
    """
    edges = np.asarray(feedback_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("FB edges must be finite, increasing, three or more")
    if not (frequency > 0 and ratio >= 1):
        raise ValueError("frequency and ratio must be positive")
    counts = np.rint(np.diff(edges) * frequency).astype(int)
    other = np.flatnonzero(counts != ratio)
    if other.size == 0:
        raise ValueError(f"every FB period holds {ratio} cycles, so the step is not in the data")
    if other[-1] >= counts.size - 3:
        raise ValueError(f"FB periods still differ from {ratio} cycles at the end of the data")
    return float(edges[other[-1] + 1])


def abandoned_phase(feedback_edges, frequency, start, ratio, periods=128):
    """Phase (oscillator cycles) that a modulator leaves behind when it stops at START.

    The divider's counts over the last PERIODS FB periods before START, less RATIO, accumulate
    to the modulator's phase. Its value at START, less its mean over those periods, is the phase
    step that the loop sees when the ratio becomes an integer and the modulator clears. A
    positive value means FB arrives late, as after a step up in frequency.
    """
    edges = np.asarray(feedback_edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("FB edges must be finite and increasing")
    if not (frequency > 0 and ratio > 0 and periods >= 8):
        raise ValueError("frequency and ratio must be positive, with eight periods or more")
    last = np.flatnonzero(np.isclose(edges, start, rtol=0, atol=1e-12))
    if last.size != 1 or last[0] < periods:
        raise ValueError(f"START must be one of the FB edges with {periods} periods before it")
    window = edges[last[0] - periods:last[0] + 1]
    counts = np.rint(np.diff(window) * frequency)
    phase = np.cumsum(counts - ratio)
    return float(phase[-1] - np.mean(phase))


def step_error_pct(model_times, circuit_times):
    """Larger relative difference (%) of the model's (rise, settle) times against the circuit's."""
    model_times = np.asarray(model_times, dtype=float)
    circuit_times = np.asarray(circuit_times, dtype=float)
    if model_times.shape != (2,) or circuit_times.shape != (2,):
        raise ValueError("rise and settling time expected from each side")
    if not (np.all(np.isfinite(model_times)) and np.all(np.isfinite(circuit_times))) or np.any(circuit_times <= 0):
        raise ValueError("step times must be finite and the circuit's positive")
    return float(np.max(np.abs(model_times - circuit_times) / circuit_times) * 100)


# NOISE SOURCES

@dataclass
class Spectrum:
    """A measured density (unit^2/Hz, one-sided) at increasing frequencies, interpolated in log-log."""

    frequency: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.density = np.asarray(self.density, dtype=float)
        if self.frequency.ndim != 1 or self.frequency.shape != self.density.shape or self.frequency.size < 2:
            raise ValueError("a spectrum needs 1-D frequency and density arrays of one length")
        if not (np.all(np.isfinite(self.frequency)) and np.all(np.isfinite(self.density))):
            raise ValueError("a spectrum holds NaN or infinity")
        if self.frequency[0] <= 0 or np.any(np.diff(self.frequency) <= 0) or np.any(self.density <= 0):
            raise ValueError("a spectrum needs positive, increasing frequencies and positive densities")

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        if frequency.min() < self.frequency[0] * (1 - 1e-9) or frequency.max() > self.frequency[-1] * (1 + 1e-9):
            raise ValueError(
                f"spectrum given from {self.frequency[0]:g} to {self.frequency[-1]:g} Hz, "
                f"asked from {frequency.min():g} to {frequency.max():g} Hz")
        return np.exp(np.interp(np.log(frequency), np.log(self.frequency), np.log(self.density)))


@dataclass
class Ring:
    """Free-running ring phase noise from its impulse sensitivity and device noise.

    sensitivity holds the output phase shift per injected charge (rad/C, Gamma / q_max) at equally
    spaced phases of one node's cycle; white and flicker hold the noise current density into that
    node at the same phases (A^2/Hz, and the coefficient K of K/f in A^2). Every node of the ring
    is taken to be alike.
    """

    sensitivity: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    nodes: int = 3

    def __post_init__(self):
        self.sensitivity = np.asarray(self.sensitivity, dtype=float)
        self.white = np.asarray(self.white, dtype=float)
        self.flicker = np.asarray(self.flicker, dtype=float)
        if self.sensitivity.ndim != 1 or self.sensitivity.size < 4 \
                or self.white.shape != self.sensitivity.shape or self.flicker.shape != self.sensitivity.shape:
            raise ValueError("sensitivity and noise samples must be 1-D, of one length, at least four")
        if not all(np.all(np.isfinite(array)) for array in (self.sensitivity, self.white, self.flicker)):
            raise ValueError("sensitivity or noise samples hold NaN or infinity")
        if np.any(self.white < 0) or np.any(self.flicker < 0) or self.nodes < 1:
            raise ValueError("noise densities must not be negative and the ring needs a node")

    def white_weight(self):
        """Mean of (Gamma/q_max)^2 i^2 over the cycle: white noise folds in from every harmonic."""
        return float(np.mean(self.sensitivity ** 2 * self.white))

    def flicker_weight(self):
        """(Mean of Gamma i / q_max)^2 for the flicker coefficient: only the mean upconverts slow noise."""
        return float(np.mean(self.sensitivity * np.sqrt(self.flicker)) ** 2)

    def phase_noise(self, frequency):
        """L(f) in rad^2/Hz, nodes (white + flicker / f) / (2 (2 pi f)^2)."""
        frequency = np.asarray(frequency, dtype=float)
        current = self.white_weight() + self.flicker_weight() / frequency
        return self.nodes * current / (2 * (2 * np.pi * frequency) ** 2)


@dataclass
class Sources:
    """Noise of every block at one operating point, as measured or stated."""

    temperature: float                      # C
    reference_floor_dbc: float = -150.0     # L of the 100 MHz reference, flat
    detector_jitter: float = 0.0            # s rms per REF cycle, white
    pump: Spectrum | None = None            # A^2/Hz at the pump output with both currents on
    pump_duty: float = 0.0                  # fraction of each REF cycle with the pump's sources on
    regulator: Spectrum | None = None       # V^2/Hz at VREG with a quiet VCTRL
    regulator_gain: float = 1.0             # VREG/VCTRL at low frequency
    ring: Ring | None = None
    fractional: bool = False
    mash_order: int = mash.ORDER


SOURCE_NAMES = ["reference", "detector", "pump", "resistor", "regulator", "mash", "ring"]


def gated(spectrum, duty, frequency):
    """Density of a noise current that flows a fraction DUTY of each REF cycle.

    The gate's mean passes slow noise as duty^2, while white noise folds in from every harmonic of
    the gate and keeps duty times its level. The white level is the spectrum's highest point.
    """
    density = spectrum(frequency)
    white = spectrum.density[-1]
    return duty ** 2 * np.clip(density - white, 0, None) + duty * white


def noise_by_source(loop, sources, frequency):
    """L(f) at the output (rad^2/Hz) of every source, a dict by name, at FREQUENCY (Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies must be positive and increase strictly")
    if not 0 <= sources.pump_duty <= 1:
        raise ValueError(f"pump duty {sources.pump_duty} lies outside 0 to 1")
    omega = 2 * np.pi * frequency
    g = response(closed_loop(loop), frequency)
    e = response(error_transfer(loop), frequency)
    to_output = np.abs(loop.n * g) ** 2
    vco_per_volt = np.abs(response(oscillator(loop), frequency)) ** 2
    noise = {}

    # REFERENCE AND DETECTOR, at the detector input
    noise["reference"] = 10 ** (sources.reference_floor_dbc / 10) * to_output
    detector_phase = 2 * np.pi * loop.f_ref * sources.detector_jitter
    noise["detector"] = detector_phase ** 2 / loop.f_ref * to_output

    # PUMP, gated by the fraction of the cycle its sources conduct
    if sources.pump is not None:
        input_phase = gated(sources.pump, sources.pump_duty, frequency) * (2 * np.pi / loop.icp) ** 2 / 2
        noise["pump"] = input_phase * to_output
    else:
        noise["pump"] = np.zeros_like(frequency)

    # FILTER RESISTOR, 4kTR in series with C1, seen at VCTRL across C2
    thermal = 4 * BOLTZMANN * (sources.temperature + 273.15) * loop.r
    divider = np.abs(loop.c1 / (1j * omega * loop.r * loop.c1 * loop.c2 + loop.c1 + loop.c2)) ** 2
    noise["resistor"] = thermal * divider * vco_per_volt * np.abs(e) ** 2 / 2

    # REGULATOR, VREG noise through Kv per volt of VREG
    if sources.regulator is not None:
        kv_vreg = loop.kv / sources.regulator_gain
        noise["regulator"] = sources.regulator(frequency) * (kv_vreg / frequency) ** 2 * np.abs(e) ** 2 / 2
    else:
        noise["regulator"] = np.zeros_like(frequency)

    # MODULATOR, referred to the output through G
    if sources.fractional:
        noise["mash"] = mash.noise_term(frequency, loop.f_ref, sources.mash_order) * np.abs(g) ** 2
    else:
        noise["mash"] = np.zeros_like(frequency)

    # RING
    if sources.ring is not None:
        noise["ring"] = sources.ring.phase_noise(frequency) * np.abs(e) ** 2
    else:
        noise["ring"] = np.zeros_like(frequency)
    return noise


def jitter_by_source(loop, sources, carrier, points=600):
    """RMS jitter (ps) from 10 kHz to 50 MHz for every source and for their sum ('total')."""
    frequency = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), points)
    frequency[[0, -1]] = JITTER_BAND
    noise = noise_by_source(loop, sources, frequency)
    floor = 1e-30   # rad^2/Hz, keeps a silent source finite in dB
    jitter = {name: rms_jitter_ps(frequency, 10 * np.log10(density + floor), carrier)
              for name, density in noise.items()}
    total = sum(noise.values())
    jitter["total"] = float(rms_jitter_ps(frequency, 10 * np.log10(total + floor), carrier))
    return jitter


def pump_duty(reset_pulse, f_ref, carrier=None, fraction=0, cycles=1 << 14):
    """Mean fraction of a REF cycle that the pump conducts: the reset pulse, and in fractional mode
    the mean spread of FB about REF that the bit-true MASH gives (in periods of CARRIER)."""
    if reset_pulse < 0 or f_ref <= 0:
        raise ValueError("reset pulse and reference frequency must be positive")
    spread = 0.0
    if fraction:
        if carrier is None or carrier <= 0:
            raise ValueError("a fractional duty needs the carrier frequency")
        theta = mash.phase(mash.mash(fraction, cycles), fraction)[64:]
        spread = float(np.mean(np.abs(theta - theta.mean()))) / (2 * np.pi) / carrier
    return min(1.0, (reset_pulse + spread) * f_ref)


# OPERATING POINTS FROM THE FITTED PARAMETERS
# A point is set up as the model bench sets up its own, from viglo.model_parameters alone. Without
# a band, the calibration at the nearest integer ratio gives the band, the predicted lock VCTRL and
# the stored Kv of the pump code. Kv is the band curve's slope at that VCTRL, and a fractional part
# moves VCTRL by its frequency over that Kv. With a band, the point sits where that band's curve
# gives the output frequency, as the bench's points at the ends of the accepted range do.

SETTLING_STEP = 20e6                                    # Hz, in-band step ending at the point
SETTLING_TOLERANCE = 5.0                                # deg of output phase
NOISE_FREQUENCIES = np.logspace(3, np.log10(F_REF / 2), 400)   # Hz, offsets of OperatingPoint.noise_dbc_hz
VCTRL_SLACK = 1e-9                                      # V, a range end found again by the inverse curve


def corner_parameters(corner, parameters=None):
    # The generated file is read only here, so the bench can import this module without it.
    if parameters is None:
        from viglo.model_parameters import PARAMETERS as parameters
    if corner not in parameters:
        raise ValueError(f"no fitted parameters for corner {corner!r}, only for {', '.join(parameters)}")
    return parameters[corner]


def band_curve(fitted, band):
    if band not in fitted["bands"]:
        raise ValueError(f"band {band} was not calibrated in the model run, only bands "
                         f"{', '.join(str(key) for key in sorted(fitted['bands']))}")
    return np.poly1d(fitted["bands"][band]["curve"])


# Pump current (A), and whether it comes from the fit rather than a pump run. The pump runs set
# VCTRL to 10 uV, so a point that rounds to a run's code and VCTRL takes that run's current.
def pump_current(fitted, code, vctrl):
    pump = fitted["pump"]
    for setting in pump["settings"]:
        if setting["code"] == code and f"{setting['vctrl']:.5f}" == f"{vctrl:.5f}":
            return setting["current"], False
    fit = pump["fit"]
    return code * (fit["unit"] + fit["slope"] * (vctrl - fit["vctrl"])), True


class OperatingPoint:
    # Loop figures are computed when first asked for, since settling and jitter take longest.

    def __init__(self, corner, output_hz, fractional, fraction_code, band, vctrl_v, kv_hz_per_v,
                 pump_code, pump_current_a, pump_current_fitted, loop, sources):
        self.corner = corner
        self.output_hz = output_hz                      # Hz, N + F times Fref
        self.fractional = fractional
        self.fraction_code = fraction_code              # F in 2^-20, 0 in integer mode
        self.band = band
        self.vctrl_v = vctrl_v
        self.kv_hz_per_v = kv_hz_per_v                  # of VCTRL
        self.pump_code = pump_code
        self.pump_current_a = pump_current_a
        self.pump_current_fitted = pump_current_fitted
        self.loop = loop
        self.sources = sources

    def __repr__(self):
        mode = "fractional" if self.fractional else "integer"
        return (f"OperatingPoint({self.corner}, {self.output_hz / 1e6:.4f} MHz {mode}, band {self.band}, "
                f"VCTRL {self.vctrl_v:.4f} V, Kv {self.kv_hz_per_v / 1e9:.4f} GHz/V, code {self.pump_code})")

    @cached_property
    def crossover_hz(self):
        return crossover(self.loop)

    @cached_property
    def bandwidth_hz(self):
        return bandwidth(self.loop)

    @cached_property
    def phase_margin_deg(self):
        return phase_margin(self.loop)

    @cached_property
    def settling_s(self):
        return settling_time(self.loop, SETTLING_STEP, SETTLING_TOLERANCE)

    # rms from 10 kHz to 50 MHz, by source and in total
    @cached_property
    def jitter_by_source_s(self):
        jitter = jitter_by_source(self.loop, self.sources, self.loop.n * self.loop.f_ref)
        return {name: float(value) * 1e-12 for name, value in jitter.items()}

    @cached_property
    def jitter_s(self):
        return self.jitter_by_source_s["total"]

    @cached_property
    def noise_dbc_hz(self):
        return self.phase_noise_dbc_hz(NOISE_FREQUENCIES)

    @property
    def noise_frequency_hz(self):
        return NOISE_FREQUENCIES

    def phase_noise_dbc_hz(self, frequency):
        # L(f) by source and in total, where a silent source (the MASH in integer mode) reads -inf
        noise = noise_by_source(self.loop, self.sources, frequency)
        noise["total"] = sum(noise.values())
        with np.errstate(divide="ignore"):
            return {name: 10 * np.log10(density) for name, density in noise.items()}


# The point at OUTPUT_HZ (Hz) at CORNER (tt, ss or ff). FRACTIONAL defaults to whether N + F has a
# fractional part in 20 bits. BAND puts the point on that band's curve instead of at the nearest
# calibration. PARAMETERS stands in for the generated file's dictionary.
def operating_point(corner, output_hz, fractional=None, band=None, parameters=None):
    fitted = corner_parameters(corner, parameters)
    f_ref, vdd = fitted["f_ref"], fitted["vdd"]
    if not (np.isfinite(output_hz) and output_hz > 0):
        raise ValueError(f"output frequency {output_hz!r} Hz must be positive")
    ratio = output_hz / f_ref

    # MODE AND 20-BIT FRACTION
    whole = int(np.floor(ratio))
    fraction_code = int(round((ratio - whole) * mash.MODULUS)) % mash.MODULUS
    if fractional is None:
        fractional = fraction_code != 0
    if fractional and fraction_code == 0:
        raise ValueError(f"{output_hz / 1e6:g} MHz has no fractional part in 20 bits; use integer mode")
    if not fractional and fraction_code != 0:
        raise ValueError(f"{output_hz / 1e6:g} MHz is not a whole multiple of {f_ref / 1e6:g} MHz for integer mode")

    # BAND, VCTRL AND KV
    if band is None:
        nearest = int(np.floor(ratio + 0.5))
        if nearest not in fitted["calibrations"]:
            raise ValueError(f"no calibration at ratio {nearest}, only at "
                             f"{', '.join(str(key) for key in sorted(fitted['calibrations']))}")
        calibration = fitted["calibrations"][nearest]
        band = calibration["band"]
        curve = band_curve(fitted, band)
        kv = float(curve.deriv()(calibration["vctrl"]))
        vctrl = calibration["vctrl"] + (ratio - nearest) * f_ref / kv
    else:
        curve = band_curve(fitted, band)
        low, high = sequencer.accepted_range(vdd)
        low, high = low - VCTRL_SLACK, high + VCTRL_SLACK
        if not curve(low) <= output_hz <= curve(high):
            raise ValueError(f"band {band} gives {curve(low) / 1e6:.2f} to {curve(high) / 1e6:.2f} MHz "
                             f"in the accepted range, not {output_hz / 1e6:.4f} MHz")
        vctrl = brentq(lambda v: curve(v) - output_hz, low, high, xtol=1e-15)
        kv = float(curve.deriv()(vctrl))
    if not kv > 0:
        raise ValueError(f"band {band} at {vctrl:.4f} V has a Kv of {kv:.4g} Hz/V")
    low, high = sequencer.accepted_range(vdd)
    if not low - VCTRL_SLACK <= vctrl <= high + VCTRL_SLACK:
        raise ValueError(f"{output_hz / 1e6:.4f} MHz needs VCTRL {vctrl:.4f} V in band {band}, "
                         f"outside the accepted {low:.3f} to {high:.3f} V")

    # PUMP
    code = sequencer.pump_code(fitted["bands"][band]["kv"], ratio, vdd)
    current, fitted_current = pump_current(fitted, code, vctrl)

    # LOOP AND NOISE SOURCES
    loop = Loop(icp=current, r=fitted["filter"]["r"], c1=fitted["filter"]["c1"], c2=fitted["filter"]["c2"],
                kv=kv, n=ratio, f_ref=f_ref, regulator_pole=fitted["regulator"]["pole"])
    pump, regulator_noise, ring = fitted["pump"], fitted["regulator"]["noise"], fitted["ring"]
    sources = Sources(
        temperature=fitted["temperature"], reference_floor_dbc=fitted["reference_floor_dbc"],
        detector_jitter=fitted["detector"]["jitter"],
        pump=Spectrum(pump["noise"]["frequency"], pump["noise"]["density"]),
        pump_duty=pump_duty(fitted["detector"]["reset_pulse"], f_ref, loop.n * f_ref, fraction_code),
        regulator=Spectrum(regulator_noise["frequency"], regulator_noise["density"]),
        regulator_gain=fitted["regulator"]["gain"],
        ring=Ring(ring["sensitivity"], ring["white"], ring["flicker"], ring["nodes"]),
        fractional=fractional, mash_order=fitted["mash_order"])
    return OperatingPoint(corner, output_hz, fractional, fraction_code, band, vctrl, kv, code, current,
                          fitted_current, loop, sources)
