#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from viglo import oscillator, sequencer  # noqa: E402
from viglo.spice import SimulationError, bench_main, corner_at, corner_from_env, measures, preamble, run, subcircuit  # noqa: E402

TEMPERATURES = {"cold": -40.0, "hot": 125.0}
MARGIN = 1.3                 # the divider must count to this times the fastest ring
FASTEST_BOUNDS = (1e9, 6e9)  # Hz, band 0 at the window's top
SLOWEST_BOUNDS = (0.02e9, 1.2e9)  # Hz, band 15 at the window's bottom
HALVINGS = 2                 # first tries at half, then a quarter, of a top frequency that miscounts
RESOLUTION = 1.02            # the search stops when the lowest wrong and highest correct are this close
SEARCH_STEPS = 6             # geometric bisections, enough for 2 to 1 down to RESOLUTION
PHASES = (0.15, 0.5, 0.85)               # of an FB period at P = 9, where P changes after FB rises
SWEEP_PERIODS = 290          # input periods that step P through every code, two FB periods each
TOGGLE_PERIODS = 240         # input periods of P alternating between 9 and 10
STEPS_PER_PERIOD = 50
POWER_FREQUENCY = 1e9        # Hz, with P held at 9
POWER_STOP = 80e-9           # s
INPUT_TEMP = 125.0           # C, where the input pmos leaks most with its gate at VBUF
INPUT_VDD = 1.89             # V

CIRCUIT = """\
.param fin=@fin@
.param sweep=@sweep@
.param toggle=@toggle@
.param offset=@offset@

* SUPPLY
* The divider has its own source so that its current reads alone.
vdd VDD 0 {vdd}
* The divider tap runs on VBUF, 0.78 of VDD under the buffer's load.
vdrive DRIVE 0 {0.78*vdd}

* INPUT CLOCK
* Ideal pulse with 50 ps edges into two kit inverters on the buffer rail, the
* second sized like the buffer's divider tap, then 5 fF of wire.
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p {0.5/fin-50p} {1/fin})
xdrive1p clock_mid clock_source DRIVE DRIVE sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrive1n clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive2p DIVCK clock_mid DRIVE DRIVE sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrive2n DIVCK clock_mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cdivck DIVCK 0 5f

* RATIO SOURCE
* A counter clocked by the rising FB edge, its second bit delayed by offset.
* With sweep high, P = count[4:1] steps through every code, two FB periods
* each. With sweep low, P alternates between 9 and 10 every two FB periods
* (or stays at 9 with toggle low). Every change comes offset after a rising FB
* edge, through 500 ohm.
.model adc_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model tff_next d_tff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model tff_offset d_tff(clk_delay={offset} rise_delay=1p fall_delay=1p ic=0)
.model and_fast d_and(rise_delay=1p fall_delay=1p)
.model or_fast d_or(rise_delay=1p fall_delay=1p)
.model not_fast d_inverter(rise_delay=1p fall_delay=1p)
vone one_a 0 {vdd}
vsweep sweep_a 0 {sweep*vdd}
vtoggle toggle_a 0 {toggle*vdd}
afb [FB one_a sweep_a toggle_a] [fb_d one_d sweep_d toggle_d] adc_half
acount0 one_d fb_d NULL NULL count0 count0_b tff_next
acount1 one_d count0_b NULL NULL count1 count1_b tff_offset
acount2 one_d count1_b NULL NULL count2 count2_b tff_next
acount3 one_d count2_b NULL NULL count3 count3_b tff_next
acount4 one_d count3_b NULL NULL count4 count4_b tff_next
asweep_b sweep_d sweep_b_d not_fast
aflip [count1 toggle_d] flip and_fast
aflip_b flip flip_b not_fast
ap3 [count4 sweep_b_d] p3_d or_fast
ap2 [count3 sweep_d] p2_d and_fast
ap1s [count2 sweep_d] p1_sweep and_fast
ap1t [flip sweep_b_d] p1_toggle and_fast
ap1 [p1_sweep p1_toggle] p1_d or_fast
ap0s [count1 sweep_d] p0_sweep and_fast
ap0t [flip_b sweep_b_d] p0_toggle and_fast
ap0 [p0_sweep p0_toggle] p0_d or_fast
aratio [p3_d p2_d p1_d p0_d] [p3_source p2_source p1_source p0_source] dac_rail
rp0 p0_source P0 500
rp1 p1_source P1 500
rp2 p2_source P2 500
rp3 p3_source P3 500

* DEVICE UNDER TEST
xdut DIVCK P0 P1 P2 P3 FB VDD 0 div

* LOAD
* pfd input 5 fF, logic sampler 3 fF, 60 um of wire 6 fF.
cfb FB 0 14f

.options method=trap
.control
set num_threads=1
tran @step@ @stop@ 0 @step@
let supply = v(VDD)[1]
let half = supply/2
"""

