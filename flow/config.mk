# Stock OpenROAD flow of the logic's top module on sky130hd.
# Run from the project's root: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...
# (benches/flow.py does so). VIGLO_ROOT is the project's root.

export DESIGN_NAME     = viglo_top
export DESIGN_NICKNAME = viglo
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(VIGLO_ROOT)/rtl/viglo_icg.sv \
                       $(VIGLO_ROOT)/rtl/viglo_mash.sv \
                       $(VIGLO_ROOT)/rtl/viglo_ratio.sv \
                       $(VIGLO_ROOT)/rtl/viglo_seq.sv \
                       $(VIGLO_ROOT)/rtl/viglo_lock.sv \
                       $(VIGLO_ROOT)/rtl/viglo_regs.sv \
                       $(VIGLO_ROOT)/rtl/viglo_top.sv
export SDC_FILE = $(VIGLO_ROOT)/flow/viglo_top.sdc
# The SDC is read again after the clock tree; SDC_FILE is unset by then.
export VIGLO_SDC = $(VIGLO_ROOT)/flow/viglo_top.sdc

# Adders are left to ABC, which builds them for speed; the kit's full-adder cells make ripple
# chains at the slow corner. ABC's target is the shortest FB period.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 2930

# Both corners repaired: slow for setup, fast for hold, each with some margin over the flow's
# own parasitics for those that the bench extracts from the routed layout.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2

# Timing repair after the tree, with the SDC read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VIGLO_ROOT)/flow/post_cts.tcl

# Inputs only: the ratio bits leave their multiplexer straight for the divider, whose latch
# window bounds them (flow/viglo_top.sdc).
export BUFFER_PORTS_ARGS = -inputs

# A quarter of the core in cells: at 40% the sequencer's arithmetic congested the global route
# and the detailed router took over 20 minutes to clear it.
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.45
export TNS_END_PERCENT  = 100
export OR_SEED          = 1
