bufreg bench: current, supply rejection, load step, start from EN and the pair's headroom through a droop of the buffer rail

.param ripple=0
.param freq=1e6
.param light=0.1m
.param nominal=0.12m
.param heavy=0.3m
.param step_top=0.3m
.param droop=0.09

* NOMINAL LOAD
* The nominal, ripple, step and start copies draw their load through an
* ammeter, so the load is read back. Every copy carries the 8 fF of wire
* from the regulator to the oscillator.
vsupply_nominal VDD_NOMINAL 0 {vdd}
ren_nominal VDD_NOMINAL EN_NOMINAL 1k
xnominal VBUF_NOMINAL EN_NOMINAL VDD_NOMINAL 0 bufreg
cwire_nominal VBUF_NOMINAL 0 8f
vsense_nominal VBUF_NOMINAL LOAD_NOMINAL 0
iload_nominal LOAD_NOMINAL 0 {nominal}

* RIPPLE COPIES
* The lightest and the heaviest buffer load, each with its own supply, which
* carries the sine when ripple is set. EN follows the supply through 1 kohm.
vsupply_light VDD_LIGHT 0 dc {vdd} sin({vdd} {ripple} {freq})
ren_light VDD_LIGHT EN_LIGHT 1k
xlight VBUF_LIGHT EN_LIGHT VDD_LIGHT 0 bufreg
cwire_light VBUF_LIGHT 0 8f
vsense_light VBUF_LIGHT LOAD_LIGHT 0
iload_light LOAD_LIGHT 0 {light}

vsupply_heavy VDD_HEAVY 0 dc {vdd} sin({vdd} {ripple} {freq})
ren_heavy VDD_HEAVY EN_HEAVY 1k
xheavy VBUF_HEAVY EN_HEAVY VDD_HEAVY 0 bufreg
cwire_heavy VBUF_HEAVY 0 8f
vsense_heavy VBUF_HEAVY LOAD_HEAVY 0
iload_heavy LOAD_HEAVY 0 {heavy}

* LOAD STEP
* 0.1 to 0.3 mA at 2 us with a 1 ns edge.
vsupply_step VDD_STEP 0 {vdd}
ren_step VDD_STEP EN_STEP 1k
xstep VBUF_STEP EN_STEP VDD_STEP 0 bufreg
cwire_step VBUF_STEP 0 8f
vsense_step VBUF_STEP LOAD_STEP 0
iload_step LOAD_STEP 0 pwl(0 {light} 2u {light} 2.001u {step_top})

* START FROM EN
* VDD is up and the ladder settled. EN rises at 1 us through the logic's
* 1 kohm. The buffer's current is near zero until VBUF is up, so this copy
* carries a resistor set to the nominal load at the nominal copy's VBUF.
vsupply_start VDD_START 0 {vdd}
ven_start EN_START_SOURCE 0 pwl(0 0 1u 0 1.001u {vdd})
ren_start EN_START_SOURCE EN_START 1k
cen_start EN_START 0 5f
xstart VBUF_START EN_START VDD_START 0 bufreg
cwire_start VBUF_START 0 8f
vsense_start VBUF_START LOAD_START 0
rload_start LOAD_START 0 12k

* SUPPLY DROOP
* VDD falls by 90 mV in 1 ns at 2 us, while the reference lags behind its
* filter. Both input devices must stay in saturation at either load.
vsupply_droop_light VDD_DROOP_LIGHT 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd-droop})
ren_droop_light VDD_DROOP_LIGHT EN_DROOP_LIGHT 1k
xdroop_light VBUF_DROOP_LIGHT EN_DROOP_LIGHT VDD_DROOP_LIGHT 0 bufreg
cwire_droop_light VBUF_DROOP_LIGHT 0 8f
iload_droop_light VBUF_DROOP_LIGHT 0 {light}

vsupply_droop_heavy VDD_DROOP_HEAVY 0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd-droop})
ren_droop_heavy VDD_DROOP_HEAVY EN_DROOP_HEAVY 1k
xdroop_heavy VBUF_DROOP_HEAVY EN_DROOP_HEAVY VDD_DROOP_HEAVY 0 bufreg
cwire_droop_heavy VBUF_DROOP_HEAVY 0 8f
iload_droop_heavy VBUF_DROOP_HEAVY 0 {heavy}

.options method=trap

.control
set num_threads=1
* VALUES KEPT ACROSS ANALYSES
let ok = vector(1)
let ok[0] = 1
let load_store = vector(1)
let nominal_store = vector(1)
let heavy_store = vector(1)
let own_current_ma = vector(1)
let step_dip_mv = vector(1)
let start_error_mv = vector(1)
let ripple_100khz_mv = vector(1)
let ripple_1mhz_mv = vector(1)
let ripple_20mhz_mv = vector(1)
let ripple_100mhz_mv = vector(1)

