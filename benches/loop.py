"""Closed loop on transistors, integer mode at 900 MHz, from preset codes with a phase error."""

import os

import numpy as np

from viglo import cosim, measure, sequencer
from viglo.spice import ROOT, bench_main, corner_from_env, measures, preamble, read_wrdata, run

N, F = 9, 0
F_TARGET = 900e6
F_REF = sequencer.F_REF
T_REF = 1 / F_REF
PRESET_OFFSET = 0.05         # V above the VCTRL that the calibration predicts
PHASE_ERROR = 2e-9           # REF edge ahead of the FB edge at release
SETTLE_BEFORE_RELEASE = 60e-9
RUN_AFTER_RELEASE = 4.5e-6
STD_CELLS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CLK_LOAD = "200f"

# OSCILLATOR RUNS FOR CALIBRATION

OSCILLATOR_DECK = """\
* short oscillator runs at VCTRL taps, as the sequencer's counts would see them
{preamble}
vsup vdd 0 {vdd}
vctrl ctrl 0 {vmid}
rctrl ctrl vctrl 1k
cctrl vctrl 0 5.4p
ven en 0 {vdd}
xreg vctrl vreg en vdd 0 reg
xvco vreg b0 b1 b2 b3 clk divck vdd 0 vco
cload clk 0 {clk_load}
cdiv divck 0 15f
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
.ic v(xvco.{kick})=0
.options method=trap
.control
set num_threads=1
{runs}
quit
.endc
.end
"""

RUN_TEMPLATE = """\
alter vb0 dc={b0}
alter vb1 dc={b1}
alter vb2 dc={b2}
alter vb3 dc={b3}
alter vctrl dc={vctrl}
tran 20p 50n 0 20p
meas tran t_start_{tag} when v(clk)={half} rise=6
meas tran t_stop_{tag} when v(clk)={half} rise=21
let f_{tag} = 15/(t_stop_{tag}-t_start_{tag})
print f_{tag}
destroy all
"""


def oscillator_frequencies(corner, points, kick):
    """CLK frequency for each (band, vctrl) point, from reg and vco with their real loads."""
    runs = []
    for index, (band, vctrl) in enumerate(points):
        bits = [corner.vdd if band >> bit & 1 else 0 for bit in range(4)]
        runs.append(RUN_TEMPLATE.format(
            b0=bits[0], b1=bits[1], b2=bits[2], b3=bits[3], vctrl=f"{vctrl:.5f}",
            tag=index, half=corner.vdd / 2))
    deck = OSCILLATOR_DECK.format(
        preamble=preamble(corner), vdd=corner.vdd, vmid=points[0][1], clk_load=CLK_LOAD,
        kick=kick, runs="".join(runs))
    log = run(deck, "oscillator", corner.workdir)
    values = measures(log, *[f"f_{index}" for index in range(len(points))])
    return [values[f"f_{index}"] for index in range(len(points))]


def calibrate(corner, kick):
    """Band by binary search at Vmid, then the two-point Kv and the pump code, as the sequencer does."""
    middle, low_tap, high_tap = sequencer.preset_taps(corner.vdd)
    at_middle = oscillator_frequencies(corner, [(band, middle) for band in range(sequencer.BANDS)], kick)
    band = sequencer.band_search(lambda code: at_middle[code], F_TARGET)
    f_low, f_high = oscillator_frequencies(corner, [(band, low_tap), (band, high_tap)], kick)
    kv = sequencer.kv_two_point(f_low, f_high, low_tap, high_tap)
    code = sequencer.pump_code(kv, N + F / 2**20)
    vctrl_lock = middle + (F_TARGET - at_middle[band]) / kv
    return band, kv, code, vctrl_lock


# CLOSED LOOP

LOOP_DECK = """\
* closed loop, integer mode, N = {n}
{preamble}
.include {std_cells}
vsup vdd 0 {vdd}
vlogic vddl 0 {vdd}

* REFERENCE from the clock tree, 100 ps edges through 200 ohm and its wire
vref refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p {ref_high} {t_ref})
rref refsrc ref 200
cref ref 0 20f

* PUMP ENABLE from the sequencer's register
vensrc ensrc 0 pwl(0 0 {t_release} 0 {t_release_end} {vdd})
xenbuf ensrc 0 0 vddl vddl en sky130_fd_sc_hd__buf_1

* STATIC CODES through the register outputs' resistance
{static_codes}

* RATIO FROM THE MODULATOR AND RATIO REGISTER, through kit buffers
{cosim}
{ratio_buffers}

xpll ref en vddl p0 p1 p2 p3 b0 b1 b2 b3 i0 i1 i2 i3 i4 i5 i6 clk fb phok vctrl vreg vdd 0 pll
cload clk 0 {clk_load}

.ic v(vctrl)={vctrl_preset} v(xpll.xlf.{lf_node})={vctrl_preset} v(xpll.xvco.{kick})=0
* reltol of 3e-3 cuts Newton iterations by a third; edge times still resolve to about 1 ps.
.options method=trap reltol=3e-3
.save v(ref) v(fb) v(clk) v(vctrl) v(en) i(vsup)
.control
set num_threads=1
tran 20p {t_stop} 0 20p
wrdata {data} v(ref) v(fb) v(clk) v(vctrl) v(en) i(vsup)
quit
.endc
.end
"""

