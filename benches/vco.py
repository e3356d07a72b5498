#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import measure, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_from_env, preamble, read_wrdata, run  # noqa: E402

TARGET_GHZ = 0.9
BANDS = range(16)
STEPS_PER_CYCLE = 50
SKIP_CYCLES = 3
SETTLE = 8e-9  # the regulator recovers from the start-up current within this time
CYCLES = 12
MIN_CYCLES = 6

# Coarse search settings: the low end runs near threshold and can be as slow as 20 MHz.
SEARCH = {"low": (400e-9, 200e-12), "mid": (40e-9, 20e-12), "high": (12e-9, 8e-12)}

CIRCUIT = """
VSUPPLY vdd 0 {vdd}
VSOURCE source 0 {vlow}
RSOURCE source vctrl 1k
CFILTER vctrl 0 5.4p
RENABLE vdd en 10k
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
XREG vctrl vreg en vdd 0 reg
XVCO vreg b0 b1 b2 b3 clk divck vdd 0 vco
CCLK clk 0 200f
CDIVCK divck 0 8f
.ic v(xvco.ring1)=0
.options method=trap
"""


def point(name, band, vctrl, vdd, tstop, tmax):
    lines = ["reset"]
    lines += [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(4)]
    lines.append(f"alter vsource dc={vctrl:.5f}")
    lines.append(f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}")
    lines.append(f"wrdata {name}.txt v(xvco.ring1) v(vreg) v(clk)")
    return "\n".join(lines) + "\n"


def deck(corner, points):
    body = "".join(point(*item) for item in points)
    return (
        "* oscillator bands at the control window ends\n"
        + preamble(corner)
        + CIRCUIT.format(vdd=corner.vdd, vlow=sequencer.window(corner.vdd)[0])
        + ".control\nset num_threads=1\n"
        + body
        + ".endc\n.end\n"
    )


def frequency(workdir, name, skip, need, vdd=None, start=0.0):
    data = read_wrdata(Path(workdir) / f"{name}.txt", ["ring", "vreg", "clk"])
    half = 0.5 * float(np.mean(data["vreg"]))
    edges = measure.edge_times(data["time"], data["ring"], half, minimum=0)
    edges = edges[edges >= start][skip:]
    if len(edges) < need + 1:
        raise SimulationError(f"{name}: {len(edges)} ring edges after start-up, {need + 1} needed")
    ring = (len(edges) - 1) / (edges[-1] - edges[0])

    # The buffer is AC-coupled, so CLK is checked only where the loop can run.
    if vdd is not None:
        clock = measure.edge_times(data["time"], data["clk"], 0.5 * vdd, minimum=0)
        count = np.count_nonzero((clock > edges[0]) & (clock <= edges[-1]))
        if abs(count - (len(edges) - 1)) > 1:
            raise SimulationError(f"{name}: {count} CLK edges for {len(edges) - 1} ring periods")
    return ring


def main():
    corner = corner_from_env()
    vdd = corner.vdd
    low, high = sequencer.window(vdd)
    ends = {"low": low, "mid": 0.5 * (low + high), "high": high}

    # COARSE SEARCH, BANDS 0 AND 15
    search = []
    for band in (0, 15):
        for end, (tstop, tmax) in SEARCH.items():
            search.append((f"search_{band}_{end}", band, ends[end], vdd, tstop, tmax))
    run(deck(corner, search), "vco_search", corner.workdir)
    coarse = {(item[1], item[0].split("_")[2]): frequency(corner.workdir, item[0], 2, 3) for item in search}

    # Period grows linearly with the switched capacitance, so it is interpolated over the code.
    def period_estimate(band, end):
        fast, slow = 1 / coarse[(0, end)], 1 / coarse[(15, end)]
        return fast + (slow - fast) * band / 15

    # ALL BANDS AT BOTH ENDS
    points = []
    for band in BANDS:
        for end in ("low", "high"):
            period = period_estimate(band, end)
            tmax = period / STEPS_PER_CYCLE
            tstop = SETTLE + period * (SKIP_CYCLES + CYCLES)
            points.append((f"band_{band}_{end}", band, ends[end], vdd, tstop, tmax))
    run(deck(corner, points), "vco_bands", corner.workdir)
    measured = {}
    for name, band, *_ in points:
        end = name.split("_")[2]
        clock_check = vdd if end == "high" else None
        measured[(band, end)] = frequency(corner.workdir, name, SKIP_CYCLES, MIN_CYCLES, clock_check, SETTLE) / 1e9

    # FIGURES
    span = ends["high"] - ends["low"]
    kv = {band: (measured[(band, "high")] - measured[(band, "low")]) / span for band in BANDS}
    overlap = min(
        (measured[(band + 1, "high")] - measured[(band, "low")]) / measured[(band, "low")] * 100
        for band in BANDS if band < 15
    )
    middle = {band: 1e-9 / period_estimate(band, "mid") for band in BANDS}
    chosen = min(BANDS, key=lambda band: abs(middle[band] - TARGET_GHZ))

    print(f"corner {corner.name}, VDD {vdd:g} V, window {ends['low']:.3f} to {ends['high']:.3f} V")
    print("band  f_low/GHz  f_high/GHz  Kv/(GHz/V)  f_mid_estimate/GHz")
    for band in BANDS:
        print(f"{band:4d}  {measured[(band, 'low')]:9.4f}  {measured[(band, 'high')]:10.4f}  "
              f"{kv[band]:10.3f}  {middle[band]:8.3f}")
    print(f"band nearest {TARGET_GHZ} GHz at mid window: {chosen}")
    print(f"f_low_ghz = {measured[(15, 'low')]:.4f}")
    print(f"f_high_ghz = {measured[(0, 'high')]:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"kv_ghz_per_v = {kv[chosen]:.4f}")
    print(f"kv_min_ghz_per_v = {min(kv.values()):.4f}")
    print(f"kv_max_ghz_per_v = {max(kv.values()):.4f}")


if __name__ == "__main__":
    bench_main(main, "vco")