* OPERATING POINT
op
let supply = v(VDD_NOMINAL)
let vbuf_v = v(VBUF_NOMINAL)
let vbuf_ratio = vbuf_v/supply
let load_nominal_ma = 1e3*i(vsense_nominal)
let load_light_ma = 1e3*i(vsense_light)
let load_heavy_ma = 1e3*i(vsense_heavy)
let own_nominal_ma = -1e3*i(vsupply_nominal)-load_nominal_ma
let own_heavy_ma = -1e3*i(vsupply_heavy)-load_heavy_ma
let own_light_ma = -1e3*i(vsupply_light)-load_light_ma
let vbuf_light_v = v(VBUF_LIGHT)
let vbuf_heavy_v = v(VBUF_HEAVY)
let load_store[0] = vbuf_v/0.12e-3
let nominal_store[0] = vbuf_v
let heavy_store[0] = vbuf_heavy_v
print vbuf_v vbuf_ratio vbuf_light_v vbuf_heavy_v
print load_nominal_ma load_light_ma load_heavy_ma
print own_nominal_ma own_light_ma own_heavy_ma
if abs(vbuf_ratio-0.80) > 0.01
  echo "check failed: VBUF is not within 0.01 of 0.80 VDD"
  let ok[0] = 0
end
if abs(load_nominal_ma-0.12) > 1e-3 or abs(load_light_ma-0.1) > 1e-3 or abs(load_heavy_ma-0.3) > 1e-3
  echo "check failed: a load current is not as set"
  let ok[0] = 0
end
let own_current_ma[0] = own_nominal_ma
if own_heavy_ma > own_nominal_ma
  let own_current_ma[0] = own_heavy_ma
end

* STEP, START AND DROOP
alter rload_start resistance=$&load_store
save all @m.xdroop_light.xmf.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroop_light.xmi.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroop_heavy.xmf.msky130_fd_pr__nfet_01v8[vdsat] @m.xdroop_heavy.xmi.msky130_fd_pr__nfet_01v8[vdsat]
tran 1n 8u 0 2n
meas tran step_before avg v(VBUF_STEP) from=1.8u to=2u
meas tran step_low min v(VBUF_STEP) from=2u to=4u
meas tran step_after avg v(VBUF_STEP) from=7.5u to=8u
let step_dip_mv[0] = 1e3*(step_before-step_low)
let step_static_mv = 1e3*(step_before-step_after)
print step_static_mv
let step_load = i(vsense_step)
meas tran step_load_early avg step_load from=1.8u to=2u
meas tran step_load_late avg step_load from=7.5u to=8u
if abs(step_load_early-0.1e-3) > 1e-6 or abs(step_load_late-0.3e-3) > 1e-6
  echo "check failed: the step copy's load is not 0.1 mA before and 0.3 mA after the step"
  let ok[0] = 0
end

meas tran start_off find v(VBUF_START) at=0.9u
let start_supply = -i(vsupply_start)
meas tran off_current find start_supply at=0.9u
meas tran start_3us find v(VBUF_START) at=4.001u
meas tran start_final avg v(VBUF_START) from=7.5u to=8u
let off_vbuf_mv = 1e3*start_off
let off_current_ua = 1e6*off_current
let start_error_mv[0] = 1e3*abs(start_3us-start_final)
let start_final_offset_mv = 1e3*(start_final-nominal_store)
print off_vbuf_mv off_current_ua start_final_offset_mv
if abs(start_final_offset_mv) > 1
  echo "check failed: the start copy does not reach the nominal copy's VBUF"
  let ok[0] = 0
end
if off_vbuf_mv > 20
  echo "check failed: VBUF is not near 0 V while disabled"
  let ok[0] = 0
end

* The disabled rail draws the ladder's current and the pass device's
* leakage, up to 13 uA at ff 125 C, so the off state is checked at its nodes.
meas tran off_supply find v(VDD_START) at=0.9u
meas tran off_gate find v(xstart.gate) at=0.9u
meas tran off_tail_bias find v(xstart.tail_bias) at=0.9u
if off_supply-off_gate > 10e-3 or off_tail_bias > 10e-3
  echo "check failed: the pass gate or the tail is not off while disabled"
  let ok[0] = 0
end

let fold_light = v(xdroop_light.fold)-v(xdroop_light.tail)
let gate_light = v(xdroop_light.gate)-v(xdroop_light.tail)
let fold_heavy = v(xdroop_heavy.fold)-v(xdroop_heavy.tail)
let gate_heavy = v(xdroop_heavy.gate)-v(xdroop_heavy.tail)
let fold_light_margin = fold_light-@m.xdroop_light.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let gate_light_margin = gate_light-@m.xdroop_light.xmi.msky130_fd_pr__nfet_01v8[vdsat]
let fold_heavy_margin = fold_heavy-@m.xdroop_heavy.xmf.msky130_fd_pr__nfet_01v8[vdsat]
let gate_heavy_margin = gate_heavy-@m.xdroop_heavy.xmi.msky130_fd_pr__nfet_01v8[vdsat]
meas tran margin_fold_light min fold_light_margin from=0.5u to=8u
meas tran margin_gate_light min gate_light_margin from=0.5u to=8u
meas tran margin_fold_heavy min fold_heavy_margin from=0.5u to=8u
meas tran margin_gate_heavy min gate_heavy_margin from=0.5u to=8u
let pair_margin_mv = 1e3*margin_fold_light
foreach margin margin_gate_light margin_fold_heavy margin_gate_heavy
  if 1e3*$margin < pair_margin_mv
    let pair_margin_mv = 1e3*$margin
  end
