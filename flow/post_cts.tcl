# the ports' budgets follow the built tree: the constraints again, then the repair
set ::clock_tree_built 1
source $::env(HK_SDC)
repair_timing_helper
detailed_placement
