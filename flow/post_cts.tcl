# port budgets against the built tree, then the repair the flow's cts step skips
set ::clock_tree_built 1
source $::env(FIRMLOCK_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
