// baftrack event sequencer

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic \cross ,
  input  logic mode,
  output logic boost,
  output logic freeze,
  output logic valid
);

  localparam int CaptureCycles = 63;
  localparam int ResetCycles   = 4;
  localparam int BlankCycles   = 1024;

  // One-hot state, so that each output comes straight from a flop
  logic idle_q, capture_q, valid_q, reset_q, blank_q;
  logic [9:0] count_q;

  // Synchronise the release of reset
  // rst_n asserts at once and releases on a clock edge, so that every flop
  // leaves reset in the same cycle. A release that reached the mode pipeline
  // one edge after the settle count would read as a change of mode and blank
  // 1024 cycles.
  logic [1:0] release_q;
  logic run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) release_q <= 2'b00;
    else        release_q <= {release_q[0], 1'b1};
  end

  assign run_n = release_q[1];

  // Crossing latch
  // A rising edge of the raw comparator output sets it at once, so that a
  // crossing shorter than a clock cycle still makes an event and boost stays
  // off until CAPTURE takes over. CAPTURE and BLANK hold it cleared, so only
  // a crossing that starts after CAPTURE requests the next one.
  logic seen_q;
  logic seen_clear_n;

  assign seen_clear_n = run_n & ~capture_q & ~blank_q;

  always_ff @(posedge \cross  or negedge seen_clear_n) begin
    if (!seen_clear_n) seen_q <= 1'b0;
    else               seen_q <= 1'b1;
  end

  // Synchronise the latch and mode
  logic seen_meta_q, seen_sync_q;
  logic mode_meta_q, mode_sync_q, mode_last_q;
  logic [1:0] settle_q;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      seen_meta_q <= 1'b0;
      seen_sync_q <= 1'b0;
      mode_meta_q <= 1'b0;
      mode_sync_q <= 1'b0;
      mode_last_q <= 1'b0;
      settle_q    <= 2'd0;
    end else begin
      seen_meta_q <= seen_q;
      seen_sync_q <= seen_meta_q;
      mode_meta_q <= mode;
      mode_sync_q <= mode_meta_q;
      mode_last_q <= mode_sync_q;
      if (settle_q != 2'd3) settle_q <= settle_q + 2'd1;
    end
  end

  // Detect a change of mode
  // The mode pipeline fills during the first three cycles after reset, and a
  // change seen then is the reset value, not a real one.
  logic mode_changed;

  assign mode_changed = (settle_q == 2'd3) && (mode_sync_q != mode_last_q);

  // Step the event states
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      idle_q    <= 1'b1;
      capture_q <= 1'b0;
      valid_q   <= 1'b0;
      reset_q   <= 1'b0;
      blank_q   <= 1'b0;
      count_q   <= '0;
    end else if (mode_changed) begin
      idle_q    <= 1'b0;
      capture_q <= 1'b0;
      valid_q   <= 1'b0;
      reset_q   <= 1'b0;
      blank_q   <= 1'b1;
      count_q   <= '0;
    end else begin
      unique case (1'b1)
        capture_q: begin
          if (count_q == 10'(CaptureCycles - 1)) begin
            capture_q <= 1'b0;
            valid_q   <= 1'b1;
            count_q   <= '0;
          end else begin
            count_q <= count_q + 10'd1;
          end
        end
        valid_q: begin
          valid_q <= 1'b0;
          reset_q <= 1'b1;
        end
        reset_q: begin
          if (count_q == 10'(ResetCycles - 1)) begin
            reset_q   <= 1'b0;
            count_q   <= '0;
            capture_q <= seen_sync_q;
            idle_q    <= ~seen_sync_q;
          end else begin
            count_q <= count_q + 10'd1;
          end
        end
        blank_q: begin
          if (count_q == 10'(BlankCycles - 1)) begin
            blank_q <= 1'b0;
            idle_q  <= 1'b1;
            count_q <= '0;
          end else begin
            count_q <= count_q + 10'd1;
          end
        end
        default: begin
          if (seen_sync_q) begin
            idle_q    <= 1'b0;
            capture_q <= 1'b1;
          end
        end
      endcase
    end
  end

  // Drive the detectors
  // In IDLE boost drops with the raw comparator output and stays off through
  // the latch, before the synchroniser has seen the crossing.
  assign boost  = reset_q | blank_q | (idle_q & ~(\cross  | seen_q));
  assign freeze = valid_q;
  assign valid  = valid_q;

endmodule
