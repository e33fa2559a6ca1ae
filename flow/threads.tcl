# ==============================================================================
# threads.tcl         one thread for global placement
# ==============================================================================
# PRE_GLOBAL_PLACE_SKIP_IO_TCL and PRE_GLOBAL_PLACE_TCL of both configurations. On the
# shared machine the placer's threads mostly wait on one another: the lane's placement took
# 49 s and 151 CPU seconds on 8 threads against 0.7 s on one (design note 11.2).

set_thread_count 1
