# SDC_FILE is unset at this stage, so the constraints come from RUDIL_SDC
set ::clock_tree_built 1
source $::env(RUDIL_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
