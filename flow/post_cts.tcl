# port budgets against the built tree, then the repair the flow's cts step skips
set ::clock_tree_built 1
source $::env(FIRMLOCK_SDC)
# bounded: the misses are tens of gates deep (filter.carry), and past 200 iterations the repair
# gained 0.10 ns in 5.5 more minutes of an idle machine (doc/failures.md); hold repair follows
repair_timing_helper -max_iterations 200
detailed_placement
check_placement -verbose
