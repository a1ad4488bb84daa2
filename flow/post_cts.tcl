# Repair after the clock tree

# read the constraints against the built tree
set ::clock_tree_built 1
source $::env(WAKE_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
