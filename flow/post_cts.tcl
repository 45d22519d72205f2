# Port budgets measured on the built tree, then the repair that the stock step skips
set ::clock_tree_built 1
source $::env(WIMSHUNT_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
