# ==============================================================================
# antennas.tcl        antenna diodes after global routing, with margin
# ==============================================================================
# POST_GLOBAL_ROUTE_TCL of both configurations, in place of the flow's own repair at this stage
# (SKIP_ANTENNA_REPAIR). That repair hops long wires to a higher layer first, and the detailed
# router did not keep those jumpers, so the top broke the rule on about 30 nets after detailed
# routing (design note 11.10). Diodes beside the gates hold whatever route the wire takes.

repair_antennas -diode_only -ratio_margin 30 -iterations 5
check_placement -verbose
