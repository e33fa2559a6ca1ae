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
# flow's own repair, whose jumpers the detailed router did not keep. Each configuration sets its
# own detailed route and repair after it.
export SKIP_ANTENNA_REPAIR    = 1
export POST_GLOBAL_ROUTE_TCL  = $(HAYLINE_ROOT)/flow/antennas.tcl
