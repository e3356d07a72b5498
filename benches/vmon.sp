vmon bench: preset taps and settling through the loop filter, limit thresholds and hysteresis

* SUPPLY
vsupply VDD 0 {vdd}

* CONTROLS
* The sequencer's register outputs through 1 kohm, 100 ps edges. PRE closes at
* 0.5 us onto Vmid, then the taps follow at 10.5 us (low), 20.5 us (high) and
* 30.5 us (Vmid), each held for 10 us, longer than the 512 REF cycles the
* sequencer waits. PRE opens at 40.5 us.
.param edge=100p
.param preset_run=1
vpre pre_source 0 pwl(0 0 0.5u 0 {0.5u+edge} {preset_run*vdd} 40.5u {preset_run*vdd} {40.5u+edge} 0)
vs0 s0_source 0 pwl(0 0 10.5u 0 {10.5u+edge} {vdd} 20.5u {vdd} {20.5u+edge} 0)
vs1 s1_source 0 pwl(0 0 20.5u 0 {20.5u+edge} {vdd} 30.5u {vdd} {30.5u+edge} 0)
rpre pre_source PRE 1k
rs0 s0_source S0 1k
rs1 s1_source S1 1k
cpre PRE 0 5f
cs0 S0 0 5f
cs1 S1 0 5f

* CONTROL VOLTAGE SOURCE
* Only the threshold run drives VCTRL, through 1 kohm into the filter, so the
* ramp lags by 0.1 us (0.1 mV at its slow rate). The preset run parks it at 1 Tohm.
* The threshold run lasts 190 us, past the ramp's end at any supply.
* The ramp passes each limit at 1 mV/us within 20 mV of it and at 50 mV/us elsewhere.
.param low_limit={0.5*vdd}
.param high_limit={0.78*vdd}
.param window=20m
.param margin=50m
.param slow={window*2/1m*1u}
.param fast_outer={(margin-window)/50m*1u}
.param fast_inner={(high_limit-low_limit-2*window)/50m*1u}
.param t1={2u+fast_outer}
.param t2={t1+slow}
.param t3={t2+fast_inner}
.param t4={t3+slow}
.param t5={t4+fast_outer}
.param t6={t5+2u}
.param t7={t6+fast_outer}
.param t8={t7+slow}
.param t9={t8+fast_inner}
.param t10={t9+slow}
.param t11={t10+fast_outer}
vramp ramp 0 pwl(0 {low_limit-margin} 2u {low_limit-margin} {t1} {low_limit-window} {t2} {low_limit+window}
+ {t3} {high_limit-window} {t4} {high_limit+window} {t5} {high_limit+margin} {t6} {high_limit+margin}
+ {t7} {high_limit+window} {t8} {high_limit-window} {t9} {low_limit+window} {t10} {low_limit-window}
+ {t11} {low_limit-margin})
rdrive ramp VCTRL {ternary_fcn(preset_run > 0.5, 1e12, 1k)}

* DEVICE UNDER TEST AND FILTER
xdut VCTRL PRE S0 S1 WHI WLO VDD 0 vmon
xfilter VCTRL 0 lf
cvctrl VCTRL 0 12f

* START
* The preset run starts from a discharged filter, as at power-up. The threshold
* run starts at its ramp's first level.
.ic v(VCTRL)={(1-preset_run)*(low_limit-margin)} v(xfilter.zero)={(1-preset_run)*(low_limit-margin)}

* LOADS
* A logic input and its wire on each flag.
cwhi WHI 0 3f
cwlo WLO 0 3f

.options method=trap
.tran 10n 41u

.control
set num_threads=1

* PRESET RUN
tran 10n 41u 0 10n
let supply = v(VDD)[0]
meas tran middle_v find v(xdut.middle_tap) at=10.4u
meas tran low_v find v(xdut.low_tap) at=20.4u
meas tran high_v find v(xdut.high_tap) at=30.4u
meas tran middle_again_v find v(xdut.middle_tap) at=40.4u
meas tran start_end find v(VCTRL) at=10.4u
meas tran low_end find v(VCTRL) at=20.4u
meas tran high_end find v(VCTRL) at=30.4u
meas tran middle_end find v(VCTRL) at=40.4u
let start_level = middle_v - 1m
let low_level = low_v + 1m
let high_level = high_v - 1m
let middle_level = middle_again_v + 1m
meas tran start_time when v(VCTRL)=$&start_level cross=last from=0.5u to=10.5u
meas tran low_time when v(VCTRL)=$&low_level cross=last from=10.5u to=20.5u
meas tran high_time when v(VCTRL)=$&high_level cross=last from=20.5u to=30.5u
meas tran middle_time when v(VCTRL)=$&middle_level cross=last from=30.5u to=40.5u
meas tran preset_current avg i(vsupply) from=12u to=20u
let settle_start_us = (start_time - 0.5u)*1e6
let settle_low_us = (low_time - 10.5u)*1e6
let settle_high_us = (high_time - 20.5u)*1e6
let settle_middle_us = (middle_time - 30.5u)*1e6
let middle_frac = middle_v/supply
let low_tap_frac = low_v/supply
let high_tap_frac = high_v/supply
let span_v = high_v - low_v
let span_scaled_v = span_v*1.8/supply
let residual_low_mv = (low_end - low_v)*1e3
let residual_high_mv = (high_end - high_v)*1e3
let residual_middle_mv = (middle_end - middle_again_v)*1e3
let preset_power_uw = -preset_current*supply*1e6
print middle_frac low_tap_frac high_tap_frac span_v span_scaled_v
print settle_start_us settle_low_us settle_high_us settle_middle_us
print residual_low_mv residual_high_mv residual_middle_mv preset_power_uw

* THRESHOLD RUN
alterparam preset_run=0
reset
tran 20n 190u 0 20n
let supply = v(VDD)[0]
let half = supply/2
meas tran whi_rise_v find v(VCTRL) when v(WHI)=$&half rise=1
meas tran whi_fall_v find v(VCTRL) when v(WHI)=$&half fall=1
meas tran wlo_rise_v find v(VCTRL) when v(WLO)=$&half fall=1
meas tran wlo_fall_v find v(VCTRL) when v(WLO)=$&half rise=1
meas tran wlo_start find v(WLO) at=1u
meas tran whi_start find v(WHI) at=1u
meas tran idle_current avg i(vsupply) from=1u to=2u
let whi_rise_frac = whi_rise_v/supply
let whi_fall_frac = whi_fall_v/supply
let wlo_rise_frac = wlo_rise_v/supply
let wlo_fall_frac = wlo_fall_v/supply
let whi_hysteresis_mv = (whi_rise_v - whi_fall_v)*1e3
let wlo_hysteresis_mv = (wlo_rise_v - wlo_fall_v)*1e3
let flags_at_start = (wlo_start gt half) & (whi_start lt half)
let idle_power_uw = -idle_current*supply*1e6

print whi_rise_v whi_fall_v whi_rise_frac whi_fall_frac whi_hysteresis_mv
print wlo_rise_v wlo_fall_v wlo_rise_frac wlo_fall_frac wlo_hysteresis_mv
print flags_at_start idle_power_uw
.endc

.end
