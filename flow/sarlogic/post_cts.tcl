# read the SDC again with the built tree, then repair
set ::clock_tree_built 1
source $::env(SARLOGIC_SDC)

repair_timing_helper

detailed_placement
check_placement -verbose
