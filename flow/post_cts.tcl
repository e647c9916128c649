# ---------------------------------------------------------------- post_cts.tcl
# Timing repair after the clock tree
# ----------------------------------------------------------------

# After the clock tree: read the SDC again, so that the port budgets count from
# the tree's mean arrival, then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(DIG_RAMP_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
