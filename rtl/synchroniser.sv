// ==============================================================================
// synchroniser.sv     two-flop synchroniser
// ==============================================================================

module synchroniser #(
  parameter int unsigned Width      = 1,
  parameter bit          ResetValue = 1'b0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  output logic [Width-1:0] q_o
);

  logic [Width-1:0] first_q;
  logic [Width-1:0] second_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      first_q  <= {Width{ResetValue}};
      second_q <= {Width{ResetValue}};
    end else begin
      first_q  <= d_i;
      second_q <= first_q;
    end
  end

  assign q_o = second_q;

endmodule
