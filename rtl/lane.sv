// ==============================================================================
// lane.sv             one lane of logic around its decoder
// ==============================================================================

module lane
  import logic_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        tx_clk_i,
  input  logic        tx_rst_ni,
  input  logic        rx_clk_i,

  output logic [3:0]  tx_bits_o,
  input  logic [3:0]  rx_bits_i,

  output logic [4:0]  code_o,
  output logic        cal_o,
  output logic        des4_rst_o,
  input  logic        ringdiv_i,

  output logic        cal_req_o,
  input  logic        cal_grant_i,
  output logic        ready_o,

  input  logic        far_req_i,
  output logic        far_grant_o,
  input  logic        far_ready_i,

  input  logic [15:0] tx_data_i,
  input  logic        tx_valid_i,
  output logic        tx_accept_o,
  output logic [15:0] rx_data_o,
  output logic        rx_valid_o,

  input  logic        prbs_enable_i,
  input  logic        recal_enable_i,
  input  logic        calibrate_i,
  input  logic        errors_clear_i,
  input  logic [9:0]  target_i,
  input  logic [23:0] period_i,
  input  logic [15:0] grant_timeout_i,
  input  logic [15:0] cal_timeout_i,

  output logic        done_o,
  output logic        fail_o,
  output logic        grant_timed_out_o,
  output logic        busy_o,
  output logic        aligned_o,
  output logic        overflow_o,
  output logic [15:0] errors_o
);

  // ---------------------------------------------------------------------------
  // Transmit
  // ---------------------------------------------------------------------------

  logic        far_req;
  logic        far_ready;
  logic        payload_valid;
  logic        send_payload;
  logic [15:0] payload;
  logic [15:0] prbs_word;
  logic [15:0] tx_word_q;
  logic        tx_toggle_q;
  logic        tx_rst_n;

  synchroniser u_far_req_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (far_req_i),
    .q_o    (far_req)
  );

  synchroniser u_far_ready_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (far_ready_i),
    .q_o    (far_ready)
  );

  assign payload_valid = prbs_enable_i || tx_valid_i;
  assign payload       = prbs_enable_i ? prbs_word : tx_data_i;

  grant u_grant (
    .clk_i           (clk_i),
    .rst_ni          (rst_ni),
    .request_i       (far_req),
    .ready_i         (far_ready),
    .payload_valid_i (payload_valid),
    .grant_o         (far_grant_o),
    .send_payload_o  (send_payload)
  );

  // Idle slots carry the training word
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_word_q   <= TrainingWord;
      tx_toggle_q <= 1'b0;
    end else begin
      tx_word_q   <= send_payload ? payload : TrainingWord;
      tx_toggle_q <= ~tx_toggle_q;
    end
  end

  assign tx_accept_o = send_payload && !prbs_enable_i;

  // tx_rst_ni is the top's reset input, released here on txclk
  synchroniser u_tx_reset_sync (
    .clk_i  (tx_clk_i),
    .rst_ni (tx_rst_ni),
    .d_i    (1'b1),
    .q_o    (tx_rst_n)
  );

  ser16 u_ser16 (
    .clk_i         (tx_clk_i),
    .rst_ni        (tx_rst_n),
    .word_i        (tx_word_q),
    .word_toggle_i (tx_toggle_q),
    .bits_o        (tx_bits_o)
  );

  // ---------------------------------------------------------------------------
  // Receive
  // ---------------------------------------------------------------------------

  logic        rx_reset;
  logic        rx_release_n;
  logic        rx_rst_n;
  logic        rx_aligned;
  logic        rx_overflow;
  logic        rx_valid;
  logic        rx_training;
  logic [15:0] rx_word;

  // des4 is released on wclk, straight from seq's rx reset flop, because its
  // reset stops the dividers that make rxclk. It takes the release at any phase
  // of rclk, and des16 finds the word wherever its dividers start. The write side
  // of des16 is released on rxclk, two edges after des4 starts it again.
  assign des4_rst_o   = rx_reset;
  assign rx_release_n = rst_ni && !rx_reset;

  synchroniser u_rx_reset_sync (
    .clk_i  (rx_clk_i),
    .rst_ni (rx_release_n),
    .d_i    (1'b1),
    .q_o    (rx_rst_n)
  );

  des16 u_des16 (
    .rx_clk_i   (rx_clk_i),
    .rx_rst_ni  (rx_rst_n),
    .bits_i     (rx_bits_i),
    .aligned_o  (rx_aligned),
    .overflow_o (rx_overflow),
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .clear_i    (rx_reset),
    .valid_o    (rx_valid),
    .training_o (rx_training),
    .word_o     (rx_word)
  );

  synchroniser u_aligned_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (rx_aligned),
    .q_o    (aligned_o)
  );

  synchroniser u_overflow_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (rx_overflow),
    .q_o    (overflow_o)
  );

  assign rx_valid_o = rx_valid && !rx_training;
  assign rx_data_o  = rx_word;

  prbs u_prbs (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .next_i     (send_payload && prbs_enable_i),
    .word_o     (prbs_word),
    .check_i    (rx_valid_o && prbs_enable_i),
    .received_i (rx_word),
    .clear_i    (errors_clear_i),
    .errors_o   (errors_o)
  );

  // ---------------------------------------------------------------------------
  // Ring counters and calibration
  // ---------------------------------------------------------------------------
  // ringdiv is never sampled as data. Each of its edges clocks a Gray counter
  // in the ring's own domain, and seq reads both through synchronisers. The
  // counters leave reset while the open ring holds ringdiv high, so their
  // release is safe.

  logic       ring_fall_clk;
  logic [9:0] ring_rise_gray, ring_fall_gray;
  logic [9:0] ring_rise_seen, ring_fall_seen;
  logic       cal_grant;

  assign ring_fall_clk = ~ringdiv_i;

  gray_counter #(
    .Width (10)
  ) u_ring_rise (
    .clk_i    (ringdiv_i),
    .rst_ni   (rst_ni),
    .clear_i  (1'b0),
    .enable_i (1'b1),
    .binary_o (),
    .gray_o   (ring_rise_gray)
  );

  gray_counter #(
    .Width (10)
  ) u_ring_fall (
    .clk_i    (ring_fall_clk),
    .rst_ni   (rst_ni),
    .clear_i  (1'b0),
    .enable_i (1'b1),
    .binary_o (),
    .gray_o   (ring_fall_gray)
  );

  synchroniser #(
    .Width (10)
  ) u_ring_rise_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ring_rise_gray),
    .q_o    (ring_rise_seen)
  );

  synchroniser #(
    .Width (10)
  ) u_ring_fall_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ring_fall_gray),
    .q_o    (ring_fall_seen)
  );

  synchroniser u_grant_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (cal_grant_i),
    .q_o    (cal_grant)
  );

  seq u_seq (
    .clk_i            (clk_i),
    .rst_ni           (rst_ni),
    .target_i         (target_i),
    .period_i         (period_i),
    .grant_timeout_i  (grant_timeout_i),
    .cal_timeout_i    (cal_timeout_i),
    .recal_enable_i   (recal_enable_i),
    .calibrate_i      (calibrate_i),
    .grant_i          (cal_grant),
    .aligned_i        (aligned_o),
    .rx_valid_i       (rx_valid),
    .rx_training_i    (rx_training),
    .ring_rise_gray_i (ring_rise_seen),
    .ring_fall_gray_i (ring_fall_seen),
    .code_o           (code_o),
    .cal_o            (cal_o),
    .rx_reset_o       (rx_reset),
    .request_o        (cal_req_o),
    .ready_o          (ready_o),
    .done_o           (done_o),
    .fail_o           (fail_o),
    .grant_timeout_o  (grant_timed_out_o),
    .busy_o           (busy_o)
  );

endmodule
