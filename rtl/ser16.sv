// ==============================================================================
// ser16.sv            word to four bits per txclk
// ==============================================================================

module ser16 (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        word_toggle_i,
  output logic [3:0]  bits_o
);

  logic        toggle_q;
  logic        toggle_seen_q;
  logic        load;
  logic [11:0] shift_q, shift_d;
  logic [3:0]  bits_q, bits_d;

  // Word load
  // word_i and word_toggle_i come from wclk, which is txclk / 4 from the same
  // source, so they cross without a synchroniser. The load falls two txclk
  // after the toggle, when the word has settled, and two before it changes.
  assign load = toggle_q ^ toggle_seen_q;

  always_comb begin
    if (load) begin
      bits_d  = word_i[3:0];
      shift_d = word_i[15:4];
    end else begin
      bits_d  = shift_q[3:0];
      shift_d = {4'b0, shift_q[11:4]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q      <= 1'b0;
      toggle_seen_q <= 1'b0;
      shift_q       <= '0;
      bits_q        <= '0;
    end else begin
      toggle_q      <= word_toggle_i;
      toggle_seen_q <= toggle_q;
      shift_q       <= shift_d;
      bits_q        <= bits_d;
    end
  end

  assign bits_o = bits_q;

endmodule
