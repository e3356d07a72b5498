pfd bench: pulse widths, transfer near zero, phase monitor, output edges

.param offset=0
.param drift=0

* SUPPLY
vdd VDD 0 {vdd}
vss VSS 0 0

* CLOCKS
* REF and FB come from ideal pulses through the output resistance of a small
* buffer and a wire. FB is REF moved by offset (positive: FB lags, UP pulses),
* and its period is longer by drift, so the offset can sweep in one run.
vref ref_source 0 pulse(0 {vdd} 6n 100p 100p 4.9n 10n)
rref ref_source REF 500
cref REF 0 5f
vfb fb_source 0 pulse(0 {vdd} {6n+offset} 100p 100p 4.9n {10n+drift})
rfb fb_source FB 500
cfb FB 0 5f

* ENABLE
* Released at 0.5 ns, before the first edge of either clock.
ven EN 0 pwl(0 0 0.5n 0 0.6n {vdd})

* DEVICE UNDER TEST
xdut REF FB EN UP UPB DN DNB PHOK VDD VSS pfd

* LOADS
* Pump steering gate and wire on each output, a logic input on PHOK.
cup UP 0 5f
cupb UPB 0 5f
cdn DN 0 5f
cdnb DNB 0 5f
cphok PHOK 0 3f

.options method=trap
.tran 4p 22n

.control
set num_threads=1

* RESULT STORE
* Vectors made before the first analysis stay visible from every later plot.
let offsets = vector(9)
let offsets[0] = 2e-9
let offsets[1] = -2e-9
let offsets[2] = 100e-12
let offsets[3] = -100e-12
let offsets[4] = 0
let offsets[5] = -50e-12
let offsets[6] = -20e-12
let offsets[7] = 20e-12
let offsets[8] = 50e-12
let up_width = vector(9)
let dn_width = vector(9)
let edges = vector(13)
let sweep_offsets = vector(2)
let sweep_offsets[0] = 0.3e-9
let sweep_offsets[1] = -0.3e-9
let sweep_drifts = vector(2)
let sweep_drifts[0] = 20e-12
let sweep_drifts[1] = -20e-12
let thresholds = vector(2)
let phok_settled = vector(2)

* PULSE WIDTHS
* Widths are taken in the second cycle, from the REF edge at 16 ns.
let index = 0
while index < 9
  let current = offsets[index]
  alterparam offset = $&current
  reset
  tran 4p 22n
  let supply = v(VDD)[10]
  let half = supply/2
  let low_level = supply*0.2
  let high_level = supply*0.8
  meas tran up_start when v(UP)=$&half rise=2
  meas tran up_end when v(UP)=$&half fall=2
  meas tran dn_start when v(DN)=$&half rise=2
  meas tran dn_end when v(DN)=$&half fall=2
  let up_width[index] = (up_end - up_start)*1e12
  let dn_width[index] = (dn_end - dn_start)*1e12
  if index = 0
    meas tran up_high avg v(UP) from=17n to=18n
    meas tran upb_low avg v(UPB) from=17n to=18n
    meas tran up_low avg v(UP) from=19n to=22n
    let edges[7] = up_high
    let edges[8] = up_low
    let edges[9] = upb_low
  end
  if index = 4
    meas tran ref_edge when v(REF)=$&half rise=2
    meas tran upb_start when v(UPB)=$&half fall=2
    meas tran dnb_start when v(DNB)=$&half fall=2
    meas tran up_rise trig v(UP) val=$&low_level rise=2 targ v(UP) val=$&high_level rise=2
    meas tran up_fall trig v(UP) val=$&high_level fall=2 targ v(UP) val=$&low_level fall=2
    meas tran upb_rise trig v(UPB) val=$&low_level rise=2 targ v(UPB) val=$&high_level rise=2
    meas tran upb_fall trig v(UPB) val=$&high_level fall=2 targ v(UPB) val=$&low_level fall=2
    meas tran up_peak max v(UP) from=16n to=17n
    meas tran upb_dip min v(UPB) from=16n to=17n
    meas tran supply_current avg i(vdd) from=12n to=22n
    let edges[0] = (up_start - ref_edge)*1e12
    let edges[1] = (upb_start - up_start)*1e12
    let edges[2] = (dnb_start - dn_start)*1e12
    let edges[3] = up_rise*1e12
    let edges[4] = up_fall*1e12
    let edges[5] = upb_rise*1e12
    let edges[6] = upb_fall*1e12
    let edges[11] = up_peak - supply
    let edges[12] = upb_dip
    let edges[10] = -supply_current*supply*1e6
  end
  let index = index + 1
