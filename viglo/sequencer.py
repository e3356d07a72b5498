"""The start-up sequencer's band search, oscillator gain and pump-code rule, as viglo_seq applies them."""

from dataclasses import dataclass

import numpy as np

F_REF = 100e6
BANDS = 16                   # band 0 fastest, 15 slowest
CODE_AT_UNIT = 64            # pump code for Kv = 1 GHz/V at N + F = 9 and 1.8 V
RATIO_AT_UNIT = 9.0
KV_UNIT = 1e9                # Hz/V
VDD_NOMINAL = 1.8
CODE_MIN, CODE_MAX = 16, 127

# CONTROL WINDOW, fractions of VDD
WINDOW_LOW, WINDOW_HIGH = 0.50, 0.78
MIDDLE = 0.64
TAP_STEP = 0.1               # V at 1.8 V, scales with VDD
GUARD = 0.1                  # V, headroom the specification asks at the temperature ends
DRIFT = 0.06                 # V, VCTRL drift from -40 to 125 C at a fixed band and frequency


class CalibrationError(ValueError):
    """The sequencer ends in CAL_FAIL."""


@dataclass(frozen=True)
class Calibration:
    band: int
    kv: float                # Hz/V, two-point
    code: int
    f_middle: float          # Hz, the band at Vmid
    vctrl: float             # V, predicted lock point


def window(vdd):
    """Ends of the control window, the window monitor's thresholds at this VDD."""
    return WINDOW_LOW * vdd, WINDOW_HIGH * vdd


def preset_taps(vdd):
    """Vmid and the two Kv taps, as the window monitor's ladder gives them."""
    step = TAP_STEP * vdd / VDD_NOMINAL
    middle = MIDDLE * vdd
    return middle, middle - step, middle + step


def accepted_range(vdd, drift=DRIFT):
    """VCTRL range in which a target may stay in the loop: the window less the guard and the drift."""
    if not np.isfinite(drift) or drift < 0:
        raise ValueError(f"drift {drift} V must be a non-negative number")
    low, high = window(vdd)
    low, high = low + GUARD + drift, high - GUARD - drift
    if low >= high:
        raise ValueError(f"no accepted range at {vdd} V with {drift} V of drift")
    return low, high


def band_search(frequency_at_middle, target):
    """Band whose frequency at Vmid is nearest the target.

    A four-step binary search, MSB first, keeps a trial bit while the band still reaches the
    target, which gives the slowest band at or above it. One more count of the next slower band
    then picks the nearer of the two. frequency_at_middle maps a band code to its frequency at Vmid.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if frequency_at_middle(trial) >= target:
            band = trial
    if band == BANDS - 1:
        return band
    above, below = frequency_at_middle(band), frequency_at_middle(band + 1)
    if above < target:
        return band
    return band + 1 if target - below < above - target else band


def kv_two_point(f_low_tap, f_high_tap, v_low_tap, v_high_tap):
    """Oscillator gain from the two preset taps, Hz/V."""
    if not v_high_tap > v_low_tap:
        raise ValueError("taps out of order")
    kv = (f_high_tap - f_low_tap) / (v_high_tap - v_low_tap)
    if not np.isfinite(kv) or kv <= 0:
        raise CalibrationError(f"oscillator gain {kv} Hz/V is not positive")
    return kv


def pump_code(kv, ratio, vdd):
    """Pump code K0 (N + F) / Kv, which holds Icp R Kv / N and so the bandwidth.

    The pump's unit current and the Kv taps are both fractions of VDD, so the logic's code from
    counts, 8192/9 (N + F) / D with D the difference of the two Kv counts, equals this at any VDD.
    """
    if not (np.isfinite(kv) and kv > 0 and np.isfinite(ratio) and ratio > 0 and vdd > 0):
        raise ValueError(f"pump code needs positive Kv, ratio and VDD, not {kv}, {ratio}, {vdd}")
    code = round(CODE_AT_UNIT * (ratio / RATIO_AT_UNIT) * (KV_UNIT / kv) * (VDD_NOMINAL / vdd))
    if not CODE_MIN <= code <= CODE_MAX:
        raise CalibrationError(f"pump code {code} is out of range for Kv = {kv:.3g} Hz/V")
    return code


def place(frequency_at, target, vdd):
    """Band, Kv, the band's frequency at Vmid and the predicted lock point, before any range test.

    frequency_at takes a list of (band, vctrl) points and returns their frequencies in Hz. As in the
    sequencer, the search counts at Vmid only the bands that it visits, one at a time, and then the
    chosen band at the two taps together.
    """
    middle, low_tap, high_tap = preset_taps(vdd)

    def at_middle(band):
        counted = list(frequency_at([(band, middle)]))
        if len(counted) != 1 or not np.isfinite(counted[0]):
            raise ValueError(f"count of band {band} at Vmid gave {counted}, one finite frequency needed")
        return float(counted[0])

    band = band_search(at_middle, target)
    f_middle = at_middle(band)
    f_low, f_high = frequency_at([(band, low_tap), (band, high_tap)])
    kv = kv_two_point(f_low, f_high, low_tap, high_tap)
    return band, kv, f_middle, middle + (target - f_middle) / kv


def accept_margin(vctrl, vdd, drift=DRIFT):
    """Distance (V) of VCTRL from the nearer end of the accepted range, negative outside it."""
    low, high = accepted_range(vdd, drift)
    return min(vctrl - low, high - vctrl)


def calibrate(frequency_at, target, ratio, vdd, drift=DRIFT):
    """Band, Kv, pump code and predicted lock point, as the sequencer finds them."""
    band, kv, f_middle, vctrl = place(frequency_at, target, vdd)
    code = pump_code(kv, ratio, vdd)
    if accept_margin(vctrl, vdd, drift) < 0:
        low, high = accepted_range(vdd, drift)
        raise CalibrationError(
            f"target {target / 1e9:.4f} GHz needs VCTRL {vctrl:.3f} V in band {band}, "
            f"outside the accepted {low:.3f} to {high:.3f} V")
    return Calibration(band=band, kv=kv, code=code, f_middle=f_middle, vctrl=vctrl)
