# ==============================================================================
# hayline_logic.sdc   clocks, port delays and crossings of the 16-lane logic
# ==============================================================================
# Read by the flow at floorplan, again after the clock tree (flow/post_cts.tcl, with
# ::clock_tree_built set) and by bench flow's timing step (flow/timing.tcl). Times in ns.

source /opt/signoff/sdc.tcl

set lanes 16
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# wclk is txclk / 4 from the same source (rtl/ser16.sv), so the two are related and the
# word's crossing into ser16 is timed as a path of one txclk (4 ns), tighter than the two
# txclk that ser16's load leaves it. Their rising edges are taken as aligned at the ports.
create_clock -name wclk  -period 16.0 [get_ports clk_i]
create_clock -name txclk -period 4.0  [get_ports tx_clk_i]

# Each lane's rxclk is the ck250 output of its des4, recovered from the far sender's clock:
# asynchronous to wclk, txclk and the other lanes.
for {set l 0} {$l < $lanes} {incr l} {
  create_clock -name rxclk$l -period 4.0 [get_ports "rx_clk_i\[$l\]"]
}

# ringdiv clocks two 10-bit Gray counters in the ring's own domain, one on each edge
# (rtl/lane.sv). It runs at up to about 45 MHz at ff (architecture section 5); 20 ns
# times the counters' own increments with room.
for {set l 0} {$l < $lanes} {incr l} {
  create_clock -name ringdiv$l -period 20.0 [get_ports "ringdiv_i\[$l\]"]
}

