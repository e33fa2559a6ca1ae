###############################################################################
# Created by write_sdc
###############################################################################
current_design hayline_logic
create_clock -name wclk -period 16.0000 [get_ports {clk_i}]
set_propagated_clock [get_clocks {wclk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
