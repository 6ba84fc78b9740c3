#------------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock trees are built
#------------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(RD_SDC_FILE)
repair_timing_helper
detailed_placement
