// Lock and loss-of-lock decisions from the phase error.
`timescale 1ps/1ps

module lock_monitor (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               acquiring,      // ACQUIRE with the filter running
  input  logic               locked,         // LOCKED
  input  logic signed [10:0] error,          // TDC LSB
  input  logic               error_valid,
  input  logic        [15:0] limits,         // unlock limit, lock window
  input  logic               saturated,      // filter word at either end
  output logic               gained,
  output logic               lost
);

  localparam logic [6:0] LOCK_WORDS   = 7'd64;
  localparam logic [2:0] UNLOCK_WORDS = 3'd4;

  logic [10:0] magnitude;
  logic        in_window;
  logic        beyond;
  logic [6:0]  good_words;
  logic [2:0]  bad_words;

  assign magnitude = error < 0 ? 11'(-error) : 11'(error);
  assign in_window    = error_valid && magnitude <= 11'(limits[7:0]);
  assign beyond    = (error_valid && magnitude > 11'(limits[15:8])) || saturated;

  assign gained = acquiring && in_window && good_words == LOCK_WORDS - 7'd1;
  assign lost   = locked && beyond && bad_words == UNLOCK_WORDS - 3'd1;

  // COUNTERS
  // Words that were not usable neither count nor break a run.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_words <= 7'd0;
      bad_words  <= 3'd0;
    end else begin
      if (!acquiring || gained || (error_valid && !in_window))
        good_words <= 7'd0;
      else if (in_window)
        good_words <= good_words + 7'd1;

      if (!locked || lost || (error_valid && !beyond))
        bad_words <= 3'd0;
      else if (beyond)
        bad_words <= bad_words + 3'd1;
    end
  end

endmodule
