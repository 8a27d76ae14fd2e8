// Reference activity, loss-of-reference flag, return count and dead-zone detection.
`timescale 1ps/1ps

module ref_monitor (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               ref_clk,
  input  logic               ref_rst_n,      // asynchronous, for the reference counter only
  input  logic               open,           // gate open: LOCKED, HOLD, ACQUIRE entered from either
  input  logic               holding,        // HOLD
  input  logic               calibrating,    // BAND_SEARCH, GAIN_CAL, ACQUIRE from GAIN_CAL
  input  logic               waiting,        // NO_REF
  input  logic               zone_enable,
  input  logic               added,          // a DCO cycle was added in the last three edges
  input  logic               add_cycle,      // the sequencer asks the divider for one more cycle
  input  logic               valid,
  input  logic               ready,
  input  logic signed [10:0] error,          // TDC LSB
  input  logic               error_valid,
  output logic               lor,
  output logic               returned,       // pulse, RETURN_EDGES reference edges counted in HOLD
  output logic               no_ref,
  output logic               ref_back,       // RETURN_EDGES reference edges counted in NO_REF
  output logic               zone,           // pulse, a run of unusable words with the reference present
  output logic        [7:0]  ref_count,      // reference edges, synchronised
  output logic               stopped         // count still for STOP_CYCLES edges
);

  localparam logic [7:0]  RETURN_EDGES = 8'd64;
  localparam logic [1:0]  STOP_CYCLES  = 2'd2;
  localparam logic [1:0]  ZONE_WORDS   = 2'd3;   // one less than the run of unusable words
  localparam logic [10:0] CLEAR_LIMIT  = 11'd32; // words this near the set point lie over 1 ns clear of the dead zone

  logic [7:0] ref_binary;
  logic [7:0] ref_gray;
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] count_previous;
  logic [7:0] count_step;
  logic [1:0] still_cycles;
  logic       stopping;                      // the edge that makes it STOP_CYCLES
  logic [7:0] ref_edges;
  logic [7:0] hold_edges;
  logic [1:0] unusable_words;
  logic       missed;                        // previous conversion had valid low
  logic       word_clear;                    // last usable word lay clear of the dead zone
  logic [10:0] magnitude;
  logic [1:0]  stretch_history;              // clk_dig periods lengthened by a cycle, newest first
  logic        stretched;                    // the period under count_step was lengthened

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

  // The second flop takes the falling edge, so the count reaches the rising edge a period
  // sooner. With both flops on the rising edge the flag came 4 (1 + drift) periods after the
  // missing edge, past 4 with the DCO slow. Half a period (2 ns) still resolves the first flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) gray_meta <= 8'd0;
    else        gray_meta <= ref_gray;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) gray_sync <= 8'd0;
    else        gray_sync <= gray_meta;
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
      if (count_step != 8'd0)               still_cycles <= 2'd0;
      else if (still_cycles != STOP_CYCLES) still_cycles <= still_cycles + 2'd1;
    end
  end

  assign stopped  = still_cycles == STOP_CYCLES;
  assign stopping = count_step == 8'd0 && still_cycles >= STOP_CYCLES - 2'd1;
  assign no_ref   = calibrating && stopped;

  // RETURN COUNTS
  // NO_REF and HOLD both count reference edges, so a return whose edges sit in the
  // TDC's dead zone is still seen.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_edges  <= 8'd0;
      hold_edges <= 8'd0;
      returned   <= 1'b0;
    end else begin
      if (!waiting || stopped)          ref_edges <= 8'd0;
      else if (ref_edges < RETURN_EDGES) ref_edges <= ref_edges + count_step;

      if (!holding || stopped)           hold_edges <= 8'd0;
      else if (hold_edges < RETURN_EDGES) hold_edges <= hold_edges + count_step;

      returned <= holding && !returned && hold_edges >= RETURN_EDGES;
    end
  end

  assign ref_back = waiting && ref_edges >= RETURN_EDGES;

  // DEAD ZONE
  // A run of unusable words with the counter moving means the reference edge sits where
  // the TDC cannot finish its word before clk_dig. The sequencer then adds cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      unusable_words <= 2'd0;
      zone           <= 1'b0;
    end else begin
      zone <= 1'b0;
      if (!zone_enable || stopped || added || (valid && ready))
        unusable_words <= 2'd0;
      else if (unusable_words == ZONE_WORDS) begin
        unusable_words <= 2'd0;
        zone           <= 1'b1;
      end else
        unusable_words <= unusable_words + 2'd1;
    end
  end

  // STRETCHED PERIODS
  // The divider reads p_sel and s only after the clk_dig rise that changes them, so an add
  // lengthens exactly the clk_dig period that this rise starts, at every N. Only an add
  // asked for on a valid word is marked. On a valid-low word the divider takes a crossing's
  // add but drops a walk add, and add_cycle does not tell them apart. count_step covers a
  // period one edge after it ends.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stretch_history <= 2'd0;
    else        stretch_history <= {stretch_history[0], add_cycle && valid};
  end

  assign stretched = stretch_history[1];

  // MISSING EDGES
  // Sampling valid directly raises the flag on the edge that sees the second miss, 1.5
  // periods after the missing reference edge. A live edge near clk_dig also leaves valid
  // low, so two misses count at once only after a usable word near the set point and with
  // no cycle added since. Otherwise they also need the counter stopped, and the flag comes
  // on its second still edge, at most 3 (1 + drift) periods after the missing edge, or on
  // the first if the still period was lengthened by an add. A lengthened period is a
  // reference period and one DCO cycle, so with the reference live it always holds an edge.
  assign magnitude = error < 0 ? 11'(-error) : 11'(error);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      missed     <= 1'b0;
      word_clear <= 1'b0;
      lor        <= 1'b0;
    end else begin
      missed <= ~valid;
      if (error_valid) word_clear <= magnitude <= CLEAR_LIMIT;

      if (!open || returned)
        lor <= 1'b0;
      else if (!valid && missed && ((word_clear && !added) || stopping || (count_step == 8'd0 && stretched)))
        lor <= 1'b1;
    end
  end

endmodule
