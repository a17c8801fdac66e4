# constraints again, with port delays from the built tree
set ::clock_tree_built 1
source $::env(LOGIC_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
