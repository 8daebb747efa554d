# SDC_FILE is unset in this stage, so the path comes in as CHRIL_SDC
set ::clock_tree_built 1
source $::env(CHRIL_SDC)

repair_timing_helper
detailed_placement