end
print pair_margin_mv
if pair_margin_mv < 50
  echo "check failed: an input device comes within 50 mV of triode"
  let ok[0] = 0
end

* SUPPLY REJECTION
* 20 mV on the ripple copies' supplies. The tone's part of VBUF is read over
* whole periods once the reference's filter has settled.
alterparam ripple=0.02
alterparam freq=100e3
reset
tran 10n 40u 0 20n
let phase = 2*pi*100e3*time
let light_sine = v(VBUF_LIGHT)*sin(phase)
let light_cosine = v(VBUF_LIGHT)*cos(phase)
let heavy_sine = v(VBUF_HEAVY)*sin(phase)
let heavy_cosine = v(VBUF_HEAVY)*cos(phase)
meas tran light_s integ light_sine from=20u to=40u
meas tran light_c integ light_cosine from=20u to=40u
meas tran heavy_s integ heavy_sine from=20u to=40u
meas tran heavy_c integ heavy_cosine from=20u to=40u
let ripple_light = 1e3*2/20e-6*sqrt(light_s^2+light_c^2)
let ripple_heavy = 1e3*2/20e-6*sqrt(heavy_s^2+heavy_c^2)
let ripple_100khz_mv[0] = ripple_light
if ripple_heavy > ripple_light
  let ripple_100khz_mv[0] = ripple_heavy
end

alterparam freq=1e6
reset
tran 1n 12u 0 5n
let phase = 2*pi*1e6*time
let light_sine = v(VBUF_LIGHT)*sin(phase)
let light_cosine = v(VBUF_LIGHT)*cos(phase)
let heavy_sine = v(VBUF_HEAVY)*sin(phase)
let heavy_cosine = v(VBUF_HEAVY)*cos(phase)
meas tran light_s integ light_sine from=8u to=12u
meas tran light_c integ light_cosine from=8u to=12u
meas tran heavy_s integ heavy_sine from=8u to=12u
meas tran heavy_c integ heavy_cosine from=8u to=12u
let ripple_light = 1e3*2/4e-6*sqrt(light_s^2+light_c^2)
let ripple_heavy = 1e3*2/4e-6*sqrt(heavy_s^2+heavy_c^2)
let ripple_1mhz_mv[0] = ripple_light
if ripple_heavy > ripple_light
  let ripple_1mhz_mv[0] = ripple_heavy
end

alterparam freq=20e6
reset
tran 0.1n 3u 0 0.5n
let phase = 2*pi*20e6*time
let light_sine = v(VBUF_LIGHT)*sin(phase)
let light_cosine = v(VBUF_LIGHT)*cos(phase)
let heavy_sine = v(VBUF_HEAVY)*sin(phase)
let heavy_cosine = v(VBUF_HEAVY)*cos(phase)
meas tran light_s integ light_sine from=1u to=3u
meas tran light_c integ light_cosine from=1u to=3u
meas tran heavy_s integ heavy_sine from=1u to=3u
meas tran heavy_c integ heavy_cosine from=1u to=3u
let ripple_light = 1e3*2/2e-6*sqrt(light_s^2+light_c^2)
let ripple_heavy = 1e3*2/2e-6*sqrt(heavy_s^2+heavy_c^2)
let ripple_20mhz_light_mv = ripple_light
let ripple_20mhz_heavy_mv = ripple_heavy
print ripple_20mhz_light_mv ripple_20mhz_heavy_mv
let ripple_20mhz_mv[0] = ripple_light
if ripple_heavy > ripple_light
  let ripple_20mhz_mv[0] = ripple_heavy
end

alterparam freq=100e6
reset
tran 0.05n 2u 0 0.1n
let phase = 2*pi*100e6*time
let light_sine = v(VBUF_LIGHT)*sin(phase)
let light_cosine = v(VBUF_LIGHT)*cos(phase)
let heavy_sine = v(VBUF_HEAVY)*sin(phase)
let heavy_cosine = v(VBUF_HEAVY)*cos(phase)
meas tran light_s integ light_sine from=1u to=2u
meas tran light_c integ light_cosine from=1u to=2u
meas tran heavy_s integ heavy_sine from=1u to=2u
meas tran heavy_c integ heavy_cosine from=1u to=2u
let ripple_light = 1e3*2/1e-6*sqrt(light_s^2+light_c^2)
let ripple_heavy = 1e3*2/1e-6*sqrt(heavy_s^2+heavy_c^2)
let ripple_100mhz_mv[0] = ripple_light
if ripple_heavy > ripple_light
  let ripple_100mhz_mv[0] = ripple_heavy
end
print ripple_100khz_mv ripple_1mhz_mv ripple_100mhz_mv

* FIGURES
if ok = 1
  print own_current_ma ripple_20mhz_mv step_dip_mv start_error_mv
else
  echo "own_current_ma = invalid"
  echo "ripple_20mhz_mv = invalid"
  echo "step_dip_mv = invalid"
  echo "start_error_mv = invalid"
end
.endc

.end
