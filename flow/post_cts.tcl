# ==============================================================================
# post_cts.tcl        after the clock tree: port budgets on the built tree, then repair
# ==============================================================================
# POST_CTS_TCL of flow/config.mk, with SKIP_CTS_REPAIR_TIMING = 1. The SDC is read again
# with the tree built, so that the wclk ports' budgets count from the tree's mean arrival
# ('signoff help closing'); SDC_FILE is unset by this stage, so HAYLINE_SDC names it.

set ::clock_tree_built 1
source $::env(HAYLINE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
