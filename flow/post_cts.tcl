# After the clock tree: the SDC again on propagated clocks, then timing repair at both corners.
set ::clock_tree_built 1
source $::env(VIGLO_SDC)
repair_timing_helper
detailed_placement
