// Keeps the last good DCO code, band and fine word, through a loss of reference.
`timescale 1ps/1ps

module code_hold (
  input  logic        clk,
  input  logic        por,
  input  logic        load,                  // reset, preset or calibration load, same cycle as the filter's
  input  logic [23:0] load_code,             // band, filter word
  input  logic [23:0] code_in,               // band register and filter word
  input  logic        word_invalid,          // conversion sampled with valid low
  input  logic        lost,                  // loss of reference flag
  input  logic        lock_lost,             // fourth bad word in LOCKED
  input  logic        timeout_hold,          // a recovering ACQUIRE timed out: hold the saved code
  input  logic        release_hold,
  input  logic        settled,               // lock reached after a re-acquisition
  output logic [23:0] code_out,
  output logic        holding
);

  logic [23:0] history [4];                  // history[j] is the code j+1 cycles back
  logic [23:0] saved;                        // held code of the recovery path
  logic [1:0]  misses;                       // cycles since the first invalid conversion
  logic        frozen;
  logic        reacquiring;                  // released from a hold or timed out, not locked yet
  logic        active;

  assign active   = lost | frozen;
  assign holding  = active;
  assign code_out = !active    ? code_in :
                    reacquiring ? saved   : history[misses];

  // HOLD FLAGS
  // Only power-on clears these asynchronously. A reset reaches them through the load from
  // the code synchroniser, so a held code never jumps while the gate is still open.
  always_ff @(posedge clk or posedge por) begin
    if (por) begin
      frozen      <= 1'b0;
      reacquiring <= 1'b0;
    end else if (load && !release_hold) begin
      frozen      <= 1'b0;
      reacquiring <= 1'b0;
    end else if (release_hold) begin
      frozen      <= 1'b0;
      reacquiring <= 1'b1;
    end else if (timeout_hold) begin
      frozen      <= 1'b1;
      reacquiring <= 1'b1;
    end else begin
      if (lost)    frozen      <= 1'b1;
      if (settled) reacquiring <= 1'b0;
    end
  end

  // HISTORY
  // The history stops on the edge that raises the flag, so misses then points at the
  // code that was applied when the first invalid conversion was sampled. A flag later
  // than three misses restores the oldest code kept. A second loss before lock restores
  // the code of the first, not one from the re-acquisition.
  always_ff @(posedge clk) begin
    if (load) begin
      for (int j = 0; j < 4; j++) history[j] <= load_code;
      misses <= 2'd0;
    end else if (!active) begin
      history[0] <= code_in;
      for (int j = 1; j < 4; j++) history[j] <= history[j - 1];
      if (!word_invalid)
        misses <= 2'd0;
      else if (misses != 2'd3)
        misses <= misses + 2'd1;
    end
  end

  // A loss of lock keeps the code from before the first of its four bad words, which a
  // time-out of the ACQUIRE that follows holds again.
  always_ff @(posedge clk)
    if (lost && !frozen && !reacquiring) saved <= history[misses];
    else if (lock_lost)                  saved <= history[3];

endmodule
