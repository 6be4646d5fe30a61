# SDC_FILE is erased before this stage, so the path comes as FLOW_SDC_FILE
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
