# Port budgets count from the built tree's mean arrival, so the SDC is read
# again here before timing repair (the flow's own repair after the tree is off).
set ::clock_tree_built 1
source $::env(VQC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
