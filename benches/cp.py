#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, preamble, read_wrdata, run  # noqa: E402

POINTS = 29                  # odd, so the middle point is the window centre
FLOOR, TOP = sequencer.CODE_MIN, sequencer.CODE_MAX
TARGETS = {"0g7": (0.7e9, 7), "0g9": (0.9e9, 9), "1g0": (1.0e9, 10)}   # label: (Hz, N)

START_CODES = (FLOOR, TOP)
START_STOP = 12e-6           # s
START_FINAL = 1e-6           # s, the last stretch that gives the final current
START_TOLERANCE = 0.01
RELEASE = 0.2e-6             # s, EN rises here
EDGE = 100e-12               # s
REGISTER_RESISTANCE = 1e3    # ohm, the sequencer's register outputs


def code_sources(code, vdd):
    lines = []
    for bit in range(7):
        lines.append(f"vcode{bit} code_source{bit} 0 {vdd if code >> bit & 1 else 0}")
        lines.append(f"rcode{bit} code_source{bit} i{bit} {REGISTER_RESISTANCE}")
    return "\n".join(lines)


def code_alters(code, vdd):
    return "\n".join(f"alter vcode{bit} {vdd if code >> bit & 1 else 0}" for bit in range(7))


def state(up, vdd):
    """Static levels of UP, UPB, DN and DNB: sourcing when UP is set, sinking otherwise."""
    levels = (vdd, 0, 0, vdd) if up else (0, vdd, vdd, 0)
    return "\n".join(f"alter {name} {level}" for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels))


def steering(up, vdd):
    levels = (vdd, 0, 0, vdd) if up else (0, vdd, vdd, 0)
    return "\n".join(f"{name} {node} 0 {level}" for name, node, level in
                     zip(("vup", "vupb", "vdn", "vdnb"), ("up", "upb", "dn", "dnb"), levels))


def calibrated_codes(corner):
    """Pump code that the sequencer's rule picks at each target, on this corner's oscillator runs,
    and a message for each target where it ends in CAL_FAIL. The three calibrations share their runs.
    """
    ring = oscillator.Ring(corner, "calibration")
    codes, failures = {}, []
    for label, (target, ratio) in TARGETS.items():
        try:
            codes[label] = oscillator.calibrate(corner, target, ratio, ring=ring).code
        except sequencer.CalibrationError as failure:
            failures.append(f"calibration at {target / 1e9:g} GHz ends in CAL_FAIL: {failure}")
    return codes, failures


def sweep_deck(corner, codes):
    vdd = corner.vdd
    low, high = sequencer.window(vdd)
    step = (high - low) / (POINTS - 1)
    lines = [
        "cp bench: window sweeps",
        preamble(corner),
        "xpump up upb dn dnb vctrl en i0 i1 i2 i3 i4 i5 i6 vdd 0 cp",
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        steering(True, vdd),
        f"vcontrol vctrl 0 {(low + high) / 2}",
        code_sources(FLOOR, vdd),
        ".control",
        "option numdgt=7",
    ]
    for label, code in codes.items():
        lines += [
            "",
            f"* CODE {code}",
            code_alters(code, vdd),
            state(True, vdd),
            f"dc vcontrol {low} {high + step / 2} {step}",
            "let current = i(vcontrol)",
            f"wrdata up_{label}.txt current",
            state(False, vdd),
            f"dc vcontrol {low} {high + step / 2} {step}",
            "let current = -i(vcontrol)",
            f"wrdata down_{label}.txt current",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def start_deck(corner, code, up):
    vdd = corner.vdd
    low, high = sequencer.window(vdd)
    direction = "up" if up else "down"
    sign = "" if up else "-"
    return "\n".join([
        f"cp bench: bias start, code {code}, {direction}",
        preamble(corner),
        "xpump up upb dn dnb vctrl en i0 i1 i2 i3 i4 i5 i6 vdd 0 cp",
        f"vsupply vdd 0 {vdd}",
        f"venable enable_source 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})",
        f"renable enable_source en {REGISTER_RESISTANCE}",
        steering(up, vdd),
        f"vcontrol vctrl 0 {(low + high) / 2}",
        code_sources(code, vdd),
        # Trap rings from step to step on the current of the source that holds VCTRL.
        ".options method=gear",
        ".control",
        "option numdgt=7",
        f"tran 2n {START_STOP} 0 10n",
        f"let current = {sign}i(vcontrol)",
        f"wrdata start_{direction}_{code}.txt current",
        ".endc",
        ".end",
        "",
    ])


def window_mismatch(up, down):
    """Largest |up - down| over the window, in percent of the mean of the two at that point."""
    if len(up) != POINTS or len(down) != POINTS:
        raise SimulationError("the window sweep did not give every point")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise SimulationError("the pump gives no current somewhere in the window")
    return float(np.max(np.abs(up - down) / mean) * 100), float(mean[POINTS // 2])


def start_time(time, current):
    """Time after RELEASE at which the current last lies outside 1% of its final value."""
    final = np.mean(current[time >= time[-1] - START_FINAL])
    if not final > 0:
        raise SimulationError(f"final pump current {final} A is not positive")
    outside = np.flatnonzero(np.abs(current - final) > START_TOLERANCE * final)
    if outside.size == 0 or time[outside[-1]] < RELEASE:
        raise SimulationError("the pump current never left its final value after EN")
    if time[outside[-1]] > time[-1] - START_FINAL:
        raise SimulationError("the pump current has not settled by the end of the run")
    return float(time[outside[-1]] - RELEASE)


def main():
    corner = corner_from_env()
    calibrated, failures = calibrated_codes(corner)
    codes = {"floor": FLOOR, **calibrated, "top": TOP}

    run(sweep_deck(corner, codes), "cp_sweep", corner.workdir)
    mismatch, centre = {}, {}
    for label in codes:
        up = read_wrdata(corner.workdir / f"up_{label}.txt", ["current"])
        down = read_wrdata(corner.workdir / f"down_{label}.txt", ["current"])
        if not np.allclose(up["time"], down["time"]):
            raise SimulationError(f"code {codes[label]}: the up and down sweeps do not share their points")
        mismatch[label], centre[label] = window_mismatch(up["current"], down["current"])

    start = {}
    for code in START_CODES:
        for up in (True, False):
            direction = "up" if up else "down"
            run(start_deck(corner, code, up), f"cp_start_{direction}_{code}", corner.workdir)
            data = read_wrdata(corner.workdir / f"start_{direction}_{code}.txt", ["current"])
            start[code, direction] = start_time(data["time"], data["current"])

    print(f"mismatch_pct = {max(mismatch.values()):.4f}")
    for label, code in codes.items():
        print(f"code_{label} = {code}")
        print(f"mismatch_{label}_pct = {mismatch[label]:.4f}")
        print(f"icp_{label}_ua = {centre[label] * 1e6:.4f}")
    for (code, direction), value in start.items():
        print(f"start_{direction}_{code}_us = {value * 1e6:.4f}")
    print(f"bias_start_us = {max(start.values()) * 1e6:.4f}")

    # The other codes are still measured and printed, but a target without a code fails the bench.
    if failures:
        raise SimulationError("; ".join(failures))


if __name__ == "__main__":
    bench_main(main, "cp")
