// ==============================================================================
// prbs.sv             PRBS7 source and self-synchronising checker
// ==============================================================================

module prbs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        next_i,
  output logic [15:0] word_o,

  input  logic        check_i,
  input  logic [15:0] received_i,
  input  logic        clear_i,
  output logic [15:0] errors_o
);

  // Source
  // Bit n is bit n-7 XOR bit n-6 (x^7 + x^6 + 1), bit 0 of a word first. The
  // history starts at all ones, as the lane model's sequence does.
  logic [6:0]  history_q;
  logic [22:0] source_bits;

  always_comb begin
    source_bits = {16'b0, history_q};
    for (int i = 0; i < 16; i++) begin
      source_bits[7 + i] = source_bits[i] ^ source_bits[i + 1];
    end
  end

  assign word_o = source_bits[22:7];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '1;
    end else if (next_i) begin
      history_q <= source_bits[22:16];
    end
  end

  // Checker
  logic [6:0]  received_q;
  logic        primed_q;
  logic [22:0] received_bits;
  logic [15:0] mismatch;
  logic [4:0]  word_errors;
  logic [16:0] errors_sum;
  logic [15:0] errors_q, errors_d;

  always_comb begin
    received_bits = {received_i, received_q};
    word_errors   = '0;
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = received_bits[7 + i] ^ received_bits[i] ^ received_bits[i + 1];
      word_errors = word_errors + 5'(mismatch[i]);
    end

    errors_sum = {1'b0, errors_q} + 17'(word_errors);
    errors_d   = errors_q;
    if (clear_i) begin
      errors_d = '0;
    end else if (check_i && primed_q) begin
      errors_d = errors_sum[16] ? '1 : errors_sum[15:0];
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      received_q <= '0;
      primed_q   <= 1'b0;
      errors_q   <= '0;
    end else begin
      errors_q <= errors_d;
      if (check_i) begin
        received_q <= received_i[15:9];
        primed_q   <= 1'b1;
      end
    end
  end

  assign errors_o = errors_q;

endmodule
