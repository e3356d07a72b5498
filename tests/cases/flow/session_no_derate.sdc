current_design viglo_top
create_clock -name ref_clk -period 10.0000 [get_ports {ref_clk}]
set_timing_derate -late 1.0500