# The first three FB periods are start-up and are not judged, and the last edge found is
# left out so that every measure has its edge.
RATIO_CHECK = """\
meas tran clock_a when v(DIVCK)=$&half rise=10
meas tran clock_b when v(DIVCK)=$&half rise=20
let input_period = (clock_b - clock_a)/10
let fb_state = v(FB) gt half
let count = length(fb_state)
let steps = fb_state[1,count-1] - fb_state[0,count-2]
let edges = mean(steps gt 0.5)*length(steps)
let edge = 4
let wrong = 0
let judged = 0
let fb_high_min = 100
while edge < edges - 1
  meas tran fb_rise when v(FB)=$&half rise=$&edge
  let next = edge + 1
  meas tran fb_next when v(FB)=$&half rise=$&next
  meas tran fb_fall when v(FB)=$&half fall=1 from=$&fb_rise
  meas tran bit0 find v(P0) at=$&fb_rise
  meas tran bit1 find v(P1) at=$&fb_rise
  meas tran bit2 find v(P2) at=$&fb_rise
  meas tran bit3 find v(P3) at=$&fb_rise
  let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half)
  let expected = code + (code lt 4)*(4 - code)
  let ratio = (fb_next - fb_rise)/input_period
  if abs(ratio - expected) gt 0.2
    let wrong = wrong + 1
  end
  let high = (fb_fall - fb_rise)*1e9
  if high lt fb_high_min
    let fb_high_min = high
  end
  let judged = judged + 1
  let edge = edge + 1
end
let input_ghz = 1e-9/input_period
print wrong judged input_ghz fb_high_min
.endc
.end
"""

POWER_CHECK = """\
meas tran fb_rise when v(FB)=$&half rise=4
meas tran fb_end when v(FB)=$&half rise=8
meas tran supply_current avg i(vdd) from=$&fb_rise to=$&fb_end
let window = fb_rise - 1e-9
meas tran clock_edge when v(DIVCK)=$&half rise=1 from=$&window
let power_uw = -supply_current*supply*1e6
let delay_ps = (fb_rise - clock_edge)*1e12
print power_uw delay_ps
.endc
.end
"""

INPUT_CHECK = """\
* DIVCK held at the tap's high level, VBUF, 0.78 of VDD under the buffer's load
vdd VDD 0 {vdd}
vdivck DIVCK 0 {0.78*vdd}
vratio RATIO 0 0
xdut DIVCK RATIO RATIO RATIO RATIO FB VDD 0 div
cfb FB 0 14f

.control
set num_threads=1
op
let input_ua = abs(@@device@[id])*1e6
print input_ua
.endc
.end
"""


def input_device(netlist):
    """ngspice name of the divider's input pmos, XINP1, found in the div cell of NETLIST."""
    for line in subcircuit(netlist, "div").splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].lower() == "xinp1" and "pfet" in fields[5].lower():
            return f"m.xdut.xinp1.m{fields[5].lower()}"
    raise SimulationError("no pmos XINP1 in the div cell")


def input_current(corner):
    """Static current (A) of the input pmos with DIVCK at VBUF, at INPUT_TEMP and INPUT_VDD."""
    hot = corner_at(corner, INPUT_TEMP, "input", INPUT_VDD)
    device = input_device(Path(corner.netlist).read_text())
    text = "div input pmos\n" + preamble(hot) + INPUT_CHECK.replace("@device@", device)
    return measures(run(text, "input", hot.workdir), "input_ua")["input_ua"] * 1e-6


def header_at(corner, temp, name):
    """The corner at another temperature: a copy of its model header with the .temp line changed."""
    return corner_at(corner, temp, name)


def deck(corner, frequency, periods, check, sweep=1, toggle=1, offset=None):
    # A swept P changes half the shortest FB period after FB rises, unless told otherwise.
    offset = 2 / frequency if offset is None else offset
    text = CIRCUIT
    for key, value in (("fin", frequency), ("sweep", sweep), ("toggle", toggle), ("offset", offset),
                       ("step", 1 / (STEPS_PER_PERIOD * frequency)), ("stop", periods / frequency)):
        text = text.replace(f"@{key}@", f"{value:.6g}")
    return "div bench\n" + preamble(corner) + text + check


