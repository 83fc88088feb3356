# ==============================================================================
# post_cts.tcl : timing repair once the clock tree is built
# ==============================================================================
# Port delays follow the built tree, so the SDC is read again first
set ::clock_tree_built 1
source $::env(PASWO_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
