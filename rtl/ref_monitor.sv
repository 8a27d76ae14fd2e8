// Reference activity, loss-of-reference flag and dead-zone slips.
`timescale 1ps/1ps

module ref_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,               // asynchronous, for the reference counter only
  input  logic       locked,                  // LOCKED
  input  logic       reacquiring,             // ACQUIRE entered from HOLD
  input  logic       calibrating,             // BAND_SEARCH, GAIN_CAL, ACQUIRE from GAIN_CAL
  input  logic       waiting,                 // NO_REF
  input  logic       slip_enable,
  input  logic       valid,
  input  logic       ready,
  output logic       lor,
  output logic       returned,                // pulse, reference back for RETURN_COUNT words
  output logic       no_ref,
  output logic       ref_back,                // RETURN_COUNT reference edges counted in NO_REF
  output logic       slip,                    // pulse, add one DCO cycle to one feedback period
  output logic [7:0] ref_count                // reference edges, synchronised
);

  localparam logic [6:0] RETURN_COUNT = 7'd64;
  localparam logic [7:0] RETURN_EDGES = 8'd64;
  localparam logic [1:0] STOP_CYCLES  = 2'd2;
  localparam logic [1:0] SLIP_WORDS   = 2'd3;  // one less than the run of unusable words

  logic [7:0] ref_binary;
  logic [7:0] ref_gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] count_previous;
  logic [7:0] count_step;
  logic [1:0] still_cycles;
  logic       stopped;                       // count still for STOP_CYCLES edges
  logic [7:0] ref_edges;
  logic [1:0] unusable_words;
  logic       missed;                         // previous conversion had valid low
  logic [6:0] good_words;

  // REFERENCE COUNTER
  // The only logic on ref_clk. A Gray code changes one bit an edge, so the two-flop
  // synchroniser below reads either the old or the new count.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_binary <= 8'd0;
      ref_gray   <= 8'd0;
    end else begin
      ref_binary <= ref_binary + 8'd1;
      ref_gray   <= (ref_binary + 8'd1) ^ ((ref_binary + 8'd1) >> 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= 8'd0;
      gray_sync <= 8'd0;
    end else begin
      gray_meta <= ref_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb
    for (int i = 0; i < 8; i++) ref_count[i] = ^(gray_sync >> i);

  assign count_step = ref_count - count_previous;

  // ACTIVITY
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_previous <= 8'd0;
      still_cycles   <= 2'd0;
    end else begin
      count_previous <= ref_count;
      if (count_step != 8'd0)          still_cycles <= 2'd0;
      else if (still_cycles != STOP_CYCLES) still_cycles <= still_cycles + 2'd1;
    end
  end

  assign stopped = still_cycles == STOP_CYCLES;
  assign no_ref  = calibrating && stopped;

  // RETURN IN NO_REF
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      ref_edges <= 8'd0;
    else if (!waiting || stopped)
      ref_edges <= 8'd0;
    else if (ref_edges < RETURN_EDGES)
      ref_edges <= ref_edges + count_step;
  end

  assign ref_back = waiting && ref_edges >= RETURN_EDGES;

  // DEAD-ZONE SLIP
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unusable_words <= 2'd0;
      slip           <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (!slip_enable || stopped || (valid && ready))
        unusable_words <= 2'd0;
      else if (unusable_words == SLIP_WORDS) begin
        unusable_words <= 2'd0;
        slip           <= 1'b1;
      end else
        unusable_words <= unusable_words + 2'd1;
    end
  end

  // MISSING EDGES
  // Sampling valid directly, not the decoded word_invalid, raises the flag on the edge
  // that sees the second miss, 1.5 periods after the missing reference edge. In a
  // re-acquisition the counter must have stopped too, because a reference edge erased by
  // the clear also leaves valid low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      missed     <= 1'b0;
      lor        <= 1'b0;
      returned   <= 1'b0;
      good_words <= 7'd0;
    end else begin
      missed   <= ~valid;
      returned <= 1'b0;

      if (!lor) begin
        good_words <= 7'd0;
        if ((locked || (reacquiring && stopped)) && !valid && missed)
          lor <= 1'b1;
      end else if (!(valid && ready)) begin
        good_words <= 7'd0;
      end else if (good_words == RETURN_COUNT - 7'd1) begin
        good_words <= 7'd0;
        lor        <= 1'b0;
        returned   <= 1'b1;
      end else begin
        good_words <= good_words + 7'd1;
      end
    end
  end

endmodule
