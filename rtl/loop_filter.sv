// Proportional-integral loop filter on the fine DCO word.
`timescale 1ps/1ps

module loop_filter #(
  parameter logic [15:0] POWER_ON_WORD = 16'h8000
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               por,
  input  logic signed [10:0] error,          // TDC LSB
  input  logic               error_valid,
  input  logic        [19:0] alpha,          // fine LSB per TDC LSB, 4 integer and 16 fractional bits
  input  logic        [19:0] rho,            // same format as alpha
  input  logic               hold,
  input  logic               prime,          // first error of a start or after a crossing: no proportional step
  input  logic               screen,         // set aside a lone error beyond the limit
  input  logic        [7:0]  limit,          // unlock limit, TDC LSB
  input  logic               preset,
  input  logic        [15:0] preset_word,
  input  logic               retune,         // band step: load the word, keep the error history
  input  logic        [15:0] retune_word,
  output logic        [15:0] word            // 6 integer and 10 fractional bits
);

  localparam int SHIFT = 6;                  // gain fraction bits less word fraction bits

  logic signed [10:0] error_previous;
  logic signed [10:0] error_before;          // previous error, or this one when priming
  logic signed [21:0] gain_sum;
  logic signed [20:0] gain_proportional;
  logic signed [33:0] step_fine;             // 2^-16 fine LSB
  logic signed [27:0] step_word;             // 2^-10 fine LSB
  logic signed [28:0] word_next;
  logic        [10:0] magnitude;
  logic               beyond;
  logic               outlier;               // the last error was set aside
  logic               set_aside;
  logic               reload;                // this error only loads the history
  logic               take;

  // OUTLIER SCREEN
  // Loading a lone outlier into the history would make the next ordinary error step the word
  // by alpha times it, so a single error beyond the limit is set aside with the history kept.
  // A second one in a row is a real shift and only loads the history.
  assign magnitude = error < 0 ? 11'(-error) : 11'(error);
  assign beyond    = magnitude > 11'(limit);
  assign set_aside = screen && beyond && !prime && !outlier;
  assign reload    = prime || (screen && beyond && outlier);
  assign take      = error_valid && !hold && !set_aside;

  // INCREMENT
  assign gain_sum          = $signed({2'b00, alpha}) + $signed({2'b00, rho});
  assign gain_proportional = $signed({1'b0, alpha});
  assign error_before      = reload ? error : error_previous;
  assign step_fine         = 34'(gain_sum) * 34'(error) - 34'(gain_proportional) * 34'(error_before);

  // Round to the nearest word LSB so that a small integral gain carries no bias.
  assign step_word = 28'((step_fine + 34'sd32) >>> SHIFT);
  assign word_next = $signed({13'd0, word}) + 29'(step_word);

  // WORD REGISTER
  // Only power-on loads the word asynchronously, while gate_clr holds the gate shut.
  // A reset must reach it through the preset load, after the gate has closed.
  always_ff @(posedge clk or posedge por) begin
    if (por)
      word <= POWER_ON_WORD;
    else if (preset)
      word <= preset_word;
    else if (retune)
      word <= retune_word;
    else if (take) begin
      if (word_next < 0)
        word <= 16'd0;
      else if (word_next > 29'sd65535)
        word <= 16'hffff;
      else
        word <= word_next[15:0];
    end
  end

  // PREVIOUS ERROR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_previous <= 11'sd0;
      outlier        <= 1'b0;
    end else if (preset) begin
      error_previous <= 11'sd0;
      outlier        <= 1'b0;
    end else begin
      if (take) error_previous <= error;

      if (!screen)                  outlier <= 1'b0;
      else if (error_valid && !hold) outlier <= set_aside;
    end
  end

endmodule
