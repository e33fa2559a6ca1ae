# ==============================================================================
# common.mk           settings shared by the top and the lane
# ==============================================================================
# Included by flow/config.mk and flow/lane/config.mk once each has set HAYLINE_ROOT and SDC_FILE.

export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(HAYLINE_ROOT)/flow/threads.tcl
export PRE_GLOBAL_PLACE_TCL         = $(HAYLINE_ROOT)/flow/threads.tcl

# Timing repair once the tree is built, against the SDC read again on it (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(HAYLINE_ROOT)/flow/post_cts.tcl
export HAYLINE_SDC        = $(SDC_FILE)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_LAST_GASP     = 1
export SKIP_REPORT_METRICS = 1

# Antennas: diodes alone after global routing, with margin (flow/antennas.tcl), in place of the
# flow's own repair, whose jumpers the detailed router did not keep; then the flow's repair after
# detailed routing for what is left
export SKIP_ANTENNA_REPAIR           = 1
export POST_GLOBAL_ROUTE_TCL         = $(HAYLINE_ROOT)/flow/antennas.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT  = 0
export MAX_REPAIR_ANTENNAS_ITER_DRT  = 3
export DETAILED_ROUTE_ARGS           = -verbose 1 -drc_report_iter_step 5
