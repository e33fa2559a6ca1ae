// ==============================================================================
// seq.sv              lane calibration sequencer
// ==============================================================================

module seq
  import logic_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [9:0]  target_i,
  input  logic [23:0] period_i,
  input  logic [15:0] grant_timeout_i,
  input  logic [15:0] cal_timeout_i,
  input  logic        recal_enable_i,
  input  logic        calibrate_i,

  input  logic        grant_i,
  input  logic        aligned_i,
  input  logic        rx_valid_i,
  input  logic        rx_training_i,
  input  logic [9:0]  ring_rise_gray_i,
  input  logic [9:0]  ring_fall_gray_i,

  output logic [4:0]  code_o,
  output logic        cal_o,
  output logic        rx_reset_o,
  output logic        request_o,
  output logic        ready_o,
  output logic        done_o,
  output logic        fail_o,
  output logic        grant_timeout_o,
  output logic        busy_o
);

  typedef enum logic [3:0] {
    Request,
    Drain,
    Start,
    Settle,
    Measure,
    Decide,
    Release,
    Align,
    Run
  } state_e;

  function automatic logic [9:0] gray_to_binary(logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) begin
      binary[i] = binary[i + 1] ^ gray[i];
    end
    return binary;
  endfunction

  state_e      state_q, state_d;
  logic [15:0] timer_q, timer_d;
  logic [15:0] since_grant_q, since_grant_d;
  logic [23:0] period_q, period_d;
  logic [2:0]  training_q, training_d;
  logic        first_q, first_d;
  logic        calibrate_q, calibrate_d;

  logic [4:0]  code_q, code_d;
  logic [4:0]  search_q, search_d;
  logic [4:0]  trial_bit_q, trial_bit_d;
  logic [2:0]  step_q, step_d;
  logic [10:0] count_low_q, count_low_d;
  logic [10:0] count_high_q, count_high_d;
  logic        low_valid_q, low_valid_d;
  logic        high_valid_q, high_valid_d;
  logic        abort_q, abort_d;
  logic [9:0]  rise_start_q, rise_start_d;
  logic [9:0]  fall_start_q, fall_start_d;
  logic [4:0]  good_code_q, good_code_d;
  logic        good_valid_q, good_valid_d;

  logic        request_q, request_d;
  logic        ready_q, ready_d;
  logic        done_q, done_d;
  logic        fail_q, fail_d;
  logic        grant_timeout_q, grant_timeout_d;

  // Window count
  // Two registers follow the synchronisers, so that the window's decision at the slow corner
  // waits on a comparison alone: the binary counts (rise_now_q, fall_now_q) and the count since
  // the window's start (count_q). The start is taken a wclk before the end of Settle, so start
  // and end both come two wclk late and the window keeps its 256 wclk.
  logic [9:0]  rise_now_q, fall_now_q;
  logic [9:0]  rise_count, fall_count;
  logic [10:0] count_q, count_d;
  logic        keep;
  logic        bracket;
  logic [10:0] above, below;

  assign rise_count = rise_now_q - rise_start_q;
  assign fall_count = fall_now_q - fall_start_q;
  assign count_d    = {1'b0, rise_count} + {1'b0, fall_count};
  assign keep       = count_q > {1'b0, target_i};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rise_now_q <= '0;
      fall_now_q <= '0;
      count_q    <= '0;
    end else begin
      rise_now_q <= gray_to_binary(ring_rise_gray_i);
      fall_now_q <= gray_to_binary(ring_fall_gray_i);
      count_q    <= count_d;
    end
  end

  // Result
  // count_low is the count at the search's code c, count_high the count at
  // c + 1. They bracket the target when the ring is too fast at c and not at
  // c + 1, and the code nearer the target is kept.
  assign bracket = low_valid_q && high_valid_q && !abort_q
                   && count_low_q > {1'b0, target_i} && count_high_q <= {1'b0, target_i};
  assign above   = count_low_q - {1'b0, target_i};
  assign below   = {1'b0, target_i} - count_high_q;

  // Recal period
  // period_q < period_i - 1, without the decrement between the register input and the
  // comparison: the same test as period_q + 1 < period_i, but for period_i = 0, where the
  // decrement wraps to all ones.
  logic period_running;

  assign period_running = period_i == '0 ? period_q != '1
                                         : {1'b0, period_q} + 25'd1 < {1'b0, period_i};

  // States of a calibration
  logic timing_out;
  logic ring_closed;

  assign timing_out  = state_q == Drain || state_q == Start || state_q == Settle
                       || state_q == Measure;
  assign ring_closed = state_d == Start || state_d == Settle || state_d == Measure;

  // A search starts only from Request on a grant at the first calibration, or from Drain once
  // the training run is out and the time-out has not struck. Taken from these sources rather
  // than from the next state, it waits on no window count.
  logic fresh;
  logic timed_out;

  assign timed_out = since_grant_q == cal_timeout_i;
  assign fresh     = (state_q == Request && grant_i && first_q)
                     || (state_q == Drain && training_q == 3'(TrainingRun) && !timed_out);

  always_comb begin
    state_d         = state_q;
    timer_d         = timer_q + 1'b1;
    since_grant_d   = since_grant_q + 1'b1;
    period_d        = period_q;
    training_d      = training_q;
    first_d         = first_q;
    calibrate_d     = calibrate_q;
    code_d          = code_q;
    search_d        = search_q;
    trial_bit_d     = trial_bit_q;
    step_d          = step_q;
    count_low_d     = count_low_q;
    count_high_d    = count_high_q;
    low_valid_d     = low_valid_q;
    high_valid_d    = high_valid_q;
    abort_d         = abort_q;
    rise_start_d    = rise_start_q;
    fall_start_d    = fall_start_q;
    good_code_d     = good_code_q;
    good_valid_d    = good_valid_q;
    request_d       = request_q;
    ready_d         = ready_q;
    done_d          = done_q;
    fail_d          = fail_q;
    grant_timeout_d = grant_timeout_q;

    unique case (state_q)

      // Wait for the far sender
      Request: begin
        if (grant_i) begin
          ready_d         = 1'b0;
          grant_timeout_d = 1'b0;
          since_grant_d   = '0;
          training_d      = '0;
          timer_d         = '0;
          if (first_q) begin
            state_d = Start;
          end else begin
            state_d = Drain;
          end
        end else if (timer_q == grant_timeout_i - 1'b1) begin
          grant_timeout_d = 1'b1;
          request_d       = 1'b0;
          period_d        = '0;
          state_d         = Run;
        end
      end

      // Flush payload in flight
      // Payload sent before the grant may still be in the FIFO, so cal waits
      // for a run of training words to come out of it.
      Drain: begin
        timer_d = '0;
        if (rx_valid_i) begin
          training_d = rx_training_i ? training_q + 1'b1 : '0;
        end
        if (training_q == 3'(TrainingRun)) begin
          state_d = Start;
        end
      end

      // Close the ring on the first trial
      Start: begin
        if (timer_q == 16'(StartWait - 1)) begin
          timer_d = '0;
          state_d = Settle;
        end
      end

      Settle: begin
        if (timer_q == 16'(SettleWait - 2)) begin
          rise_start_d = rise_now_q;
          fall_start_d = fall_now_q;
        end
        if (timer_q == 16'(SettleWait - 1)) begin
          timer_d = '0;
          state_d = Measure;
        end
      end

      Measure: begin
        if (timer_q == 16'(WindowLength - 1)) begin
          timer_d = '0;
          step_d  = step_q + 1'b1;
          state_d = Settle;

          if (count_q == '0) begin
            abort_d = 1'b1;
            state_d = Decide;
          end else if (step_q < 3'd5) begin

            // Binary search step. The last trial dropped is always c + 1, so its count is
            // kept, and a code is never measured twice with results on both sides of the target.
            if (keep) begin
              search_d    = code_q;
              count_low_d = count_q;
              low_valid_d = 1'b1;
            end else begin
              count_high_d = count_q;
              high_valid_d = 1'b1;
            end
            trial_bit_d = trial_bit_q >> 1;
            code_d      = search_d | trial_bit_d;

            // Sixth window on whichever of c and c + 1 has no count, none if both have
            if (trial_bit_q[0]) begin
              if (!low_valid_d) begin
                code_d = search_d;
              end else if (!high_valid_d && search_d != 5'd31) begin
                code_d = search_d + 1'b1;
              end else begin
                state_d = Decide;
              end
            end

          end else begin
            if (code_q == search_q) begin
              count_low_d = count_q;
              low_valid_d = 1'b1;
            end else begin
              count_high_d = count_q;
              high_valid_d = 1'b1;
            end
            state_d = Decide;
          end
        end
      end

      // Keep the result, or the last good code
      Decide: begin
        timer_d = '0;
        state_d = Release;
        if (bracket) begin
          code_d       = above > below ? search_q + 1'b1 : search_q;
          good_code_d  = code_d;
          good_valid_d = 1'b1;
          done_d       = 1'b1;
          fail_d       = 1'b0;
        end else begin
          code_d = good_valid_q ? good_code_q : search_q;
          done_d = 1'b0;
          fail_d = 1'b1;
        end
      end

      // Hold des4 and des16 after the ring opens, Decide being the first wclk
      Release: begin
        if (timer_q == 16'(ReleaseWait - 2)) begin
          state_d = Align;
        end
      end

      Align: begin
        if (aligned_i) begin
          ready_d   = 1'b1;
          request_d = 1'b0;
          first_d   = 1'b0;
          period_d  = '0;
          state_d   = Run;
        end
      end

      // A new request waits for the last grant to drop, so that a grant
      // still high from the last calibration is never taken as the answer.
      Run: begin
        if (period_running) begin
          period_d = period_q + 1'b1;
        end
        if (calibrate_i) begin
          calibrate_d = 1'b1;
        end
        if (!grant_i && (calibrate_d || (recal_enable_i && !period_running))) begin
          calibrate_d = 1'b0;
          request_d   = 1'b1;
          timer_d     = '0;
          state_d     = Request;
        end
      end

      default: state_d = Run;
    endcase

    // Calibration time-out, counted from the grant
    if (timing_out && timed_out) begin
      abort_d = 1'b1;
      state_d = Decide;
    end

    // Fresh search
    if (fresh) begin
      code_d       = 5'd16;
      search_d     = '0;
      trial_bit_d  = 5'd16;
      step_d       = '0;
      low_valid_d  = 1'b0;
      high_valid_d = 1'b0;
      abort_d      = 1'b0;
      timer_d      = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= Request;
      timer_q         <= '0;
      since_grant_q   <= '0;
      period_q        <= '0;
      training_q      <= '0;
      first_q         <= 1'b1;
      calibrate_q     <= 1'b0;
      code_q          <= 5'd16;
      search_q        <= '0;
      trial_bit_q     <= 5'd16;
      step_q          <= '0;
      count_low_q     <= '0;
      count_high_q    <= '0;
      low_valid_q     <= 1'b0;
      high_valid_q    <= 1'b0;
      abort_q         <= 1'b0;
      rise_start_q    <= '0;
      fall_start_q    <= '0;
      good_code_q     <= '0;
      good_valid_q    <= 1'b0;
      request_q       <= 1'b1;
      ready_q         <= 1'b0;
      done_q          <= 1'b0;
      fail_q          <= 1'b0;
      grant_timeout_q <= 1'b0;
    end else begin
      state_q         <= state_d;
      timer_q         <= timer_d;
      since_grant_q   <= since_grant_d;
      period_q        <= period_d;
      training_q      <= training_d;
      first_q         <= first_d;
      calibrate_q     <= calibrate_d;
      code_q          <= code_d;
      search_q        <= search_d;
      trial_bit_q     <= trial_bit_d;
      step_q          <= step_d;
      count_low_q     <= count_low_d;
      count_high_q    <= count_high_d;
      low_valid_q     <= low_valid_d;
      high_valid_q    <= high_valid_d;
      abort_q         <= abort_d;
      rise_start_q    <= rise_start_d;
      fall_start_q    <= fall_start_d;
      good_code_q     <= good_code_d;
      good_valid_q    <= good_valid_d;
      request_q       <= request_d;
      ready_q         <= ready_d;
      done_q          <= done_d;
      fail_q          <= fail_d;
      grant_timeout_q <= grant_timeout_d;
    end
  end

  // cal and the rx reset leave from flops of their own, because the decoder and
  // des4 take them as asynchronous controls and a decoded state could glitch.
  logic cal_q;
  logic rx_reset_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_q      <= 1'b0;
      rx_reset_q <= 1'b1;
    end else begin
      cal_q      <= ring_closed;
      rx_reset_q <= ring_closed || state_d == Decide || state_d == Release
                    || (first_d && state_d == Request);
    end
  end

  assign cal_o      = cal_q;
  assign rx_reset_o = rx_reset_q;

  assign code_o          = code_q;
  assign request_o       = request_q;
  assign ready_o         = ready_q;
  assign done_o          = done_q;
  assign fail_o          = fail_q;
  assign grant_timeout_o = grant_timeout_q;
  assign busy_o          = state_q != Align && state_q != Run;

endmodule
