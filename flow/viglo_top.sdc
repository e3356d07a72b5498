# Timing constraints of viglo_top, for the stock flow and for benches/flow.py's timing at each corner.
# Read before the clock tree (ideal clocks) and again after it with ::clock_tree_built set.

# CLOCKS
# REF is the 100 MHz reference. FB, the divider's output, is timed in two modes on one port.
# fb, loop closed on a legal ratio: P = N + y >= N - 3 with N 7 to 9 and a fraction (10 without),
# and the ring at most 10% above the target during settling. P = 4 at 0.88 GHz gives the shortest
# period, 4.545 ns. The divider holds FB high for 2 or 3 ring periods and low for the rest
# (divider at P = 4, 5, 7 and 12 on the ring at tt): low for 2 periods at P = 4 and 5, so at most
# 2.02 ns at P = 5 and 0.99 GHz.
# fb_cal, loop open for the band search and Kv count: the divider at 8 and the ring at most 2.730
# GHz (band 0 at the window's top, ff, oscillator bench of the CI run of 0d6d189), 2.93 ns. Only
# the FB count is used then; the ratio register reads two equal slots and its phase tracker is
# idle, and the 512 cycles of the preset at the target flush it before the release.
set ref_period    10.0
set fb_period     4.545
set fb_low        2.02
set fb_cal_period 2.93
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period -waveform [list 0 [expr {$fb_period - $fb_low}]] [get_ports fb]
# The tree builder takes one clock a port, so fb_cal joins once the tree is built.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if { $tree_built } {
  create_clock -name fb_cal -period $fb_cal_period -add [get_ports fb]
  # The two FB modes never run together.
  set_clock_groups -logically_exclusive -group fb -group fb_cal
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# DERATES: 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# DRIVERS AND LOADS
set control_inputs [get_ports {address[*] write_data[*] write_enable}]
set analog_inputs  [get_ports {phok whi wlo}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [concat $control_inputs $analog_inputs [get_ports rst_n]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {ref_clk fb}]
set_load 0.020 [all_outputs]
set_max_transition 1.5 [current_design]

# REGISTER PORT, REF DOMAIN: the chip's bus registers run on REF
set_input_delay  -clock ref_clk -max 3.0 $control_inputs
set_input_delay  -clock ref_clk -min 0.5 $control_inputs
set ref_outputs [get_ports {read_data[*] regen en pre tap[*] band[*] code[*] locked cal_fail cken}]
set_output_delay -clock ref_clk -max 3.0 $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# DIVIDER RATIO
# The divider's ratio latches are open from the rising edge of its mod1, one ring period before
# the rising FB edge, to 70 ps after it (divider schematic, ratio latches); the select moves p on
# the rising FB edge for the next one. The window opens one ring period plus 0.11 ns before the
# FB edge: 1.25 ns at 0.88 GHz, where the FB period is shortest (above), and 1.54 ns at 0.7 GHz,
# where it is longest but the FB period is at least 5.71 ns. The select's path to p is held to
# the first.
set p_window 1.25
set_output_delay -clock fb -max $p_window [get_ports {p[*]}]
set_output_delay -clock fb -min -0.07 [get_ports {p[*]}]

# ASYNCHRONOUS INPUTS from the detector and the window monitor, each into two flip-flops on REF
set_input_delay -clock ref_clk 0.0 $analog_inputs
# Bound on the wire from the pin to its first flip-flop; metastability is the synchronizer's.
set_max_delay 2.0 -from $analog_inputs -ignore_clock_latency
# No hold relation: the inputs are asynchronous to REF.
set_false_path -hold -from $analog_inputs

# RESET: asynchronous, asserted at once and released through two flip-flops on REF; the FB
# domain's resets follow through two more on FB.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
# Bound on the wire from the pin to the synchronizer.
set_max_delay 2.0 -from [get_ports rst_n] -ignore_clock_latency
# No removal relation: the release is the synchronizer's.
set_false_path -hold -from [get_ports rst_n]

# CLOCK DOMAIN CROSSINGS
# REF to FB: EN and the REF phase pair through two flip-flops, N into the phase tracker between
# steps, each bound to one FB period. FB to REF: the FB count in Gray code and the alignment flag
# through two flip-flops, bound to one FB period so that a count's bits arrive within one FB edge.
set_max_delay $fb_period -from [get_clocks ref_clk] -to [get_clocks fb] -ignore_clock_latency
set_max_delay $fb_period -from [get_clocks fb] -to [get_clocks ref_clk] -ignore_clock_latency
# The ratio slots to the divider and to the ratio history: a slot is written at REF edge k-2 and
# read at the FB edge that belongs to edge k, within 10 ns of it as the detector pairs them. With
# the output delay above and the uncertainty, a slot must reach p through REF's tree and the
# select 7.71 - 1.25 - 0.1 = 6.36 ns after its REF edge. With the window at 0.7 GHz (1.54 ns),
# where a step leads furthest, FB may then lead edge k by 20 - 6.36 - 1.54 = 12.1 ns, past the
# 10 ns at which the detector pairs FB with the edge before; a 40 MHz step down to 0.7 GHz leads
# it by up to 9 ns in the logic bench, whose step cases read p through this bound.
set_max_delay 7.71 -from [get_clocks ref_clk] -to [get_ports {p[*]}]
# No hold relation across the crossings: the clocks have no fixed phase.
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb*]
set_false_path -hold -from [get_clocks fb*] -to [get_clocks ref_clk]
if { $tree_built } {
  set_max_delay $fb_cal_period -from [get_clocks fb_cal] -to [get_clocks ref_clk] -ignore_clock_latency
  # fb_cal times the FB count alone: the ratio register is idle with the loop open.
  set_false_path -from [get_clocks fb_cal] -to [get_cells {ratio.*}]
  set_false_path -from [get_clocks fb_cal] -to [get_ports {p[*]}]
  set_false_path -from [get_clocks ref_clk] -to [get_clocks fb_cal]
}
