###############################################################################
# Created by write_sdc
###############################################################################
current_design viglo_top
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0200