if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------
# 5 % on every cell and net delay, data and clock, at both library corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ------------------------------------------------------------------------------
# Ports: drive and load
# ------------------------------------------------------------------------------
set inputs_data [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs_data
# 100 um of route at 0.1 fF/um, as the ser4 and des4 benches carry
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# TX hand-off: ser16 to ser4 (tx_bits_o on txclk)
# ------------------------------------------------------------------------------
# ser16 launches on txclk rising and ser4 captures on ck250 falling, 2 ns after that launch
# (architecture section 5); in ser4_tb the kit flops and ser4 share one ck250 node. Each lane's
# budget therefore counts from the clock at its own ser16 flop (bits_o[0]); in the top's own
# flow, where the lane is its Liberty model, from the lane's tx_clk_i pin, which leaves the
# lane's own tree inside the budget. Bench ser4_tb, worst of tt, ss and ff at -40 and 105 C:
# setup_ps = 1900 (ss, -40 C) is ser4's capture less the time its kit flops' bits change, so
# bits at ser4 within 1.900 ns of the launching edge keep the kit flop's clock-to-q before the
# capture: -max = 2.000 - 1.900 ns before the falling edge. hold_ps = 2002 (ff, -40 C) is the
# next word's change less the capture: -min = 2.002 - 4.000, so the next word may not change
# before its own launching edge.
for {set l 0} {$l < $lanes} {incr l} {
  set bits [get_ports [list "tx_bits_o\[[expr {4 * $l}]\]" "tx_bits_o\[[expr {4 * $l + 1}]\]" \
                            "tx_bits_o\[[expr {4 * $l + 2}]\]" "tx_bits_o\[[expr {4 * $l + 3}]\]"]]
  set launch [get_pins -quiet "g_lane\\\[$l\\\].u_lane/u_ser16.bits_o\\\[0\\\]*/CLK"]
  if {![llength $launch]} {
    set launch [get_pins -quiet "g_lane\\\[$l\\\].u_lane/tx_clk_i"]
  }
  set tx_edge [list -clock txclk]
  if {$tree_built && [llength $launch] == 1} {
    lappend tx_edge -reference_pin $launch
  }
  set_output_delay {*}$tx_edge -clock_fall -max 0.100  $bits
  set_output_delay {*}$tx_edge -clock_fall -min -1.998 $bits
}

# ------------------------------------------------------------------------------
# RX hand-off: des4 to des16 (rx_bits_i on each rxclk)
# ------------------------------------------------------------------------------
# des4's output rank changes after its ck250 (the logic's rx_clk_i) rises, and des16
# captures on the falling edge. Bench des4_tb, worst of tt, ss and ff at -40 and 105 C:
# clk_to_d_ps = 263 (ss, -40 C) and clk_to_d_min_ps = 102 (ff, -40 C).
for {set l 0} {$l < $lanes} {incr l} {
  set bits [get_ports [list "rx_bits_i\[[expr {4 * $l}]\]" "rx_bits_i\[[expr {4 * $l + 1}]\]" \
                            "rx_bits_i\[[expr {4 * $l + 2}]\]" "rx_bits_i\[[expr {4 * $l + 3}]\]"]]
  set_input_delay -clock rxclk$l -max 0.263 $bits
  set_input_delay -clock rxclk$l -min 0.102 $bits
}

# ------------------------------------------------------------------------------
# wclk ports: payload, status and the register port
# ------------------------------------------------------------------------------
# The user's logic runs on the same wclk tree, so its budgets count from the mean clock
# arrival at this block's registers (signoff's sdc.tcl, 'signoff help timing'). Outside on
# each side: 2 ns, a flop's clock-to-q or setup (0.9 ns at the slow corner) and a short wire,
# so that the register port's combinational read (reg_address_i to reg_read_data_o), whose
# read mux spreads along the 2 mm register band, keeps 12 ns; no hold time of its own.
set wclk_inputs  [get_ports {tx_data_i[*] tx_valid_i[*] reg_write_i reg_address_i[*] reg_write_data_i[*]}]
set wclk_outputs [get_ports {tx_accept_o[*] rx_data_o[*] rx_valid_o[*] cal_done_o[*] cal_fail_o[*] reg_read_data_o[*]}]
set outside [at_mean_arrival wclk]
set_input_delay  {*}$outside -max 2.0 $wclk_inputs
set_input_delay  {*}$outside -min 0.0 $wclk_inputs
set_output_delay {*}$outside -max 2.0 $wclk_outputs
set_output_delay {*}$outside -min 0.0 $wclk_outputs

# ------------------------------------------------------------------------------
# Asynchronous ports
# ------------------------------------------------------------------------------
# rst_ni asserts asynchronously; each clock's release passes a two-flop synchroniser
# (u_reset_sync, u_tx_reset_sync, each lane's u_rx_reset_sync).
set_false_path -from [get_ports rst_ni]

# The grant signals and the far side's request and ready cross the interposer from the
# far die, whose wclk is not this one; each enters a two-flop synchroniser (u_grant_sync,
# u_far_req_sync, u_far_ready_sync). Those sent back leave from wclk flops and the far
# die synchronises them the same way.
set_false_path -from [get_ports {cal_grant_i[*] far_req_i[*] far_ready_i[*]}]
set_false_path -to   [get_ports {far_grant_o[*] cal_req_o[*] ready_o[*]}]

# code, cal and des4's reset go to the lane's transistor blocks, which take them as
# asynchronous controls; each leaves from a flop of its own (rtl/seq.sv).
# code changes only while the ring is open or 8 wclk before a window, cal closes the ring,
# and des4 takes its reset's release at any phase of rclk (bench des4_release).
set_false_path -to [get_ports {code_o[*] cal_o[*] des4_rst_o[*]}]

# ------------------------------------------------------------------------------
# Clock-domain crossings
# ------------------------------------------------------------------------------
for {set l 0} {$l < $lanes} {incr l} {
  # ringdiv to wclk: each counter's registered Gray count (u_ring_rise, u_ring_fall) enters a
  # two-flop synchroniser, and a Gray count changes one bit an edge, so its bits need only
  # arrive within one period of the faster side, wclk. The bound is on the data path alone,
  # and hold is left out, since the two clocks have no phase relation.
  set_max_delay -ignore_clock_latency 16.0 -from [get_clocks ringdiv$l] -to [get_clocks wclk]
  set_false_path -hold -from [get_clocks ringdiv$l] -to [get_clocks wclk]

  # wclk to ringdiv: only the counters' asynchronous reset, which releases while the ring is
  # open and ringdiv held low (rtl/lane.sv), so no ringdiv edge meets the release.
  set_false_path -from [get_clocks wclk] -to [get_clocks ringdiv$l]

  # rxclk to wclk: the FIFO's words are read two wclk or more after the Gray write pointer that
  # announces them has passed its synchroniser, so one wclk bounds them; the pointer, aligned
  # and overflow each enter a two-flop synchroniser and are held to one rxclk period (the
  # lane's cells, where the lane is timed whole). Both on the data path alone, no hold check.
  set_max_delay -ignore_clock_latency 16.0 -from [get_clocks rxclk$l] -to [get_clocks wclk]
  set lane "g_lane\\\[$l\\\].u_lane"
  set syncs [get_cells -quiet [list "$lane/u_des16.u_write_pointer_sync.first_q*" \
                                    "$lane/u_aligned_sync.first_q*" "$lane/u_overflow_sync.first_q*"]]
  if {[llength $syncs]} {
    set_max_delay -ignore_clock_latency 4.0 -from [get_clocks rxclk$l] -to $syncs
  }
  set_false_path -hold -from [get_clocks rxclk$l] -to [get_clocks wclk]

  # wclk to rxclk: des16's Gray read pointer into its synchroniser, which changes at most once
  # a wclk, and the resets into the asynchronous clear of u_rx_reset_sync, whose release is
  # synchronised: one wclk, on the data path alone, no hold check.
  set_max_delay -ignore_clock_latency 16.0 -from [get_clocks wclk] -to [get_clocks rxclk$l]
  set_false_path -hold -from [get_clocks wclk] -to [get_clocks rxclk$l]
}