end

* PHASE MONITOR
* Each run sweeps the offset by 20 ps a REF cycle, from 0.3 ns to 2.3 ns of lag
* for UP pulses and of lead for DN pulses. The threshold is the width of the
* pulse whose cycle first pulls PHOK low after 60 ns, where PHOK must still be high.
let index = 0
while index < 2
  let current = sweep_offsets[index]
  alterparam offset = $&current
  let current = sweep_drifts[index]
  alterparam drift = $&current
  reset
  tran 10p 1.05u 0 50p
  let supply = v(VDD)[10]
  let half = supply/2
  meas tran phok_start find v(PHOK) at=60n
  meas tran flip when v(PHOK)=$&half fall=1 from=60n
  let window_start = flip - 10e-9
  if index = 0
    meas tran pulse_start when v(UP)=$&half rise=last from=$&window_start to=$&flip
    meas tran pulse_end when v(UP)=$&half fall=last from=$&window_start to=$&flip
  else
    meas tran pulse_start when v(DN)=$&half rise=last from=$&window_start to=$&flip
    meas tran pulse_end when v(DN)=$&half fall=last from=$&window_start to=$&flip
  end
  let thresholds[index] = (pulse_end - pulse_start)*1e9
  let phok_settled[index] = phok_start/supply
  let index = index + 1
end

* FIGURES
let up_lag2ns_ps = up_width[0]
let dn_lag2ns_ps = dn_width[0]
let up_lead2ns_ps = up_width[1]
let dn_lead2ns_ps = dn_width[1]
let up_lag100ps_ps = up_width[2]
let dn_lag100ps_ps = dn_width[2]
let up_lead100ps_ps = up_width[3]
let dn_lead100ps_ps = dn_width[3]
let reset_up_ps = up_width[4]
let reset_dn_ps = dn_width[4]
let net_m50_ps = up_width[5] - dn_width[5]
let net_m20_ps = up_width[6] - dn_width[6]
let net_0_ps = up_width[4] - dn_width[4]
let net_p20_ps = up_width[7] - dn_width[7]
let net_p50_ps = up_width[8] - dn_width[8]
let gain_ps_per_ps = (net_p50_ps - net_m50_ps)/100
let monotonic = (net_m20_ps gt net_m50_ps) & (net_0_ps gt net_m20_ps) & (net_p20_ps gt net_0_ps) & (net_p50_ps gt net_p20_ps)
let up_delay_ps = edges[0]
let skew_up_ps = edges[1]
let skew_dn_ps = edges[2]
let up_rise_ps = edges[3]
let up_fall_ps = edges[4]
let upb_rise_ps = edges[5]
let upb_fall_ps = edges[6]
let up_high_v = edges[7]
let up_low_v = edges[8]
let upb_low_v = edges[9]
let power_uw = edges[10]
let up_overshoot_v = edges[11]
let upb_undershoot_v = edges[12]
let phok_up_threshold_ns = thresholds[0]
let phok_dn_threshold_ns = thresholds[1]
let phok_high_before_up = phok_settled[0]
let phok_high_before_dn = phok_settled[1]
print up_lag2ns_ps dn_lag2ns_ps up_lead2ns_ps dn_lead2ns_ps
print up_lag100ps_ps dn_lag100ps_ps up_lead100ps_ps dn_lead100ps_ps
print reset_up_ps reset_dn_ps
print net_m50_ps net_m20_ps net_0_ps net_p20_ps net_p50_ps gain_ps_per_ps monotonic
print up_delay_ps skew_up_ps skew_dn_ps up_rise_ps up_fall_ps upb_rise_ps upb_fall_ps
print up_high_v up_low_v upb_low_v up_overshoot_v upb_undershoot_v power_uw
print phok_up_threshold_ns phok_dn_threshold_ns phok_high_before_up phok_high_before_dn
.endc

.end
