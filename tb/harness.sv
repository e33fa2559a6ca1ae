// ==============================================================================
// harness.sv          sixteen looped-back lanes around the logic
// ==============================================================================

module harness #(
  parameter int unsigned Lanes = 16
) (
  input  logic                clk,
  input  logic                tx_clk,
  input  logic                rst_n,
  input  logic [Lanes-1:0]    ringdiv,

  input  logic [16*Lanes-1:0] rx_phase_ps,
  input  logic [6*Lanes-1:0]  latency_bits,
  input  logic [Lanes-1:0]    grant_block,
  input  logic [Lanes-1:0]    grant_late,
  input  logic [15:0]         grant_late_wclk,
  input  logic [Lanes-1:0]    source_enable,
  input  logic [Lanes-1:0]    window_miss,

  input  logic                reg_write,
  input  logic [8:0]          reg_address,
  input  logic [31:0]         reg_write_data,
  output logic [31:0]         reg_read_data,

  output logic [5*Lanes-1:0]  code,
  output logic [Lanes-1:0]    cal,
  output logic [Lanes-1:0]    cal_done,
  output logic [Lanes-1:0]    cal_fail,
  output logic [Lanes-1:0]    ready,
  output logic [16*Lanes-1:0] source_next,
  output logic [16*Lanes-1:0] sink_words,
  output logic [16*Lanes-1:0] sink_errors,
  output logic [16*Lanes-1:0] sink_last
);

  logic [Lanes-1:0]    rx_clk;
  logic [4*Lanes-1:0]  tx_bits;
  logic [4*Lanes-1:0]  rx_bits;
  logic [Lanes-1:0]    des4_rst;
  logic [Lanes-1:0]    cal_req;
  logic [Lanes-1:0]    cal_grant;
  logic [Lanes-1:0]    far_req;
  logic [Lanes-1:0]    far_grant;
  logic [Lanes-1:0]    far_ready;
  logic [16*Lanes-1:0] tx_data;
  logic [Lanes-1:0]    tx_accept;
  logic [16*Lanes-1:0] rx_data;
  logic [Lanes-1:0]    rx_valid;

  hayline_logic #(
    .Lanes (Lanes)
  ) u_logic (
    .clk_i            (clk),
    .tx_clk_i         (tx_clk),
    .rst_ni           (rst_n),
    .rx_clk_i         (rx_clk),
    .tx_bits_o        (tx_bits),
    .rx_bits_i        (rx_bits),
    .code_o           (code),
    .cal_o            (cal),
    .des4_rst_o       (des4_rst),
    .ringdiv_i        (ringdiv),
    .cal_req_o        (cal_req),
    .cal_grant_i      (cal_grant),
    .ready_o          (ready),
    .far_req_i        (far_req),
    .far_grant_o      (far_grant),
    .far_ready_i      (far_ready),
    .tx_data_i        (tx_data),
    .tx_valid_i       (source_enable),
    .tx_accept_o      (tx_accept),
    .rx_data_o        (rx_data),
    .rx_valid_o       (rx_valid),
    .cal_done_o       (cal_done),
    .cal_fail_o       (cal_fail),
    .reg_write_i      (reg_write),
    .reg_address_i    (reg_address),
    .reg_write_data_i (reg_write_data),
    .reg_read_data_o  (reg_read_data)
  );

  for (genvar l = 0; l < Lanes; l++) begin : g_link

    // des4's ck250 at a phase of its own
    // des4's reset clears its dividers, so ck250 stops low while des4_rst is high,
    // as on transistors, and starts again with a whole pulse after the release.
    logic rx_free;
    logic rx_run = 1'b0;

    always @(tx_clk) begin
      rx_free <= #(rx_phase_ps[16*l +: 16] / 1000.0) tx_clk;
    end

    always @(negedge rx_free or posedge des4_rst[l]) begin
      rx_run <= !des4_rst[l];
    end

    assign rx_clk[l] = rx_free && rx_run;

    // ser4, pads, channel, decoder and des4 as a bit pipeline
    // ser4 takes ser16's bits on txclk's falling edge and des4 hands four bits
    // on rxclk's rising edge. Each release of des4's reset restarts its
    // dividers one bit later, so des16 has to find the word again. While the
    // decoder's window misses the bit, one bit of every four is read wrong.
    logic [63:0] history;
    logic [1:0]  slip;
    logic [5:0]  start;

    always @(negedge tx_clk) begin
      history <= {tx_bits[4*l +: 4], history[63:4]};
    end

    always @(negedge des4_rst[l] or negedge rst_n) begin
      if (!rst_n) slip <= '0;
      else        slip <= slip + 1'b1;
    end

    assign start = 6'd60 - latency_bits[6*l +: 6] - 6'(slip);

    always @(posedge rx_clk[l]) begin
      rx_bits[4*l +: 4] <= des4_rst[l] ? 4'b0 : history[start +: 4] ^ {3'b0, window_miss[l]};
    end

    // Sideband wires between the dies, two flops each way
    logic [1:0]  req_wire, grant_wire, ready_wire;
    logic [15:0] grant_age;
    logic        grant_pass;

    always @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        req_wire   <= '0;
        grant_wire <= '0;
        ready_wire <= '0;
        grant_age  <= '0;
      end else begin
        req_wire   <= {req_wire[0], cal_req[l]};
        grant_wire <= {grant_wire[0], grant_pass};
        ready_wire <= {ready_wire[0], ready[l]};
        grant_age  <= far_grant[l] ? (grant_age == '1 ? grant_age : grant_age + 1'b1) : '0;
      end
    end

    assign grant_pass   = far_grant[l] && !grant_block[l]
                          && (!grant_late[l] || grant_age >= grant_late_wclk);
    assign far_req[l]   = req_wire[1];
    assign cal_grant[l] = grant_wire[1];
    assign far_ready[l] = ready_wire[1];

    // Counting source and in-order sink
    logic [15:0] source, expect_word, words, errors, last;
    logic        seen;

    always @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        source      <= 16'(l * 2048 + 1);
        expect_word <= '0;
        words       <= '0;
        errors      <= '0;
        last        <= '0;
        seen        <= 1'b0;
      end else begin
        if (tx_accept[l]) source <= source + 1'b1;
        if (rx_valid[l]) begin
          if (seen && rx_data[16*l +: 16] != expect_word) errors <= errors + 1'b1;
          expect_word <= rx_data[16*l +: 16] + 1'b1;
          last        <= rx_data[16*l +: 16];
          words       <= words + 1'b1;
          seen        <= 1'b1;
        end
      end
    end

    assign tx_data[16*l +: 16]     = source;
    assign source_next[16*l +: 16] = source;
    assign sink_words[16*l +: 16]  = words;
    assign sink_errors[16*l +: 16] = errors;
    assign sink_last[16*l +: 16]   = last;
  end

endmodule
