# Timing repair after the tree, with the SDC read again so that clocks are propagated
set ::clock_tree_built 1
source $::env(MOLTICK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
