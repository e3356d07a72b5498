#!/usr/bin/env python3


import numpy as np

from viglo import sequencer
from viglo.spice import SimulationError, bench_main, corner_from_env, measures, preamble, read_wrdata, run

POINTS = 29  # odd, so the middle point is the window centre
CODES = {"min": 32, "max": 127}


def code_sources(code, vdd):
    return "\n".join(f"vcode{bit} i{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7))


def code_alters(code, vdd):
    return "\n".join(f"alter vcode{bit} {vdd if code >> bit & 1 else 0}" for bit in range(7))


def state(up, vdd):
    """Static levels of UP, UPB, DN and DNB: sourcing when UP is set, sinking otherwise."""
    levels = (vdd, 0, 0, vdd) if up else (0, vdd, vdd, 0)
    return "\n".join(f"alter {name} {level}" for name, level in zip(("vup", "vupb", "vdn", "vdnb"), levels))


def deck(corner):
    vdd = corner.vdd
    low, high = sequencer.window(vdd)
    step = (high - low) / (POINTS - 1)
    middle = (low + high) / 2
    lines = [
        "cp bench",
        preamble(corner),
        "xpump up upb dn dnb vctrl en i0 i1 i2 i3 i4 i5 i6 vdd 0 cp",
        f"vsupply vdd 0 {vdd}",
        f"venable en 0 {vdd}",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"vcontrol vctrl 0 {middle}",
        code_sources(64, vdd),
        ".control",
        "option numdgt=7",
        "",
        "* WINDOW SWEEP AT CODE 64",
        state(True, vdd),
        f"dc vcontrol {low} {high + step / 2} {step}",
        "let current = i(vcontrol)",
        "wrdata up.txt current",
        state(False, vdd),
        f"dc vcontrol {low} {high + step / 2} {step}",
        "let current = -i(vcontrol)",
        "wrdata down.txt current",
        "",
        "* CODE RANGE AT THE WINDOW CENTRE",
    ]
    for label, code in CODES.items():
        lines += [
            code_alters(code, vdd),
            state(True, vdd),
            "op",
            f"let up_{label} = i(vcontrol)",
            f"print up_{label}",
            state(False, vdd),
            "op",
            f"let down_{label} = -i(vcontrol)",
            f"print down_{label}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main():
    corner = corner_from_env()
    log = run(deck(corner), "cp", corner.workdir)

    up = read_wrdata(corner.workdir / "up.txt", ["current"])
    down = read_wrdata(corner.workdir / "down.txt", ["current"])
    if len(up["current"]) != POINTS or len(down["current"]) != POINTS:
        raise SimulationError("the window sweep did not give every point")
    if not np.allclose(up["time"], down["time"]):
        raise SimulationError("the up and down sweeps do not share their points")
    mean = (up["current"] + down["current"]) / 2
    if np.any(mean <= 0):
        raise SimulationError("the pump gives no current somewhere in the window")
    mismatch = np.abs(up["current"] - down["current"]) / mean * 100
    centre = mean[POINTS // 2]

    ranges = measures(log, *(f"{direction}_{label}" for label in CODES for direction in ("up", "down")))
    print(f"mismatch_pct = {mismatch.max():.4f}")
    print(f"icp_ua = {centre * 1e6:.4f}")
    for label in CODES:
        print(f"icp_{label}_ua = {(ranges[f'up_{label}'] + ranges[f'down_{label}']) / 2 * 1e6:.4f}")


if __name__ == "__main__":
    bench_main(main, "cp")
