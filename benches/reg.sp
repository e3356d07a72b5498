reg bench: regulation, bandwidth, margin, rejection, drop-out and noise under the ring's own current

.param fraction=0.64
.param ripple=0

* RING CIRCUIT
* The regulator supplies the ring in band 0, driven from VCTRL through the
* filter's impedance. Its supply carries the ripple when ripple is set.
vring_supply VDDR 0 dc {vdd} sin({vdd} {ripple} 20e6)
ven EN 0 {vdd}
vref REF 0 {fraction*vdd}
rref REF VCTRLR 1k
cref VCTRLR 0 5.4p
xreg VCTRLR VREGR EN VDDR 0 reg
rwire VREGR VRING 0.4
cwire VRING 0 8f
xbufreg VBUFR EN VDDR 0 bufreg
xvco VRING VBUFR 0 0 0 0 VDDR EN CLK DIVCK VDDR 0 vco
cclk CLK 0 200f
cdivck DIVCK 0 20f
.ic v(xvco.ring1)=0

* SMALL-SIGNAL COPY
* A second regulator carries a resistor set to the ring's measured current,
* and a copy of the 10 pF of MIM that the vco cell holds at the ring.
vsupply VDD 0 dc {vdd} ac 0
vctrl VCTRL 0 dc {fraction*vdd} ac 1
xdut VCTRL VREG EN VDD 0 reg
rwire_copy VREG VLOAD 0.4
xdecap_copy VLOAD 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=6 mult=6
rload VLOAD 0 2.5k

* START-UP COPY
* A third regulator, enabled at 100 ns through the logic's output resistance,
* with the same load as the small-signal copy.
ven_start EN_START_SOURCE 0 pwl(0 0 100n 0 101n {vdd})
ren_start EN_START_SOURCE EN_START 1k
vsupply_start VDD_START 0 dc {vdd}
vctrl_start VCTRL_START 0 dc {fraction*vdd}
xstart VCTRL_START VREG_START EN_START VDD_START 0 reg
rwire_start VREG_START VLOAD_START 0.4
xdecap_start VLOAD_START 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5 m=6 mult=6
rload_start VLOAD_START 0 2.5k

* LOOP FILTER
* Driven alone, so that R, C1 and C2 can be read from its admittance.
vlf lf_in 0 dc 0 ac 1
xlf lf_in 0 lf

.options method=trap

.control
set num_threads=1
let vsupply = vector(1)
let load_store = vector(1)
let copy_load = vector(1)
let c2_store = vector(1)
let sine_store = vector(1)
let cosine_store = vector(1)

* RING CURRENT AT VMID
* The ring runs give the ring's current, and the regulation errors are read
* at the copy's operating point with that current, so that a regulator with a
* slow internal node is judged settled. This run, without ripple, is also the
* reference for the rejection below.
tran 20p 300n 0 20p
let iring = (v(VREGR)-v(VRING))/0.4
meas tran ring_current avg iring from=30n to=60n
meas tran vreg_mid avg v(VREGR) from=30n to=60n
meas tran vctrl_mid avg v(VCTRLR) from=30n to=60n
let reg_ring_ma = 1e3*ring_current
print reg_ring_ma
let reg_offset_run_mv = 1000*(vreg_mid-vctrl_mid)
print reg_offset_run_mv
let load_store[0] = vreg_mid/ring_current
let phase = 2*pi*20e6*time
let in_phase = v(VREGR)*sin(phase)
let quadrature = v(VREGR)*cos(phase)
meas tran quiet_sine integ in_phase from=50n to=300n
meas tran quiet_cosine integ quadrature from=50n to=300n
let sine_store[0] = quiet_sine
let cosine_store[0] = quiet_cosine

* CLOSED LOOP AT VMID
* The reference drives a unity-gain follower, so the loop gain is T = H/(1-H)
* with H = VREG/VCTRL.
alter rload resistance=$&load_store
op
let vsupply[0] = v(VDD)
let reg_offset_mv = 1000*(v(VREG)-v(VCTRL))
print reg_offset_mv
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