def miscounts(corner, name, frequency, periods=SWEEP_PERIODS, **sources):
    """FB periods whose length differs from the ratio latched at their start, and the periods judged."""
    log = run(deck(corner, frequency, periods, RATIO_CHECK, **sources), name, corner.workdir)
    values = measures(log, "wrong", "judged", "input_ghz")
    if values["judged"] < 10:
        raise SimulationError(f"{name}: only {values['judged']:.0f} FB periods to judge")
    if abs(values["input_ghz"] * 1e9 / frequency - 1) > 0.01:
        raise SimulationError(f"{name}: DIVCK ran at {values['input_ghz']:.3f} GHz for {frequency / 1e9:.3f}")
    return int(values["wrong"]), int(values["judged"])


def ring(corner, name, band, vctrl, bounds):
    return oscillator.measure(corner, [(band, vctrl)], name, bounds=[bounds])[0].frequency


def highest_correct(counts, top):
    """Highest frequency below a miscounting TOP at which COUNTS(name, frequency) holds, and the lowest that fails.

    The search halves the frequency until it counts, then bisects geometrically, a fixed number of
    steps at most. It returns zero as the highest when no frequency down to the last halving counts.
    """
    if not top > 0:
        raise ValueError(f"top frequency {top} Hz is not positive")
    wrong, right = top, 0.0
    for index in range(HALVINGS):
        if counts(f"sweep_half_{index}", wrong / 2):
            right = wrong / 2
            break
        wrong /= 2
    if not right:
        return 0.0, wrong
    for index in range(SEARCH_STEPS):
        if wrong / right <= RESOLUTION:
            break
        middle = math.sqrt(wrong * right)
        if counts(f"sweep_search_{index}", middle):
            right = middle
        else:
            wrong = middle
    return right, wrong


def at_temperature(corner, label, temp):
    hot = header_at(corner, temp, label)
    low, high = sequencer.window(corner.vdd)
    fastest = ring(hot, "ring_fastest", 0, high, FASTEST_BOUNDS)
    slowest = ring(hot, "ring_slowest", sequencer.BANDS - 1, low, SLOWEST_BOUNDS)
    top = MARGIN * fastest

    sweep_errors, judged = miscounts(hot, "sweep_top", top)
    offset_errors = 0
    for index, phase in enumerate(PHASES):
        wrong, count = miscounts(hot, f"offset_{index}", top, TOGGLE_PERIODS, sweep=0, offset=phase * 9 / top)
        offset_errors += wrong
        judged += count
    slow_errors, count = miscounts(hot, "sweep_slowest", slowest)
    judged += count

    # A lowest wrong frequency of zero means that nothing tried miscounted.
    if sweep_errors + offset_errors == 0:
        highest, lowest_wrong = top, 0.0
    else:
        highest, lowest_wrong = highest_correct(lambda name, frequency: miscounts(hot, name, frequency)[0] == 0, top)

    print(f"ring_fastest_{label}_ghz = {fastest / 1e9:.4f}")
    print(f"ring_slowest_{label}_ghz = {slowest / 1e9:.4f}")
    print(f"div_ftop_{label}_ghz = {top / 1e9:.4f}")
    print(f"div_errors_top_{label} = {sweep_errors}")
    print(f"div_errors_offset_{label} = {offset_errors}")
    print(f"div_errors_slowest_{label} = {slow_errors}")
    print(f"div_periods_judged_{label} = {judged}")
    print(f"div_fmax_ok_{label}_ghz = {highest / 1e9:.4f}")
    print(f"div_fmin_wrong_{label}_ghz = {lowest_wrong / 1e9:.4f}")
    return sweep_errors + offset_errors + slow_errors


def main():
    corner = corner_from_env()
    errors = sum(at_temperature(corner, label, temp) for label, temp in TEMPERATURES.items())

    log = run(deck(corner, POWER_FREQUENCY, POWER_STOP * POWER_FREQUENCY, POWER_CHECK, sweep=0, toggle=0),
              "power", corner.workdir)
    values = measures(log, "power_uw", "delay_ps")
    print(f"div_input_static_ua = {input_current(corner) * 1e6:.3f}")
    print(f"div_errors = {errors}")
    print(f"div_power_uw = {values['power_uw']:.2f}")
    print(f"div_delay_ps = {values['delay_ps']:.2f}")


if __name__ == "__main__":
    bench_main(main, "div")
