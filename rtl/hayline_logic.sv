// ==============================================================================
// hayline_logic.sv    sixteen lanes of logic and their registers
// ==============================================================================

module hayline_logic #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk_i,
  input  logic                tx_clk_i,
  input  logic                rst_ni,
  input  logic [Lanes-1:0]    rx_clk_i,

  output logic [4*Lanes-1:0]  tx_bits_o,
  input  logic [4*Lanes-1:0]  rx_bits_i,

  output logic [5*Lanes-1:0]  code_o,
  output logic [Lanes-1:0]    cal_o,
  output logic [Lanes-1:0]    des4_rst_o,
  input  logic [Lanes-1:0]    ringdiv_i,

  output logic [Lanes-1:0]    cal_req_o,
  input  logic [Lanes-1:0]    cal_grant_i,
  output logic [Lanes-1:0]    ready_o,
  input  logic [Lanes-1:0]    far_req_i,
  output logic [Lanes-1:0]    far_grant_o,
  input  logic [Lanes-1:0]    far_ready_i,

  input  logic [16*Lanes-1:0] tx_data_i,
  input  logic [Lanes-1:0]    tx_valid_i,
  output logic [Lanes-1:0]    tx_accept_o,
  output logic [16*Lanes-1:0] rx_data_o,
  output logic [Lanes-1:0]    rx_valid_o,

  output logic [Lanes-1:0]    cal_done_o,
  output logic [Lanes-1:0]    cal_fail_o,

  input  logic                reg_write_i,
  input  logic [8:0]          reg_address_i,
  input  logic [31:0]         reg_write_data_i,
  output logic [31:0]         reg_read_data_o
);

  // Reset release per clock
  // wclk's here; txclk's in each lane, beside the ser16 that it releases, since a
  // shared one could not reach sixteen lanes within a txclk at the slow corner.
  logic rst_n;

  synchroniser u_reset_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (1'b1),
    .q_o    (rst_n)
  );

  // Registers
  logic [Lanes-1:0]    prbs_enable;
  logic [Lanes-1:0]    recal_enable;
  logic [Lanes-1:0]    calibrate;
  logic [Lanes-1:0]    errors_clear;
  logic [9:0]          target;
  logic [23:0]         period;
  logic [15:0]         grant_timeout;
  logic [15:0]         cal_timeout;
  logic [Lanes-1:0]    grant_timed_out;
  logic [Lanes-1:0]    busy;
  logic [Lanes-1:0]    aligned;
  logic [Lanes-1:0]    overflow;
  logic [16*Lanes-1:0] errors;

  regs #(
    .Lanes (Lanes)
  ) u_regs (
    .clk_i             (clk_i),
    .rst_ni            (rst_n),
    .write_i           (reg_write_i),
    .address_i         (reg_address_i),
    .write_data_i      (reg_write_data_i),
    .read_data_o       (reg_read_data_o),
    .prbs_enable_o     (prbs_enable),
    .recal_enable_o    (recal_enable),
    .calibrate_o       (calibrate),
    .errors_clear_o    (errors_clear),
    .target_o          (target),
    .period_o          (period),
    .grant_timeout_o   (grant_timeout),
    .cal_timeout_o     (cal_timeout),
    .done_i            (cal_done_o),
    .fail_i            (cal_fail_o),
    .grant_timed_out_i (grant_timed_out),
    .busy_i            (busy),
    .aligned_i         (aligned),
    .ready_i           (ready_o),
    .overflow_i        (overflow),
    .code_i            (code_o),
    .errors_i          (errors)
  );

  // Lanes
  for (genvar l = 0; l < Lanes; l++) begin : g_lane
    lane u_lane (
      .clk_i             (clk_i),
      .rst_ni            (rst_n),
      .tx_clk_i          (tx_clk_i),
      .tx_rst_ni         (rst_ni),
      .rx_clk_i          (rx_clk_i[l]),
      .tx_bits_o         (tx_bits_o[4*l +: 4]),
      .rx_bits_i         (rx_bits_i[4*l +: 4]),
      .code_o            (code_o[5*l +: 5]),
      .cal_o             (cal_o[l]),
      .des4_rst_o        (des4_rst_o[l]),
      .ringdiv_i         (ringdiv_i[l]),
      .cal_req_o         (cal_req_o[l]),
      .cal_grant_i       (cal_grant_i[l]),
      .ready_o           (ready_o[l]),
      .far_req_i         (far_req_i[l]),
      .far_grant_o       (far_grant_o[l]),
      .far_ready_i       (far_ready_i[l]),
      .tx_data_i         (tx_data_i[16*l +: 16]),
      .tx_valid_i        (tx_valid_i[l]),
      .tx_accept_o       (tx_accept_o[l]),
      .rx_data_o         (rx_data_o[16*l +: 16]),
      .rx_valid_o        (rx_valid_o[l]),
      .prbs_enable_i     (prbs_enable[l]),
      .recal_enable_i    (recal_enable[l]),
      .calibrate_i       (calibrate[l]),
      .errors_clear_i    (errors_clear[l]),
      .target_i          (target),
      .period_i          (period),
      .grant_timeout_i   (grant_timeout),
      .cal_timeout_i     (cal_timeout),
      .done_o            (cal_done_o[l]),
      .fail_o            (cal_fail_o[l]),
      .grant_timed_out_o (grant_timed_out[l]),
      .busy_o            (busy[l]),
      .aligned_o         (aligned[l]),
      .overflow_o        (overflow[l]),
      .errors_o          (errors[16*l +: 16])
    );
  end

endmodule