SIGNALS = ["ref", "fb", "clk", "vctrl", "en", "isup"]


def static_codes(corner, band, code):
    lines = []
    for bit in range(4):
        level = corner.vdd if band >> bit & 1 else 0
        lines.append(f"vb{bit} b{bit}src 0 {level}\nrb{bit} b{bit}src b{bit} 1k")
    for bit in range(7):
        level = corner.vdd if code >> bit & 1 else 0
        lines.append(f"vi{bit} i{bit}src 0 {level}\nri{bit} i{bit}src i{bit} 1k")
    return "\n".join(lines)


def ratio_buffers():
    return "\n".join(
        f"xpbuf{bit} pd{bit} 0 0 vddl vddl p{bit} sky130_fd_sc_hd__buf_1" for bit in range(4))


def loop_deck(corner, vvp, band, code, vctrl_preset, ref_delay, t_release, t_stop, data, kick, lf_node):
    return LOOP_DECK.format(
        n=N, preamble=preamble(corner, ROOT / "circuits/pll.spice"), std_cells=STD_CELLS,
        vdd=corner.vdd, ref_delay=f"{ref_delay:.4e}", ref_high=f"{T_REF / 2 - 100e-12:.4e}",
        t_ref=f"{T_REF:.4e}", t_release=f"{t_release:.4e}", t_release_end=f"{t_release + 100e-12:.4e}",
        static_codes=static_codes(corner, band, code),
        cosim="\n".join(cosim.deck_lines(vvp, ref="ref", fb="fb", en="en", p=[f"pd{bit}" for bit in range(4)], vdd=corner.vdd)),
        ratio_buffers=ratio_buffers(), clk_load=CLK_LOAD, vctrl_preset=f"{vctrl_preset:.5f}",
        kick=kick, lf_node=lf_node, t_stop=f"{t_stop:.4e}", data=data)


def release_timing(corner, vvp, band, code, vctrl_preset, kick, lf_node):
    """A short run with the pump off gives the FB edges; REF is then placed PHASE_ERROR ahead of one."""
    t_stop = SETTLE_BEFORE_RELEASE + 30e-9
    deck = loop_deck(corner, vvp, band, code, vctrl_preset, 0, 1.0, t_stop, "prerun.txt", kick, lf_node)
    run(deck, "prerun", corner.workdir)
    data = read_wrdata(corner.workdir / "prerun.txt", SIGNALS)
    fb_edges = measure.edge_times(data["time"], data["fb"], corner.vdd / 2)
    fb_edge = fb_edges[fb_edges > SETTLE_BEFORE_RELEASE][0]
    ref_edge = fb_edge - PHASE_ERROR
    return ref_edge % T_REF, ref_edge - 3e-9


def plot(data, release, lock_us, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((data["time"] - release) * 1e6, data["vctrl"], linewidth=0.8)
    axis.axvline(lock_us, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from release (us)")
    axis.set_ylabel("VCTRL (V)")
    axis.set_title(f"Closed loop on transistors (schematic), 900 MHz, {corner.name}")
    figure.tight_layout()
    figure.savefig(path)


def main():
    corner = corner_from_env()
    kick = "ring1"
    lf_node = "zero"
    band, kv, code, vctrl_lock = calibrate(corner, kick)
    vctrl_preset = vctrl_lock + PRESET_OFFSET
    vvp = cosim.build(corner.workdir, n=N, f=F)

    ref_delay, t_release = release_timing(corner, vvp, band, code, vctrl_preset, kick, lf_node)
    t_stop = t_release + RUN_AFTER_RELEASE
    run(loop_deck(corner, vvp, band, code, vctrl_preset, ref_delay, t_release, t_stop, "loop.txt", kick, lf_node),
        "loop", corner.workdir, timeout=3000)
    data = read_wrdata(corner.workdir / "loop.txt", SIGNALS)

    half = corner.vdd / 2
    ref_edges = measure.edge_times(data["time"], data["ref"], half)
    fb_edges = measure.edge_times(data["time"], data["fb"], half)
    clk_edges = measure.edge_times(data["time"], data["clk"], half)
    lock_us = measure.lock_time_us(ref_edges, fb_edges, t_release)
    spur = measure.spur_dbc(clk_edges, reference=F_REF, cycles=40)
    supply = np.full_like(data["time"], corner.vdd)
    power = measure.supply_power_mw(data["time"], supply, data["isup"], reference=F_REF, cycles=20)
    plot(data, t_release, lock_us, corner, corner.workdir / "lock_transient.png")

    print(f"band = {band}")
    print(f"kv_ghz_per_v = {kv / 1e9:.4f}")
    print(f"pump_code = {code}")
    print(f"lock_us = {lock_us:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")


if __name__ == "__main__":
    bench_main(main, "loop")
