set ::clock_tree_built 1
source $::env(MV_SDC)
repair_timing_helper
source $::env(MV_ROOT)/flow/padding.tcl
detailed_placement
