// ==============================================================================
// grant.sv            transmit-side answer to the far calibration request
// ==============================================================================

module grant #(
  parameter int unsigned PreemptWait = logic_pkg::PreemptWait
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic request_i,
  input  logic ready_i,
  input  logic payload_valid_i,
  output logic grant_o,
  output logic send_payload_o
);

  localparam int unsigned WaitWidth = $clog2(PreemptWait + 1);

  logic                 grant_q, grant_d;
  logic [WaitWidth-1:0] wait_q, wait_d;
  logic                 payload_pending;

  // Every wclk is a word boundary, so the grant takes effect on the next word.
  // Payload in a burst gets PreemptWait wclk to reach a gap before it is cut.
  assign payload_pending = payload_valid_i && ready_i;

  always_comb begin
    grant_d = grant_q;
    wait_d  = '0;

    if (!request_i) begin
      grant_d = 1'b0;
    end else if (!grant_q) begin
      wait_d = wait_q + 1'b1;
      if (!payload_pending || wait_q == WaitWidth'(PreemptWait)) begin
        grant_d = 1'b1;
        wait_d  = '0;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      grant_q <= 1'b0;
      wait_q  <= '0;
    end else begin
      grant_q <= grant_d;
      wait_q  <= wait_d;
    end
  end

  assign grant_o        = grant_q;
  assign send_payload_o = payload_pending && !grant_q;

endmodule
