# Port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
