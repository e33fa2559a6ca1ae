// ==============================================================================
// des16.sv            four bits per rxclk to aligned words
// ==============================================================================

module des16 #(
  parameter logic [15:0] TrainingWord = logic_pkg::TrainingWord
) (
  input  logic        rx_clk_i,
  input  logic        rx_rst_ni,
  input  logic [3:0]  bits_i,
  output logic        aligned_o,
  output logic        overflow_o,

  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        clear_i,
  output logic        valid_o,
  output logic        training_o,
  output logic [15:0] word_o
);

  // ---------------------------------------------------------------------------
  // Write side
  // ---------------------------------------------------------------------------
  // des4 changes its bits on rxclk's rising edge, so the whole write side runs
  // on the falling edge, half a cycle later, and clock-tree insertion up to
  // 1.5 ns costs no hold.

  logic capture_clk;
  assign capture_clk = ~rx_clk_i;

  typedef enum logic [1:0] {
    Search,
    Confirm,
    Aligned
  } align_e;

  align_e      align_q, align_d;
  logic [19:0] stream_q;
  logic [1:0]  offset_q, offset_d;
  logic [1:0]  phase_q, phase_d;
  logic [3:0]  head_q, head_d;
  logic [3:0]  match;
  logic [15:0] window;
  logic        boundary;
  logic        write_d, write_q;
  logic [3:0]  slot_write_d, slot_write_q;
  logic        full;
  logic        overflow_q, overflow_d;

  logic [2:0]  write_binary, write_gray;
  logic [2:0]  read_gray, read_gray_seen;
  logic [15:0] memory_q [4];
  logic [3:0]  slot_load_q;
  logic [15:0] word_load_q;

  // Bit-slip windows
  // The stream holds the oldest bit at 0 and the newest nibble at 19:16, and a
  // word that ends in the newest nibble starts at bit 1, 2, 3 or 4. Below the
  // newest nibble, window b held bits 5 + b to 19 of the stream a cycle earlier,
  // so that part is compared then and registered (head_q), and only the newest
  // nibble is compared now: at the slow corner the alignment logic starts at
  // flops, and des4's bits go straight into the stream.
  for (genvar b = 0; b < 4; b++) begin : g_match
    assign head_d[b] = stream_q[19:5 + b] == TrainingWord[14 - b:0];
    assign match[b]  = head_q[b] && stream_q[16 +: b + 1] == TrainingWord[15 - b +: b + 1];
  end

  assign window = stream_q[1 + offset_q +: 16];

  assign boundary = phase_q == 2'd3;

  always_comb begin
    align_d  = align_q;
    offset_d = offset_q;
    phase_d  = phase_q + 2'd1;

    unique case (align_q)
      Search: begin
        if (match != '0) begin
          align_d = Confirm;
          phase_d = '0;
          for (int b = 3; b >= 0; b--) begin
            if (match[b]) begin
              offset_d = 2'(b);
            end
          end
        end
      end
      Confirm: begin
        if (boundary && match[offset_q]) begin
          align_d = Aligned;
        end else if (boundary) begin
          align_d = Search;
        end
      end
      Aligned: begin
      end
      default: align_d = Search;
    endcase
  end

  // The FIFO's write strobe, at the word boundary once aligned, registered a
  // cycle ahead for the same reason: Aligned is never left, and a phase of 2 is
  // followed by 3. No write falls in the cycle before one, so the write pointer
  // still names the slot a cycle later, and each slot's strobe is registered too.
  assign write_d = align_q == Aligned && phase_q == 2'd2;

  always_comb begin
    for (int i = 0; i < 4; i++) begin
      slot_write_d[i] = write_d && write_binary[1:0] == 2'(i);
    end
  end

  assign full       = write_gray == {~read_gray_seen[2:1], read_gray_seen[0]};
  assign overflow_d = overflow_q | (write_q & full);

  always_ff @(posedge capture_clk or negedge rx_rst_ni) begin
    if (!rx_rst_ni) begin
      align_q      <= Search;
      stream_q     <= '0;
      head_q       <= '0;
      offset_q     <= '0;
      phase_q      <= '0;
      write_q      <= 1'b0;
      slot_write_q <= '0;
      overflow_q   <= 1'b0;
    end else begin
      align_q      <= align_d;
      stream_q     <= {bits_i, stream_q[19:4]};
      head_q       <= head_d;
      offset_q     <= offset_d;
      phase_q      <= phase_d;
      write_q      <= write_d;
      slot_write_q <= slot_write_d;
      overflow_q   <= overflow_d;
    end
  end

  // The slot takes its word a cycle after the write, from registers, so that at
  // the slow corner no full flag has to reach 64 flops within the cycle: the write
  // decides and the pointer moves at the boundary, and the word follows one rxclk
  // later, long before the pointer has crossed to wclk and the word is read.
  always_ff @(posedge capture_clk or negedge rx_rst_ni) begin
    if (!rx_rst_ni) begin
      slot_load_q <= '0;
      word_load_q <= '0;
    end else begin
      slot_load_q <= full ? '0 : slot_write_q;
      word_load_q <= window;
    end
  end

  always_ff @(posedge capture_clk or negedge rx_rst_ni) begin
    if (!rx_rst_ni) begin
      for (int i = 0; i < 4; i++) begin
        memory_q[i] <= '0;
      end
    end else begin
      for (int i = 0; i < 4; i++) begin
        if (slot_load_q[i]) begin
          memory_q[i] <= word_load_q;
        end
      end
    end
  end

  gray_counter #(
    .Width (3)
  ) u_write_pointer (
    .clk_i    (capture_clk),
    .rst_ni   (rx_rst_ni),
    .clear_i  (1'b0),
    .enable_i (write_q && !full),
    .binary_o (write_binary),
    .gray_o   (write_gray)
  );

  synchroniser #(
    .Width (3)
  ) u_read_pointer_sync (
    .clk_i  (capture_clk),
    .rst_ni (rx_rst_ni),
    .d_i    (read_gray),
    .q_o    (read_gray_seen)
  );

  assign aligned_o  = align_q == Aligned;
  assign overflow_o = overflow_q;

  // ---------------------------------------------------------------------------
  // Read side
  // ---------------------------------------------------------------------------

  logic [2:0]  read_binary;
  logic [2:0]  write_gray_seen;
  logic        empty;
  logic        read;
  logic        valid_q;
  logic        training_q;
  logic [15:0] word_q;

  synchroniser #(
    .Width (3)
  ) u_write_pointer_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (write_gray),
    .q_o    (write_gray_seen)
  );

  assign empty = read_gray == write_gray_seen;
  assign read  = !empty && !clear_i;

  gray_counter #(
    .Width (3)
  ) u_read_pointer (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .clear_i  (clear_i),
    .enable_i (read),
    .binary_o (read_binary),
    .gray_o   (read_gray)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      valid_q    <= 1'b0;
      training_q <= 1'b0;
      word_q     <= '0;
    end else begin
      valid_q <= read;
      if (read) begin
        word_q     <= memory_q[read_binary[1:0]];
        training_q <= memory_q[read_binary[1:0]] == TrainingWord;
      end
    end
  end

  assign valid_o    = valid_q;
  assign training_o = training_q;
  assign word_o     = word_q;

endmodule