* SMALL-SIGNAL SUPPLY REJECTION
alter vctrl acmag=0
alter vsupply acmag=1
ac dec 40 1e5 3e9
meas ac psrr_20mhz_db find vdb(VREG) at=20e6
meas ac psrr_100mhz_db find vdb(VREG) at=100e6
alter vsupply acmag=0

* NOISE
* Output noise density on VREG with a quiet reference. Inside the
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

* REJECTION UNDER THE RING
* 20 mV at 20 MHz on the ring circuit's supply. The 20 MHz part of VREG is
* read over five whole periods, less that of the run without ripple, so that
* neither the ring's own ripple nor any settling counts.
alterparam ripple=0.02
reset
tran 20p 300n 0 20p
let phase = 2*pi*20e6*time
let in_phase = v(VREGR)*sin(phase)
let quadrature = v(VREGR)*cos(phase)
meas tran sum_sine integ in_phase from=50n to=300n
meas tran sum_cosine integ quadrature from=50n to=300n
let ripple_mv = 1e3*2/250e-9*sqrt((sum_sine-sine_store)^2+(sum_cosine-cosine_store)^2)
print ripple_mv
let ripple_one_run_mv = 1e3*2/250e-9*sqrt(sum_sine^2+sum_cosine^2)
print ripple_one_run_mv
let rejection_20mhz_db = 20*log10(ripple_mv/20)
print rejection_20mhz_db

* DROP-OUT AT THE WINDOW'S TOP
* VCTRL at 0.78 VDD with the ring's current. Drop-out is the voltage across
* the pass device there, and the regulation error must stay small.
alterparam ripple=0
alterparam fraction=0.78
reset
tran 20p 60n 0 20p
let iring = (v(VREGR)-v(VRING))/0.4
meas tran ring_current_top avg iring from=30n to=60n
meas tran vreg_top avg v(VREGR) from=30n to=60n
meas tran vctrl_top avg v(VCTRLR) from=30n to=60n
let reg_ring_top_ma = 1e3*ring_current_top
print reg_ring_top_ma
let copy_load[0] = vreg_top/ring_current_top
alter rload resistance=$&copy_load
op
let reg_error_top_mv = 1000*(v(VREG)-v(VCTRL))
print reg_error_top_mv
let dropout_mv = 1000*(vsupply-v(VREG))
print dropout_mv

* ERROR AT THE ACCEPTED RANGE'S TOP
* The accepted range ends 0.16 V under the window's top, and the ring still
* carries band 0's current there.
let fraction_accept = 0.78-0.16/vsupply
alterparam fraction=$&fraction_accept
reset
tran 20p 60n 0 20p
let iring = (v(VREGR)-v(VRING))/0.4
meas tran ring_current_accept avg iring from=30n to=60n
meas tran vreg_accept avg v(VREGR) from=30n to=60n
meas tran vctrl_accept avg v(VCTRLR) from=30n to=60n
let reg_ring_accept_ma = 1e3*ring_current_accept
print reg_ring_accept_ma
let reg_vctrl_accept_mv = 1000*vctrl_accept
print reg_vctrl_accept_mv
let copy_load[0] = vreg_accept/ring_current_accept
alter rload resistance=$&copy_load
op
let reg_error_accept_mv = 1000*(v(VREG)-v(VCTRL))
print reg_error_accept_mv

* START-UP FROM EN
* VREG against VCTRL 3 us and 5 us after EN rises, from discharged capacitors,
* with the load set to the ring's current at Vmid. The ring circuit is
* disabled for this run, or its GHz swing would set the time step.
alterparam fraction=0.64
reset
alter ven dc=0
alter rload_start resistance=$&load_store
tran 5n 5.1u 0 5n uic
let start_error = v(VREG_START)-v(VCTRL_START)
meas tran start_error_3us find start_error at=3.1u
meas tran start_error_5us find start_error at=5.1u
let reg_start_3us_mv = 1000*start_error_3us
print reg_start_3us_mv
let reg_start_5us_mv = 1000*start_error_5us
print reg_start_5us_mv

* DISABLED
reset
alter ven dc=0
op
let reg_off_vreg_mv = 1000*v(VREG)
print reg_off_vreg_mv
let reg_off_ua = -1e6*i(vsupply)
print reg_off_ua
alter ven dc=$&vsupply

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
