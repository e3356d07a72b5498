ring bench: drawn oscillator alone, fastest band, VREG at the top of the control window

.param top={0.78*vdd}

* SUPPLIES
vsupply VDD 0 {vdd}
vring VREG 0 {top}
* The buffer rail at its regulated level, the gate open from a register output.
vbuffer VBUF 0 {0.78*vdd}
rcken VDD CKEN 1k

* BAND CODE
* Band 0, each bit held low through the output resistance of a logic gate.
rband0 B0 0 1k
rband1 B1 0 1k
rband2 B2 0 1k
rband3 B3 0 1k
cband0 B0 0 5f
cband1 B1 0 5f
cband2 B2 0 5f
cband3 B3 0 5f

* DEVICE UNDER TEST
xdut VREG VBUF B0 B1 B2 B3 CKEN VDD CLK DIVCK VDD 0 vco

* LOADS
* The tile's clock load, and the divider's input on the tap.
cclk CLK 0 200f
cdivck DIVCK 0 8f

* START
* The operating point holds the first ring node low, so the ring starts at once.
.ic v(xdut.RING1)=0

* 110 ns still holds 40 edges after the start-up down to 0.45 GHz.
.options method=trap
.tran 4p 110n 0 4p

.control
set num_threads=1
run

* LEVELS
let supply = v(VDD)[0]
let half = supply/2
let window_start = 20e-9
let edges = 40
let last = edges + 1
let ok = 1

* EDGE COUNT
* A failed measure keeps the value set before it, which fails the checks below.
let first_edge = 0
let last_edge = 0
meas tran first_edge when v(CLK)=$&half rise=1 td=$&window_start
meas tran last_edge when v(CLK)=$&half rise=$&last td=$&window_start
if first_edge < window_start
  echo "check failed: no CLK edge after the start-up"
  let ok = 0
end
if last_edge <= first_edge
  echo "check failed: fewer than 41 CLK edges in the run"
  let ok = 0
end
let window_end = last_edge

* CHECKS OVER THE COUNT
let clk_high = -1
let clk_low = 2*supply
let vreg_mean = 0
meas tran clk_high max v(CLK) from=$&first_edge to=$&window_end
meas tran clk_low min v(CLK) from=$&first_edge to=$&window_end
meas tran vreg_mean avg v(VREG) from=$&first_edge to=$&window_end
if clk_high < 0.9*supply
  echo "check failed: CLK does not reach 90% of VDD"
  let ok = 0
end
if clk_low > 0.1*supply
  echo "check failed: CLK does not fall below 10% of VDD"
  let ok = 0
end
if abs(vreg_mean - 0.78*supply) > 1e-3
  echo "check failed: VREG is not at 0.78 VDD"
  let ok = 0
end

* BAND PINS
* The switch gates couple the ring's swing into the band pins, some 20 mV
* through the gate's 1 kohm. The level must stay at 0 V and the glitch far
* below the switch threshold.
let band_mean_worst = 0
let band_peak_worst = 0
foreach bit 0 1 2 3
  let band_mean = supply
  let band_high = supply
  let band_low = -supply
  meas tran band_mean avg v(B$bit) from=$&first_edge to=$&window_end
  meas tran band_high max v(B$bit) from=$&first_edge to=$&window_end
  meas tran band_low min v(B$bit) from=$&first_edge to=$&window_end
  if abs(band_mean) > band_mean_worst
    let band_mean_worst = abs(band_mean)
  end
  if band_high > band_peak_worst
    let band_peak_worst = band_high
  end
  if -band_low > band_peak_worst
    let band_peak_worst = -band_low
  end
end
if band_mean_worst > 2e-3
  echo "check failed: a band pin is not at 0 V"
  let ok = 0
end
if band_peak_worst > 0.1
  echo "check failed: a band pin glitches by more than 100 mV"
  let ok = 0
end

* FIGURES
let f_high_ghz = edges/(last_edge - first_edge)/1e9
let clk_high_v = clk_high
let clk_low_v = clk_low
let vreg_v = vreg_mean
let band_mean_mv = band_mean_worst*1e3
let band_peak_mv = band_peak_worst*1e3
print clk_high_v clk_low_v vreg_v band_mean_mv band_peak_mv
if ok = 1
  print f_high_ghz
else
  echo "f_high_ghz = invalid"
end
.endc

.end
