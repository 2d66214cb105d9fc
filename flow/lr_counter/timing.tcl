# ----------------------------------------------------------------------------
# timing.tcl    routed counter at one Liberty corner
# ----------------------------------------------------------------------------
read_liberty $::env(COUNTER_LIBERTY)
read_db      $::env(COUNTER_ODB)

# Extracted parasitics when the flow wrote them, else the placement estimate
if {$::env(COUNTER_SPEF) ne ""} {
    read_spef $::env(COUNTER_SPEF)
} else {
    source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
    estimate_parasitics -placement
}

# Constraints on the built tree
set ::clock_tree_built 1
source $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derate for the flow's repair. It is set again here so
# that these figures never go without it.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Figures
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {[[$instance getMaster] getType] eq "CORE"} { incr cells }
}
set core  [[ord::get_db_block] getCoreArea]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "cells = $cells"
puts "flip_flops = [llength [all_registers -cells]]"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
