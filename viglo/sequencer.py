"""The start-up sequencer's band search and pump-code rule, as the loop bench applies them."""

import numpy as np

F_REF = 100e6
BANDS = 16
CODE_AT_UNIT = 64            # pump code for Kv = 1 GHz/V at N + F = 9
RATIO_AT_UNIT = 9.0
KV_UNIT = 1e9                # Hz/V
CODE_MIN, CODE_MAX = 1, 127


def window(vdd):
    """Ends of the control window, the window monitor's thresholds at this VDD."""
    return 0.444 * vdd, 0.722 * vdd


def preset_taps(vdd):
    """Vmid and the two Kv taps, Vmid -/+ 0.1 V at 1.8 V, as fractions of VDD."""
    low, high = window(vdd)
    middle = 0.5 * (low + high)
    step = 0.1 * vdd / 1.8
    return middle, middle - step, middle + step


def band_search(frequency_at_middle, target):
    """Four-step binary search over the band bits, MSB first.

    A trial bit stays set while the band still reaches the target at Vmid, so the result is the
    slowest band whose frequency at Vmid is at least the target. frequency_at_middle maps a band
    code to its measured frequency; only the bands visited are read.
    """
    band = 0
    for bit in (8, 4, 2, 1):
        trial = band | bit
        if frequency_at_middle(trial) >= target:
            band = trial
    return band


def kv_two_point(f_low_tap, f_high_tap, v_low_tap, v_high_tap):
    """Oscillator gain from the two preset taps, Hz/V."""
    if v_high_tap <= v_low_tap:
        raise ValueError("taps out of order")
    kv = (f_high_tap - f_low_tap) / (v_high_tap - v_low_tap)
    if not np.isfinite(kv) or kv <= 0:
        raise ValueError(f"oscillator gain {kv} Hz/V is not positive")
    return kv


def pump_code(kv, ratio):
    """Pump code K0 (N + F) / Kv, which holds Icp R Kv / N, and so the bandwidth, constant."""
    code = round(CODE_AT_UNIT * (ratio / RATIO_AT_UNIT) * (KV_UNIT / kv))
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"pump code {code} is out of range for Kv = {kv:.3g} Hz/V")
    return code
