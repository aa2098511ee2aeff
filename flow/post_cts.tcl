# PORT BUDGETS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(BITCO_SDC)

# REPAIR
source $::env(BITCO_ROOT)/flow/padding.tcl
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
