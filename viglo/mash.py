"""Bit-true model of the MASH 1-1-1 modulator, its noise term and the spectrum comparison."""

import numpy as np
from scipy import signal

BITS = 20
MODULUS = 1 << BITS
ORDER = 3
Y_MIN, Y_MAX = -3, 4

# Every phase spectrum in this module is two-sided, in rad^2/Hz of output phase, so that its
# integral from -Fref/2 to Fref/2 is the phase variance. A one-sided spectrum is twice as large.
SIDES = "two-sided"


def _fraction_inputs(fraction, cycles=None):
    values = np.asarray(fraction)
    if values.ndim == 0:
        if cycles is None:
            raise ValueError("a constant fraction needs a cycle count")
        values = np.full(int(cycles), values)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the fraction must be a non-empty sequence of codes")
    if not np.issubdtype(values.dtype, np.integer):
        if not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ValueError("fraction codes must be integers")
        values = values.astype(np.int64)
    if values.min() < 0 or values.max() >= MODULUS:
        raise ValueError(f"fraction codes must lie in 0 to {MODULUS - 1}")
    return values.astype(np.int64)


def mash(fraction, cycles=None):
    """Output y after each REF edge, as the RTL viglo_mash produces it from reset.

    FRACTION is the code presented at each edge (an array), or a constant with CYCLES edges.
    The pipeline is the RTL's: a registered F, three accumulators each adding the previous
    stage's registered residue, carry delays that line the stages up, and a registered output.
    An edge that loads F = 0 clears every register, as the RTL does.
    """
    codes = _fraction_inputs(fraction, cycles)
    output = np.zeros(codes.size, dtype=np.int64)
    fraction_reg = 0
    residue1 = residue2 = residue3 = 0
    carry1 = carry2 = carry3 = 0
    carry1_d1 = carry1_d2 = carry2_d1 = carry2_d2 = carry3_d1 = carry3_d2 = 0
    y = 0
    mask = MODULUS - 1
    for index, code in enumerate(codes.tolist()):
        if code == 0:
            fraction_reg = residue1 = residue2 = residue3 = 0
            carry1 = carry2 = carry3 = 0
            carry1_d1 = carry1_d2 = carry2_d1 = carry2_d2 = carry3_d1 = carry3_d2 = 0
            y = 0
        else:
            # REGISTER UPDATE, ALL FROM OLD VALUES
            y = (carry1_d2 + carry2_d1 - carry2_d2 + carry3 - 2 * carry3_d1 + carry3_d2)
            carry1_d2, carry1_d1 = carry1_d1, carry1
            carry2_d2, carry2_d1 = carry2_d1, carry2
            carry3_d2, carry3_d1 = carry3_d1, carry3
            sum3 = residue3 + residue2
            sum2 = residue2 + residue1
            sum1 = residue1 + fraction_reg
            carry3, residue3 = sum3 >> BITS, sum3 & mask
            carry2, residue2 = sum2 >> BITS, sum2 & mask
            carry1, residue1 = sum1 >> BITS, sum1 & mask
            fraction_reg = code
        output[index] = y
    return output


def phase(y, fraction):
    """Output phase in radians after each REF edge: 2 pi cumsum(y - F/2^20)."""
    y = np.asarray(y)
    if y.ndim != 1 or y.size == 0:
        raise ValueError("y must be a non-empty sequence")
    if not np.issubdtype(y.dtype, np.integer):
        if not np.all(np.isfinite(y)) or np.any(y != np.round(y)):
            raise ValueError("y must hold integers")
    if np.any(y < Y_MIN) or np.any(y > Y_MAX):
        raise ValueError(f"y must lie in {Y_MIN} to {Y_MAX}")
    codes = _fraction_inputs(fraction, y.size)
    if codes.size != y.size:
        raise ValueError("y and the fraction codes differ in length")
    return 2 * np.pi * np.cumsum(y - codes / MODULUS)


def noise_term(frequency, fref, order=ORDER):
    """Two-sided modulator phase noise referred to the output, rad^2/Hz.

    S(f) = (2 pi)^2 / (12 Fref) [2 sin(pi f / Fref)]^(2 (m - 1)).
    """
    if fref <= 0:
        raise ValueError("fref must be positive")
    frequency = np.asarray(frequency, dtype=float)
    return (2 * np.pi) ** 2 / (12 * fref) * (2 * np.sin(np.pi * frequency / fref)) ** (2 * (order - 1))


def phase_spectrum(theta, fref, segment=1024):
    """Two-sided Welch spectrum of a phase sequence sampled at Fref (Hann, half overlap, no detrend
    beyond the mean of each segment). Returns positive frequencies and rad^2/Hz."""
    theta = np.asarray(theta, dtype=float)
    if theta.ndim != 1 or theta.size < 8 * segment:
        raise ValueError(f"need at least {8 * segment} phase samples")
    if not np.all(np.isfinite(theta)):
        raise ValueError("phase samples must be finite")
    frequency, density = signal.welch(
        theta, fs=fref, window="hann", nperseg=segment, noverlap=segment // 2,
        detrend="constant", return_onesided=False, scaling="density",
    )
    keep = frequency > 0
    return frequency[keep], density[keep]


def psd_error_db(y, fraction, fref=100e6, band=(1e6, 40e6), segment=1024, order=ORDER):
    """Largest deviation in dB of the measured output-phase spectrum of Y from the model term over
    BAND. Returns (largest absolute deviation, signed deviation at that frequency, frequency)."""
    if not 0 < band[0] < band[1] <= fref / 2:
        raise ValueError("the band must lie within 0 to Fref/2")
    theta = phase(y, fraction)
    frequency, density = phase_spectrum(theta, fref, segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < 4:
        raise ValueError("the band holds too few spectrum bins")
    deviation = 10 * np.log10(density[inside] / noise_term(frequency[inside], fref, order))
    worst = int(np.argmax(np.abs(deviation)))
    return float(abs(deviation[worst])), float(deviation[worst]), float(frequency[inside][worst])
