set ::clock_tree_built 1
# the port budgets again, now from the built tree's mean arrival
source $::env(HK_SDC)
repair_timing_helper
detailed_placement
