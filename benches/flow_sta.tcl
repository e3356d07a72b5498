# Each result is printed between "VIGLO BEGIN name" and "VIGLO END name" for benches/flow.py.
proc section {name body} {
  puts "VIGLO BEGIN $name"
  uplevel 1 $body
  puts "VIGLO END $name"
}

proc driver_loads {name} {
  set block [ord::get_db_block]
  set term [$block findITerm $name]
  if { $term == "NULL" } { set term [$block findBTerm $name] }
  if { $term == "NULL" } { error "no driver pin $name in the layout" }
  set net [$term getNet]
  if { $net == "NULL" } { return 0 }
  set loads 0
  foreach iterm [$net getITerms] { if { [$iterm isInputSignal] } { incr loads } }
  foreach bterm [$net getBTerms] { if { [$bterm getIoType] == "OUTPUT" } { incr loads } }
  return $loads
}

# One Liberty corner a session. Mode timing gives worst slack; mode typical gives power at a
# default activity, area, cell use and antennas; mode activity gives power from a dump.
set mode     $::env(FLOW_STA_MODE)
set reports  $::env(FLOW_STA_REPORTS)
set platform $::env(FLOW_HOME)/platforms/sky130hd

read_liberty $::env(FLOW_STA_LIBERTY)
read_db $::env(FLOW_STA_ODB)
source $platform/setRC.tcl

# PARASITICS
# OpenRCX on the routed layout with the platform's rules. The result goes through SPEF, as in the
# stock flow's final report, so that the timer is annotated for certain.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $reports/extracted.spef
read_spef $reports/extracted.spef
# Unused inputs and open outputs have no wire to extract: each unannotated driver is listed
# with its loads, and benches/flow.py fails on any that drives something.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
section annotation {
  foreach line [split $annotation "\n"] {
    if { [regexp {^ (\S+)$} $line -> driver] } {
      puts "unannotated $driver loads [driver_loads $driver]"
    } else {
      puts $line
    }
  }
}

if { $mode == "timing" } {
  set ::clock_tree_built 1
  read_sdc $::env(FLOW_STA_SDC)
  set sta_recovery_removal_checks_enabled 1
  write_sdc $reports/session.sdc

  section slack {
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
  }
  section unconstrained {
    check_setup -verbose -unconstrained_endpoints
  }
  report_checks -path_delay max -group_path_count 10 -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/setup_paths.rpt
  report_checks -path_delay min -group_path_count 10 -sort_by_slack -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $reports/hold_paths.rpt
  report_checks -path_delay max -group_path_count 50 -sort_by_slack -format end -digits 3 > $reports/setup_ends.rpt
  report_checks -path_delay min -group_path_count 50 -sort_by_slack -format end -digits 3 > $reports/hold_ends.rpt

  # Without the derate the worst setup slack must grow: this shows that the derate acts.
  unset_timing_derate
  section underated {
    report_worst_slack -max -digits 4
  }
} elseif { $mode == "typical" } {
  # POWER: REF and FB both at 100 MHz, the loop in lock at 1.0 GHz with N = 10. Every other input
  # toggles at the default activity of 0.1 a cycle, for comparison with the dumps.
  create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
  create_clock -name fb -period 10.0 [get_ports fb]
  set_propagated_clock [all_clocks]
  set_power_activity -input -activity 0.1
  section clocks {
    report_clock_properties
  }
  section power {
    report_power -digits 6
  }
  section area {
    report_design_area
  }
  section cells {
    report_cell_usage
  }
  section antennas {
    check_antennas -report_file $reports/antennas.rpt
  }
} elseif { $mode == "activity" } {
  # POWER FROM A DUMP of the routed netlist in lock, where FB runs at REF's rate. Its cell pins
  # match the layout's by name. The simulation's gates have no delay, so glitches are not counted
  # and the combinational part is a lower bound.
  create_clock -name ref_clk -period 10.0 [get_ports ref_clk]
  create_clock -name fb -period 10.0 [get_ports fb]
  set_propagated_clock [all_clocks]
  read_vcd -scope $::env(FLOW_STA_VCD_SCOPE) $::env(FLOW_STA_VCD)
  section clocks {
    report_clock_properties
  }
  section power {
    report_power -digits 6
  }
  section activity {
    report_activity_annotation
  }
} else {
  error "unknown FLOW_STA_MODE $mode"
}
