# Timing repair after the tree is built, with the port budgets measured on the tree
set ::clock_tree_built 1
source $::env(QUADRANT_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
