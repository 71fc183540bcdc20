# After the tree: read the SDC again so that the port budgets count from the
# built tree, then repair timing (ORFS runs with SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)
repair_timing_helper
detailed_placement
