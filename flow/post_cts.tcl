# ------------------------------------------------------------------------------
# post_cts.tcl  timing repair on the built clock tree
# ------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(IMTICK_SDC)
repair_timing_helper
detailed_placement
