# Timing repair with the tree built, after the SDC has moved its port budgets onto it
set ::clock_tree_built 1
source $::env(DCO_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
