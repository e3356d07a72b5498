reg bench: follower offset, bandwidth, loop margin, supply rejection, dropout, current, filter values

* SUPPLY
vdd VDD 0 dc {vdd} ac 0
ven EN 0 {vdd}

* REFERENCE
* VCTRL sits at mid-window. The filter's own impedance is left out here,
* because the loop filter holds VCTRL far below the regulator's bandwidth.
vctrl VCTRL 0 dc 1.05 ac 1

* DEVICE UNDER TEST
xdut VCTRL VREG EN VDD 0 reg

* LOAD
* The ring is modelled as a resistor: 1 kohm nominal (about 1 mA at mid-window).
* The light case is 0.3 mA at the bottom of the window (2.7 kohm at 0.8 V), where
* the pass gate pole is lowest. The heavy case is 3 mA at the top (430 ohm at 1.3 V),
* where the pass device and the input pair have the least headroom.
rload VREG 0 1k

* START-UP
* A second regulator, enabled at 100 ns, gives the time to reach VREG.
ven_start EN_START 0 pwl(0 0 100n 0 100.1n {vdd})
xstart VCTRL VREG_START EN_START VDD 0 reg
rload_start VREG_START 0 1k

* LOOP FILTER
* Driven alone, so that R, C1 and C2 can be read from its admittance.
vlf lf_in 0 dc 0 ac 1
xlf lf_in 0 lf

.options method=trap

.control
set num_threads=1

* OFFSET AND CURRENT
* Vectors made before the first analysis stay visible from every later plot.
let vsupply = vector(1)
let c2_store = vector(1)
op
let vsupply[0] = v(VDD)
let reg_offset_mv = 1000*(v(VREG)-v(VCTRL))
print reg_offset_mv
let reg_iq_ua = 1e6*(-i(vdd)-v(VREG)/1000)
print reg_iq_ua

* NOMINAL LOAD RESPONSE
* The reference drives a unity-gain follower, so the loop gain is T = H/(1-H)
* with H = VREG/VCTRL. A loop broken at the feedback gate gives the same margin.
ac dec 40 1e5 3e9
meas ac f3db_hz when vdb(VREG)=-3 fall=1
let reg_bw_mhz = f3db_hz/1e6
print reg_bw_mhz
meas ac reg_peak_db max vdb(VREG)
let loop = v(VREG)/(1-v(VREG))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fu_hz when loop_mag=1 fall=1
meas ac phase_fu find loop_phase at=fu_hz
let reg_pm_deg = 180+phase_fu
print reg_pm_deg
meas ac loop_dc find loop_mag at=1e5

* NOMINAL LOAD SUPPLY REJECTION
alter vctrl acmag=0
alter vdd acmag=1
ac dec 40 1e5 3e9
meas ac psrr_20mhz_db find vdb(VREG) at=20e6
meas ac psrr_worst_db max vdb(VREG) from=1e6 to=1e9

* LIGHT LOAD, BOTTOM OF WINDOW
alter rload resistance=2700
alter vctrl dc=0.8
alter vctrl acmag=1
alter vdd acmag=0
ac dec 40 1e5 3e9
let loop = v(VREG)/(1-v(VREG))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fu_light_hz when loop_mag=1 fall=1
meas ac phase_light find loop_phase at=fu_light_hz
let reg_pm_light_deg = 180+phase_light
print reg_pm_light_deg
meas ac reg_peak_light_db max vdb(VREG)
alter vctrl acmag=0
alter vdd acmag=1
ac dec 40 1e5 3e9
meas ac psrr_20mhz_light_db find vdb(VREG) at=20e6

* HEAVY LOAD, TOP OF WINDOW
alter rload resistance=430
alter vctrl dc=1.3
alter vctrl acmag=1
alter vdd acmag=0
ac dec 40 1e5 3e9
let loop = v(VREG)/(1-v(VREG))
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fu_heavy_hz when loop_mag=1 fall=1
meas ac phase_heavy find loop_phase at=fu_heavy_hz
let reg_pm_heavy_deg = 180+phase_heavy
print reg_pm_heavy_deg
alter vctrl acmag=0
alter vdd acmag=1
ac dec 40 1e5 3e9
meas ac psrr_20mhz_heavy_db find vdb(VREG) at=20e6
alter vdd acmag=0
alter rload resistance=1000
alter vctrl dc=1.05

* NOISE
* Output noise density on VREG with a quiet reference, nominal load. Inside the
* regulator's bandwidth this is also its input-referred noise.
noise v(VREG) vctrl lin 1 1e4 1e4
let reg_noise_10khz_nv = 1e9*onoise_spectrum
print reg_noise_10khz_nv
noise v(VREG) vctrl lin 1 1e5 1e5
let reg_noise_100khz_nv = 1e9*onoise_spectrum
print reg_noise_100khz_nv
noise v(VREG) vctrl lin 1 1e6 1e6
let reg_noise_1mhz_nv = 1e9*onoise_spectrum
print reg_noise_1mhz_nv
noise v(VREG) vctrl lin 1 1e7 1e7
let reg_noise_10mhz_nv = 1e9*onoise_spectrum
print reg_noise_10mhz_nv

* DROPOUT
* VCTRL is swept up to the supply. Dropout is VDD - VREG where the follower's
* slope has fallen to one half.
dc vctrl 0.7 $&vsupply 0.005
let slope = deriv(v(VREG))
meas dc vctrl_drop when slope=0.5 fall=last
meas dc vreg_drop find v(VREG) at=vctrl_drop
let dropout_mv = 1000*(vsupply-vreg_drop)
print dropout_mv
alter rload resistance=430
dc vctrl 0.7 $&vsupply 0.005
let slope = deriv(v(VREG))
meas dc vctrl_drop_heavy when slope=0.5 fall=last
meas dc vreg_drop_heavy find v(VREG) at=vctrl_drop_heavy
let dropout_heavy_mv = 1000*(vsupply-vreg_drop_heavy)
print dropout_heavy_mv
meas dc vreg_top_heavy find v(VREG) at=1.3
let reg_error_top_heavy_mv = 1000*(vreg_top_heavy-1.3)
print reg_error_top_heavy_mv

* DISABLED
alter rload resistance=1000
alter vctrl dc=1.05
alter ven dc=0
op
let reg_off_vreg_mv = 1000*v(VREG)
print reg_off_vreg_mv
let reg_off_ua = -1e6*i(vdd)
print reg_off_ua

* START-UP TIME
* From the enable edge until VREG is within 10 mV of its value at 4 us.
alter ven dc=$&vsupply
tran 1n 4u
meas tran vreg_settled find v(VREG_START) at=4u
let start_threshold = vreg_settled-0.01
meas tran start_crossing when v(VREG_START)=$&start_threshold rise=1
let reg_start_ns = 1e9*(start_crossing-100e-9)
print reg_start_ns

* LOOP FILTER VALUES
* Below the zero the admittance is j w (C1 + C2). Far above it the real part
* is 1/R and the imaginary part is w C2.
ac lin 1 1e9 1e9
let admittance = -i(vlf)
let lf_r_kohm = 1e-3/real(admittance)
print lf_r_kohm
let lf_c2_pf = 1e12*imag(admittance)/(2*pi*1e9)
print lf_c2_pf
let c2_store[0] = lf_c2_pf
ac lin 1 100 100
let admittance = -i(vlf)
let lf_c1_pf = 1e12*imag(admittance)/(2*pi*100)-c2_store
print lf_c1_pf
.endc

.end
