// Turns the gated-ring TDC word into a phase error in TDC LSB.
`timescale 1ps/1ps

module tdc_decode (
  input  logic               clk,
  input  logic               rst_n,
  input  logic        [4:0]  count,          // stage 7 counter, advances from position 15 to 0
  input  logic        [4:0]  stage3_count,   // stage 3 counter, advances from position 11 to 12
  input  logic        [15:0] phase,
  input  logic               early,          // feedback edge came first
  input  logic               valid,
  input  logic               ready,
  output logic signed [10:0] error,          // TDC LSB, positive raises the code
  output logic               error_valid,
  output logic               word_skipped,   // usable word that no counter could difference
  output logic               word_invalid
);

  // One turn less one LSB: off the turn boundary, so at lock the ring steps back through every
  // stop position and its words average over the whole turn. A run that starts with the
  // feedback lagging reaches it from below without passing a word of one whole turn.
  localparam logic [8:0] SETPOINT = 9'd15;

  logic [8:0] total;                         // stage 7 turns and position
  logic [8:0] total3;                        // stage 3 turns and position from stage 3
  logic [8:0] total_previous;
  logic [8:0] total3_previous;
  logic [3:0] position_previous;
  logic [8:0] difference;
  logic signed [10:0] magnitude;             // TDC LSB, negative only for a word read a step back
  logic [3:0] position;
  logic [3:0] ones;
  logic [7:0] johnson;
  logic       primed;                        // the previous registers hold the last usable word
  logic       usable;
  logic       stage7_clear;
  logic       stage3_clear;
  logic       skip;

  // JOHNSON POSITION
  // Counting ones keeps the decode monotonic if a phase bit is caught mid-transition.
  assign johnson = phase[7:0];

  assign ones     = 4'($countones(johnson));
  assign position = johnson[7] ? 4'd0 - ones : ones;

  assign total  = {count, position};
  assign total3 = {stage3_count, position + 4'd4};
  assign usable = valid & ready;

  // COUNTER CHOICE
  // A counter may have slipped a turn on a stop within one LSB of its own edge, so each
  // difference is taken from a counter whose stage was clear of its edge at both stops.
  // Taking both stops from one counter cancels its offset and any slip made while it was not
  // read. Where neither qualifies the word is skipped and both totals reload from it.
  assign stage7_clear = !(position == 4'd15 || position == 4'd0 ||
                          position_previous == 4'd15 || position_previous == 4'd0);
  assign stage3_clear = !(position == 4'd11 || position == 4'd12 ||
                          position_previous == 4'd11 || position_previous == 4'd12);
  assign skip         = !stage7_clear && !stage3_clear;
  assign difference   = stage7_clear ? total - total_previous : total3 - total3_previous;

  // A ring that ran only a step or two can read one step back, which wraps to just under
  // 512: such a difference is taken as the small negative it is.
  assign magnitude = (difference >= 9'd480) ? $signed({2'b00, difference}) - 11'sd512
                                            : $signed({2'b00, difference});

  // ERROR REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      total_previous    <= 9'd0;
      total3_previous   <= 9'd0;
      position_previous <= 4'd0;
      primed            <= 1'b0;
      error             <= 11'sd0;
      error_valid       <= 1'b0;
      word_skipped      <= 1'b0;
      word_invalid      <= 1'b0;
    end else begin
      word_invalid <= ~valid;
      if (usable) begin
        total_previous    <= total;
        total3_previous   <= total3;
        position_previous <= position;
        primed            <= 1'b1;
        error_valid       <= primed && !skip;
        word_skipped      <= primed && skip;
        if (!primed || skip)
          error <= 11'sd0;
        else if (early)
          error <= $signed({2'b00, SETPOINT}) - magnitude;
        else
          error <= $signed({2'b00, SETPOINT}) + magnitude;
      end else begin
        primed       <= 1'b0;
        error        <= 11'sd0;
        error_valid  <= 1'b0;
        word_skipped <= 1'b0;
      end
    end
  end

  // Phase bits 15..8 mirror 7..0 and are not needed by the decode.
  logic unused;
  assign unused = ^phase[15:8];

endmodule
