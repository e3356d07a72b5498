# Loop bench: calibration window and repeated time points

Two faults of the first loop bench, both seen at tt with the schematic blocks.

- The short oscillator runs measured 20 CLK periods from the 10th rising edge in a 40 ns
  transient. Bands 4 to 15 at Vmid run below about 0.75 GHz and never reached the 30th edge, so
  their measures failed and the run stopped. The runs now last 50 ns and measure 15 periods from
  the 6th edge.
- ngspice writes a time point twice at breakpoints and XSPICE events, and the edge measurement
  refuses a time axis that does not increase strictly. The behavioural loop deck showed it first.
  read_wrdata now keeps the last sample of each repeated time point.

The pump also takes about 0.3 us after EN rises before its bias current is up, so VCTRL stays
flat for the first 0.3 us after release (doc/plots/lock_transient.png). That time counts in the
lock time and is not fixed yet.
