# SDC_FILE is gone from the environment by now, hence a name of the project's own.
set ::clock_tree_built 1
source $::env(PAVETT_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
