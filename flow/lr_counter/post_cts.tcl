# ----------------------------------------------------------------------------
# post_cts.tcl    port budgets and timing repair on the built tree
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper

source $::env(COUNTER_PADDING)
detailed_placement
check_placement -verbose
