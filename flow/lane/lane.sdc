# ==============================================================================
# lane.sdc            one lane hardened as a block: clocks, port budgets and crossings
# ==============================================================================
# Read by the lane's flow, again after its clock tree (flow/post_cts.tcl) and by bench flow's
# timing step. The top (flow/hayline_logic.sdc) times the lane's ports again through the lane's
# Liberty model, with its own tree; these budgets only steer the lane's own repair. Times in ns.

source /opt/signoff/sdc.tcl

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# As in the top's SDC: wclk is txclk / 4 from the same source, so the two are related; rxclk
# comes from the lane's des4 and ringdiv from its ring, each asynchronous to the others.
create_clock -name wclk    -period 16.0 [get_ports clk_i]
create_clock -name txclk   -period 4.0  [get_ports tx_clk_i]
create_clock -name rxclk   -period 4.0  [get_ports rx_clk_i]
create_clock -name ringdiv -period 20.0 [get_ports ringdiv_i]

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# 5 % on every cell and net delay, data and clock, at both library corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Hand-offs to ser4 and from des4, as in the top's SDC
# ------------------------------------------------------------------------------
# ser4_tb setup_ps = 1900 and hold_ps = 2002, counted from the mean txclk arrival at the lane's
# registers (ser16's), since ser4 captures 2 ns after ser16's launch; des4_tb clk_to_d_ps = 263
# and clk_to_d_min_ps = 102, counted from rx_clk_i, which is des4's own ck250. The top's input
# buffer and wire add up to 0.35 ns to the late one.
set tx_edge [at_mean_arrival txclk]
set_output_delay {*}$tx_edge -clock_fall -max 0.100  [get_ports {tx_bits_o[*]}]
set_output_delay {*}$tx_edge -clock_fall -min -1.998 [get_ports {tx_bits_o[*]}]
set_input_delay  -clock rxclk -max 0.613 [get_ports {rx_bits_i[*]}]
set_input_delay  -clock rxclk -min 0.102 [get_ports {rx_bits_i[*]}]

# ------------------------------------------------------------------------------
# wclk ports
# ------------------------------------------------------------------------------
# The registers, the reset synchroniser and the user's logic launch and capture on the top's
# wclk tree, which also ends at this lane's clk_i pin, so the budgets count from the clock at
# that pin. The register block's outputs and the reset leave from its flops (3 ns for their
# clock-to-q and the top's wires); the user's ports keep the top's 2.5 ns and 0.5 ns of wire;
# what goes back to the register block passes its read mux to reg_read_data_o (6 ns).
set registers_in [get_ports {rst_ni prbs_enable_i recal_enable_i calibrate_i errors_clear_i target_i[*]
                             period_i[*] grant_timeout_i[*] cal_timeout_i[*]}]
set user_in      [get_ports {tx_data_i[*] tx_valid_i}]
set user_out     [get_ports {tx_accept_o rx_data_o[*] rx_valid_o done_o fail_o}]
set registers_out [get_ports {grant_timed_out_o busy_o aligned_o overflow_o errors_o[*] code_o[*] ready_o}]
set_input_delay  -clock wclk -max 3.0 $registers_in
set_input_delay  -clock wclk -min 0.0 $registers_in
set_input_delay  -clock wclk -max 3.0 $user_in
set_input_delay  -clock wclk -min 0.0 $user_in
set_output_delay -clock wclk -max 3.0 $user_out
set_output_delay -clock wclk -min 0.0 $user_out
set_output_delay -clock wclk -max 6.0 $registers_out
set_output_delay -clock wclk -min 0.0 $registers_out


# ------------------------------------------------------------------------------
# Asynchronous ports
# ------------------------------------------------------------------------------
# tx_rst_ni is the top's reset input: it asserts asynchronously and its release passes the
# lane's two-flop synchroniser on txclk (u_tx_reset_sync).
set_false_path -from [get_ports tx_rst_ni]

# The grant and the far side's request and ready cross the interposer from the far die, whose
# wclk is not this one, each into a two-flop synchroniser (u_grant_sync, u_far_req_sync,
# u_far_ready_sync); those sent back leave from wclk flops and the far die synchronises them
# (ready also goes to the register block, and is timed above for that).
set_false_path -from [get_ports {cal_grant_i far_req_i far_ready_i}]
set_false_path -to   [get_ports {far_grant_o cal_req_o}]

# cal and des4's reset go to the lane's transistor blocks as asynchronous controls, each from a
# flop of its own (rtl/seq.sv); code goes there too, and to the register block.
set_false_path -to [get_ports {cal_o des4_rst_o}]

# ------------------------------------------------------------------------------
# Clock-domain crossings
# ------------------------------------------------------------------------------
# ringdiv to wclk: each counter's registered Gray count (u_ring_rise, u_ring_fall) enters a
# two-flop synchroniser and changes one bit an edge, so its bits need only arrive within one
# period of the faster side, wclk: a bound on the data path alone, and no hold check, since
# the clocks have no phase relation.
set_max_delay -ignore_clock_latency 16.0 -from [get_clocks ringdiv] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks ringdiv] -to [get_clocks wclk]

# wclk to ringdiv: only the counters' asynchronous reset, which releases while the ring is open
# and ringdiv held low (rtl/lane.sv), so no ringdiv edge meets the release.
set_false_path -from [get_clocks wclk] -to [get_clocks ringdiv]

# rxclk to wclk: the FIFO's words are read two wclk or more after the Gray write pointer that
# announces them has passed its synchroniser, so one wclk bounds them. The pointer, aligned and
# overflow each enter a two-flop synchroniser and are held to one rxclk period. Both bounds are
# on the data path alone, with no hold check, since the clocks have no phase relation.
set_max_delay -ignore_clock_latency 16.0 -from [get_clocks rxclk] -to [get_clocks wclk]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks rxclk] \
  -to [get_cells {u_des16.u_write_pointer_sync.first_q* u_aligned_sync.first_q* u_overflow_sync.first_q*}]
set_false_path -hold -from [get_clocks rxclk] -to [get_clocks wclk]

# wclk to rxclk: des16's Gray read pointer into its synchroniser, which changes at most once a
# wclk, and the resets (rst_ni and seq's rx reset) into the asynchronous clear of u_rx_reset_sync,
# whose release is synchronised. One wclk period, on the data path alone.
set_max_delay -ignore_clock_latency 16.0 -from [get_clocks wclk] -to [get_clocks rxclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rxclk]
