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

# Adders are left to ABC; the kit's full-adder cells make ripple chains at the slow corner.
# ABC takes one delay target for the whole netlist and reads no SDC, so it maps for area with
# no target, and each clock's period is left to the timing repair after floorplan, after the
# tree and after global routing, which reads the real SDC. An empty period keeps the flow from
# taking the first -period of the SDC, which is a Tcl variable there.
export ADDER_MAP_FILE :=
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS =

# Both corners repaired: slow for setup, fast for hold, each with some margin over the flow's
# own parasitics for those that the bench extracts from the routed layout.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2

# The clock trees from the kit's 4 and 8 drive clock buffers: the trees toggle on every edge in
# lock, and the 16 drive buffers that the flow takes by default drew about a third of the logic's
# power in the activity dumps.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Timing repair after the tree, with the SDC read again on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(VIGLO_ROOT)/flow/post_cts.tcl

# Inputs only: the ratio bits leave their multiplexer straight for the divider, whose latch
# window bounds them (flow/viglo_top.sdc).
export BUFFER_PORTS_ARGS = -inputs

# Half the core in cells. At 60% (density 0.75) the layout routes clean, but the REF to FB paths
# into the ratio register miss their 4.545 ns bound by 0.36 ns at the slow corner, and the
# router's time grows by a quarter.
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.70
export TNS_END_PERCENT  = 100
export OR_SEED          = 1
