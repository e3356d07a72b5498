div bench: ratio at every code and across code changes, top frequency, power, delay

* The top frequency of each corner is 1.3 times its fastest ring: 1.8 GHz at
* 1.89 V (ff, -40 C), 1.3 GHz at 1.71 V (ss, 125 C) and 1.5 GHz otherwise.
.param ftop={ternary_fcn(vdd > 1.85, 1.8e9, ternary_fcn(vdd < 1.75, 1.3e9, 1.5e9))}
.param fin={ftop}
.param sweep=1
.param toggle=1
.param offset=1n
.param stop={290/fin}

* SUPPLY
* The divider has its own source so that its current reads alone.
vdd VDD 0 {vdd}
vdrive DRIVE 0 {vdd}

* INPUT CLOCK
* Ideal pulse with 50 ps edges into two kit inverters, the second sized like a
* buffer tap, then 5 fF of wire.
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p {0.5/fin-50p} {1/fin})
xdrive1p clock_mid clock_source DRIVE DRIVE sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1n clock_mid clock_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2p DIVCK clock_mid DRIVE DRIVE sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive2n DIVCK clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
.tran {0.02/fin} {stop}

.control
set num_threads=1

* RESULT STORE
* Case 0 runs at the corner's top frequency, case 1 at 1.3 GHz, cases 2 to 4
* alternate 9 and 10 at 1.3 GHz with the change 2, 5 and 10 ns after FB rises.
let offsets = vector(5)
let offsets[0] = 1e-9
let offsets[1] = 1e-9
let offsets[2] = 2e-9
let offsets[3] = 5e-9
let offsets[4] = 10e-9
let errors = vector(5)*0
let periods = vector(5)*0
let fb_high_min = 100
let ftop_ghz = 0

* RATIO CASES
let case = 0
while case < 5
  let current = offsets[case]
  alterparam offset = $&current
  if case = 1
    alterparam fin = 1.3e9
  end
  if case = 2
    alterparam sweep = 0
    alterparam stop = 150n
  end
  reset
  run
  let supply = v(VDD)[1]
  let half = supply/2
  meas tran clock_a when v(DIVCK)=$&half rise=10
  meas tran clock_b when v(DIVCK)=$&half rise=20
  let input_period = (clock_b - clock_a)/10
  if case = 0
    let ftop_ghz = 1e-9/input_period
  end
  let fb_state = v(FB) gt half
  let count = length(fb_state)
  let steps = fb_state[1,count-1] - fb_state[0,count-2]
  let rising = steps gt 0.5
  let edges = mean(rising)*length(rising)
  * The first three FB periods are start-up and are not judged, and the last
  * edge found is left out so that every measure below has its edge.
  let edge = 4
  let wrong = 0
  let judged = 0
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
      echo wrong period at $&fb_rise s: ratio $&ratio, code $&code
    end
    let high = (fb_fall - fb_rise)*1e9
    if high lt fb_high_min
      let fb_high_min = high
    end
    let judged = judged + 1
    let edge = edge + 1
  end
  let errors[case] = wrong
  let periods[case] = judged
  let case = case + 1
end

* POWER AND DELAY
* 1 GHz with P held at 9, over four FB periods from the fourth edge.
alterparam fin = 1e9
alterparam toggle = 0
alterparam stop = 80n
reset
run
let supply = v(VDD)[1]
let half = supply/2
meas tran fb_rise when v(FB)=$&half rise=4
meas tran fb_end when v(FB)=$&half rise=8
meas tran supply_current avg i(vdd) from=$&fb_rise to=$&fb_end
let window = fb_rise - 1e-9
meas tran clock_edge when v(DIVCK)=$&half rise=1 from=$&window

* FIGURES
let div_ratio_errors = errors[0] + errors[1] + errors[2] + errors[3] + errors[4]
let div_errors_top = errors[0]
let div_errors_1g3 = errors[1]
let div_errors_offset = errors[2] + errors[3] + errors[4]
let div_periods_judged = periods[0] + periods[1] + periods[2] + periods[3] + periods[4]
let div_fmax_ok_ghz = 0
if errors[1] = 0
  let div_fmax_ok_ghz = 1.3
end
if errors[0] + errors[1] = 0
  let div_fmax_ok_ghz = ftop_ghz
end
let div_ftop_ghz = ftop_ghz
let div_power_uw = -supply_current*supply*1e6
let div_delay_ps = (fb_rise - clock_edge)*1e12
let div_fb_high_min_ns = fb_high_min
print div_ratio_errors div_errors_top div_errors_1g3 div_errors_offset div_periods_judged
print div_fmax_ok_ghz div_ftop_ghz div_power_uw div_delay_ps div_fb_high_min_ns
.endc

.end
