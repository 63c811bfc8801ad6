# ============================================================================
# post_cts.tcl  Port budgets on the built tree, then repair
# ============================================================================
# Reading the constraints again with the tree marked as built moves every
# port budget onto the registers' mean clock arrival, so that setup and hold
# are repaired against the same budgets that sign-off times.
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
