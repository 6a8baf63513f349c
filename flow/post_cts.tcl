# ----------------------------------------------------------------------------
# flow/post_cts.tcl: timing repair after the clock tree, propagated clocks
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(NOSH_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
