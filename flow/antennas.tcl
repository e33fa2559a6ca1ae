# ==============================================================================
# antennas.tcl        antenna repair after global routing, with margin
# ==============================================================================
# POST_GLOBAL_ROUTE_TCL of both configurations. The flow's own repair at this stage works to
# the rule's limit, so the detailed router's wires broke it on 42 nets of the top and a second
# detailed route followed, twice (design note 11.10). With a 30 % margin the diodes go in here,
# and the detailed router keeps the pin access that global routing made.

repair_antennas -ratio_margin 30 -iterations 5
check_placement -verbose
