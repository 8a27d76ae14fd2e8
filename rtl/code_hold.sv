// Keeps the last good fine word through a loss of reference.
`timescale 1ps/1ps

module code_hold (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,                  // reset or preset load, same cycle as the filter's
  input  logic [15:0] load_word,
  input  logic [15:0] word_in,               // filter word
  input  logic        word_invalid,          // conversion sampled with valid low
  input  logic        lost,                  // loss of reference flag
  input  logic        release_hold,
  output logic [15:0] word_out,
  output logic        holding
);

  logic [15:0] history [4];                  // history[j] is the word j+1 cycles back
  logic [1:0]  misses;                       // cycles since the first invalid conversion
  logic        frozen;
  logic        active;

  assign active   = lost | frozen;
  assign holding  = active;
  assign word_out = active ? history[misses] : word_in;

  // HOLD FLAG
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      frozen <= 1'b0;
    else if (load || release_hold)
      frozen <= 1'b0;
    else if (lost)
      frozen <= 1'b1;
  end

  // HISTORY
  // The history stops on the edge that raises the flag, so misses then points at the
  // word that was applied when the first invalid conversion was sampled. A flag later
  // than three misses restores the oldest word kept.
  always_ff @(posedge clk) begin
    if (load) begin
      for (int j = 0; j < 4; j++) history[j] <= load_word;
      misses <= 2'd0;
    end else if (!active) begin
      history[0] <= word_in;
      for (int j = 1; j < 4; j++) history[j] <= history[j - 1];
      if (!word_invalid)
        misses <= 2'd0;
      else if (misses != 2'd3)
        misses <= misses + 2'd1;
    end
  end

endmodule
