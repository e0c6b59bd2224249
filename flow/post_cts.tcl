# Port budgets count from the mean clock arrival, which exists only once the tree is built, so the
# constraints are read again here and the timing repair that ORFS skipped after the tree runs now.
set ::clock_tree_built 1
source $::env(PUDEX_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
