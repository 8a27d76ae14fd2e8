// Turns the gated-ring TDC word into a phase error in TDC LSB.
`timescale 1ps/1ps

module tdc_decode (
  input  logic               clk,
  input  logic               rst_n,
  input  logic        [4:0]  count,
  input  logic        [15:0] phase,
  input  logic               early,          // feedback edge came first
  input  logic               valid,
  input  logic               ready,
  output logic signed [10:0] error,          // TDC LSB, positive raises the code
  output logic               error_valid,
  output logic               word_invalid
);

  // One turn less one LSB: off the turn boundary, so at lock the ring steps back through every
  // stop position and its words average over the whole turn. A run that starts with the
  // feedback lagging reaches it from below without passing a word of one whole turn.
  localparam logic [8:0] SETPOINT = 9'd15;

  logic [8:0] total;
  logic [8:0] total_previous;
  logic [8:0] difference;
  logic signed [10:0] magnitude;             // TDC LSB, negative only for a word read a step back
  logic [3:0] position;
  logic [3:0] ones;
  logic [7:0] johnson;
  logic       primed;                        // total_previous holds the last used word
  logic       usable;

  // JOHNSON POSITION
  // Counting ones keeps the decode monotonic if a phase bit is caught mid-transition.
  assign johnson = phase[7:0];

  assign ones     = 4'($countones(johnson));
  assign position = johnson[7] ? 4'd0 - ones : ones;

  assign total      = {count, position};
  assign difference = total - total_previous;
  assign usable     = valid & ready;

  // A ring that ran only a step or two can read one step back, which wraps to just under
  // 512: such a difference is taken as the small negative it is.
  assign magnitude = (difference >= 9'd480) ? $signed({2'b00, difference}) - 11'sd512
                                            : $signed({2'b00, difference});

  // ERROR REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      total_previous <= 9'd0;
      primed         <= 1'b0;
      error          <= 11'sd0;
      error_valid    <= 1'b0;
      word_invalid   <= 1'b0;
    end else begin
      word_invalid <= ~valid;
      if (usable) begin
        total_previous <= total;
        primed         <= 1'b1;
        error_valid    <= primed;
        if (!primed)
          error <= 11'sd0;
        else if (early)
          error <= $signed({2'b00, SETPOINT}) - magnitude;
        else
          error <= $signed({2'b00, SETPOINT}) + magnitude;
      end else begin
        primed      <= 1'b0;
        error       <= 11'sd0;
        error_valid <= 1'b0;
      end
    end
  end

  // Phase bits 15..8 mirror 7..0 and are not needed by the decode.
  logic unused;
  assign unused = ^phase[15:8];

endmodule
