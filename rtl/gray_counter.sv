// ==============================================================================
// gray_counter.sv     binary counter with a registered Gray copy
// ==============================================================================

module gray_counter #(
  parameter int unsigned Width = 10
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             clear_i,
  input  logic             enable_i,
  output logic [Width-1:0] binary_o,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] binary_q, binary_d;
  logic [Width-1:0] gray_q, gray_d;

  always_comb begin
    binary_d = binary_q;
    if (clear_i) begin
      binary_d = '0;
    end else if (enable_i) begin
      binary_d = binary_q + 1'b1;
    end
    gray_d = binary_d ^ (binary_d >> 1);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      binary_q <= '0;
      gray_q   <= '0;
    end else begin
      binary_q <= binary_d;
      gray_q   <= gray_d;
    end
  end

  assign binary_o = binary_q;
  assign gray_o   = gray_q;

endmodule
