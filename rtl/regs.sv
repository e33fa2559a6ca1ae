// ==============================================================================
// regs.sv             lane control and status registers
// ==============================================================================

module regs
  import logic_pkg::*;
#(
  parameter int unsigned Lanes = 16
) (
  input  logic               clk_i,
  input  logic               rst_ni,

  input  logic               write_i,
  input  logic [8:0]         address_i,
  input  logic [31:0]        write_data_i,
  output logic [31:0]        read_data_o,

  output logic [Lanes-1:0]   prbs_enable_o,
  output logic [Lanes-1:0]   recal_enable_o,
  output logic [Lanes-1:0]   calibrate_o,
  output logic [Lanes-1:0]   errors_clear_o,
  output logic [9:0]         target_o,
  output logic [23:0]        period_o,
  output logic [15:0]        grant_timeout_o,
  output logic [15:0]        cal_timeout_o,

  input  logic [Lanes-1:0]   done_i,
  input  logic [Lanes-1:0]   fail_i,
  input  logic [Lanes-1:0]   grant_timed_out_i,
  input  logic [Lanes-1:0]   busy_i,
  input  logic [Lanes-1:0]   aligned_i,
  input  logic [Lanes-1:0]   ready_i,
  input  logic [Lanes-1:0]   overflow_i,
  input  logic [5*Lanes-1:0] code_i,
  input  logic [16*Lanes-1:0] errors_i
);

  // Address map
  // Bit 8 clear: lane registers, lane in bits 7:4, register in bits 3:0.
  // Bit 8 set: shared registers in bits 1:0.
  localparam logic [3:0] LaneControl = 4'd0;
  localparam logic [3:0] LaneStatus  = 4'd1;
  localparam logic [3:0] LaneErrors  = 4'd2;

  localparam logic [1:0] Target       = 2'd0;
  localparam logic [1:0] Period       = 2'd1;
  localparam logic [1:0] GrantTimeout = 2'd2;
  localparam logic [1:0] CalTimeout   = 2'd3;

  logic             shared;
  logic [3:0]       lane;
  logic [3:0]       register;

  assign shared   = address_i[8];
  assign lane     = address_i[7:4];
  assign register = address_i[3:0];

  // Shared registers
  logic [9:0]  target_q;
  logic [23:0] period_q;
  logic [15:0] grant_timeout_q;
  logic [15:0] cal_timeout_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      target_q        <= 10'(TargetReset);
      period_q        <= 24'(PeriodReset);
      grant_timeout_q <= 16'(GrantTimeoutReset);
      cal_timeout_q   <= 16'(CalTimeoutReset);
    end else if (write_i && shared) begin
      unique case (address_i[1:0])
        Target:       target_q        <= write_data_i[9:0];
        Period:       period_q        <= write_data_i[23:0];
        GrantTimeout: grant_timeout_q <= write_data_i[15:0];
        CalTimeout:   cal_timeout_q   <= write_data_i[15:0];
        default:      ;
      endcase
    end
  end

  // Lane control and strobes
  logic [Lanes-1:0] prbs_enable_q;
  logic [Lanes-1:0] recal_enable_q;
  logic [Lanes-1:0] calibrate_q;
  logic [Lanes-1:0] errors_clear_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs_enable_q  <= '0;
      recal_enable_q <= '1;
      calibrate_q    <= '0;
      errors_clear_q <= '0;
    end else begin
      calibrate_q    <= '0;
      errors_clear_q <= '0;
      if (write_i && !shared) begin
        if (register == LaneControl) begin
          prbs_enable_q[lane]  <= write_data_i[0];
          recal_enable_q[lane] <= write_data_i[1];
          calibrate_q[lane]    <= write_data_i[2];
        end
        if (register == LaneErrors) begin
          errors_clear_q[lane] <= 1'b1;
        end
      end
    end
  end

  // Read back
  always_comb begin
    read_data_o = '0;
    if (shared) begin
      unique case (address_i[1:0])
        Target:       read_data_o[9:0]  = target_q;
        Period:       read_data_o[23:0] = period_q;
        GrantTimeout: read_data_o[15:0] = grant_timeout_q;
        CalTimeout:   read_data_o[15:0] = cal_timeout_q;
        default:      ;
      endcase
    end else begin
      unique case (register)
        LaneControl: begin
          read_data_o[0] = prbs_enable_q[lane];
          read_data_o[1] = recal_enable_q[lane];
        end
        LaneStatus: begin
          read_data_o[0]    = done_i[lane];
          read_data_o[1]    = fail_i[lane];
          read_data_o[2]    = grant_timed_out_i[lane];
          read_data_o[3]    = busy_i[lane];
          read_data_o[4]    = aligned_i[lane];
          read_data_o[5]    = ready_i[lane];
          read_data_o[6]    = overflow_i[lane];
          read_data_o[12:8] = code_i[5*lane +: 5];
        end
        LaneErrors: read_data_o[15:0] = errors_i[16*lane +: 16];
        default:    ;
      endcase
    end
  end

  assign prbs_enable_o   = prbs_enable_q;
  assign recal_enable_o  = recal_enable_q;
  assign calibrate_o     = calibrate_q;
  assign errors_clear_o  = errors_clear_q;
  assign target_o        = target_q;
  assign period_o        = period_q;
  assign grant_timeout_o = grant_timeout_q;
  assign cal_timeout_o   = cal_timeout_q;

endmodule
