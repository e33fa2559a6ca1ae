# ==============================================================================
# io.tcl              the lane's pins: the top's ports on the north edge, the rest south
# ==============================================================================
# The top places eight lanes upright above a middle band that holds the registers and eight
# mirrored below it, so each lane's north edge faces the die's edge and its south edge the band.
# tx_clk_i sits beside tx_bits_o, so that ser16's last flops are near both.

set_io_pin_constraint -region top:* -pin_names {
  tx_bits_o* tx_clk_i rx_bits_i* rx_clk_i code_o* cal_o des4_rst_o ringdiv_i cal_req_o cal_grant_i ready_o
  far_req_i far_grant_o far_ready_i tx_data_i* tx_valid_i tx_accept_o rx_data_o* rx_valid_o done_o fail_o
}
set_io_pin_constraint -region bottom:* -pin_names {
  clk_i rst_ni tx_rst_ni prbs_enable_i recal_enable_i calibrate_i errors_clear_i target_i*
  period_i* grant_timeout_i* cal_timeout_i* grant_timed_out_o busy_o aligned_o overflow_o errors_o*
}
