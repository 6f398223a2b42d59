# ---------------------------------------------------------------------------
# corner_report.tcl    routed controller timed at one corner
# ---------------------------------------------------------------------------

# One Liberty per session, because a session with several corners mixes
# their latencies on the clock tree.

read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)

set ::clock_tree_built 1
read_sdc  $::env(CONTROLLER_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

puts "corner $::env(FLOW_CORNER)"

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

switch $::env(FLOW_CHECK) {
  setup {
    report_checks -path_delay max -group_path_count 1 -digits 3 \
      -fields {slew cap fanout}
  }
  hold {
    report_checks -path_delay min -group_path_count 1 -digits 3 \
      -fields {slew cap fanout}
  }
  power {
    report_power -digits 4
  }
  default {
    error "FLOW_CHECK must be setup, hold or power"
  }
}

report_check_types -max_slew -max_capacitance -max_fanout -violators

# ---------------------------------------------------------------------------
# Antennas and cells
# ---------------------------------------------------------------------------

if { $::env(FLOW_CHECK) == "power" } {
  check_antennas

  set cells 0
  set area  0.0
  set block [ord::get_db_block]
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if { [$master isFiller] || [$master getType] == "CORE_SPACER" } {
      continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] \
                          * [ord::dbu_to_microns [$master getHeight]]}]
  }
  puts [format "cells %d" $cells]
  puts [format "cell_area_um2 %.2f" $area]
}
