# SDC_FILE is erased by this stage, so the constraints come from a variable of the project's own.
set ::clock_tree_built 1
source $::env(ANKERCHARGE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
