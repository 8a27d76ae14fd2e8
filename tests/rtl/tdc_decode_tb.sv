`timescale 1ps/1ps

module tdc_decode_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic        [4:0]  count = '0;
  logic        [4:0]  stage3_count = '0;
  logic        [15:0] phase = '0;
  logic               early = 1'b1;
  logic               valid = 1'b0;
  logic               ready = 1'b0;
  logic signed [10:0] error;
  logic               error_valid;
  logic               word_skipped;
  logic               word_invalid;
  int                 failures = 0;

  localparam int SETPOINT = 15;   // the set point of tdc_decode, one turn less one LSB

  tdc_decode dut (.*);

  always #2000 clk = ~clk;

  // STIMULUS HELPERS
  function automatic logic [15:0] johnson(input int position);
    logic [7:0] low;
    if (position <= 8) low = 8'((16'd1 << position) - 16'd1);
    else               low = 8'(8'hff << (position - 8));
    return {~low, low};
  endfunction

  // The stage 3 counter advances four positions before stage 7, so it reads T + 4 plus
  // its own offset in turns.
  int stage7_offset = 0;
  int stage3_offset = 0;

  task automatic word(input int total, input logic fb_first, input logic is_valid, input logic is_ready);
    @(negedge clk);
    count = 5'(total / 16 + stage7_offset);
    stage3_count = 5'((total + 4) / 16 + stage3_offset);
    phase = johnson(total % 16);
    early = fb_first;
    valid = is_valid;
    ready = is_ready;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_error(input int value, input string label);
    if (!error_valid || error !== 11'(value)) begin
      $display("error %s: got %0d valid %b, expected %0d", label, error, error_valid, value);
      failures++;
    end
  endtask

  task automatic expect_reload(input string label);
    if (error_valid || error !== 11'sd0) begin
      $display("error %s: got %0d valid %b, expected a reload with e = 0", label, error, error_valid);
      failures++;
    end
  endtask

  task automatic expect_skip(input string label);
    if (error_valid || !word_skipped || error !== 11'sd0) begin
      $display("error %s: got %0d valid %b skipped %b, expected a skip", label, error, error_valid,
               word_skipped);
      failures++;
    end
  endtask

  task automatic expect_no_skip(input string label);
    if (word_skipped) begin
      $display("error %s: word_skipped raised", label);
      failures++;
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // FIRST WORD AFTER RESET
    word(100, 1, 1, 1);
    expect_reload("after reset");

    // FEEDBACK FIRST
    word(120, 1, 1, 1);
    expect_error(SETPOINT - 20, "fb first");
    word(120 + SETPOINT, 1, 1, 1);
    expect_error(0, "at set point");

    // REFERENCE FIRST
    word(125 + SETPOINT, 0, 1, 1);
    expect_error(SETPOINT + 5, "ref first");

    // EVERY JOHNSON POSITION
    for (int p = 1; p < 16; p++) begin
      word(160 + p, 1, 1, 1);
      expect_error(SETPOINT - (p == 1 ? 160 + 1 - (125 + SETPOINT) : 1), $sformatf("position %0d", p));
    end

    // WRAP MODULO 512
    word(500, 1, 1, 1);
    word(10, 1, 1, 1);
    expect_error(SETPOINT - 22, "wrap");

    // WORD BEFORE READY
    word(40, 1, 1, 0);
    expect_reload("not ready");
    if (word_invalid) begin
      $display("error word_invalid raised for a word that was only not ready");
      failures++;
    end
    word(70, 1, 1, 1);
    expect_reload("first word after not ready");
    word(85, 1, 1, 1);
    expect_error(SETPOINT - 15, "second word after not ready");

    // SKIPPED WORD
    word(100, 1, 0, 0);
    expect_reload("invalid");
    if (!word_invalid) begin
      $display("error word_invalid missing");
      failures++;
    end
    word(300, 1, 1, 1);
    expect_reload("first word after skip");
    if (word_invalid) begin
      $display("error word_invalid longer than one cycle");
      failures++;
    end
    word(310, 0, 1, 1);
    expect_error(SETPOINT + 10, "second word after skip");

    // LARGEST ERRORS
    word(277, 0, 1, 1);
    expect_error(SETPOINT + 479, "largest positive");
    word(244, 1, 1, 1);
    expect_error(SETPOINT - 479, "largest negative");

    // ONE STEP BACK
    word(243, 1, 1, 1);
    expect_error(SETPOINT + 1, "one step back, feedback first");
    word(242, 0, 1, 1);
    expect_error(SETPOINT - 1, "one step back, reference first");
    word(242 - 32, 1, 1, 1);
    expect_error(SETPOINT + 32, "32 steps back, feedback first");

    // WORD READ IN MID-EDGE
    // Stage 7 comes through the sense latch, which can still read 1 when the ring has
    // passed 15 and reached the next turn's position 1, and the counter has not advanced.
    // Counting ones reads 10000001 as 14. The word is used, and the 3 LSB it reads short
    // come back in the next word, so the two together give the true advance of 5.
    word(16 * 3 + 12, 1, 1, 1);
    word(16 * 3 + 12, 1, 1, 1);
    @(negedge clk);
    count = 5'd3;
    stage3_count = 5'd4;
    phase = {8'b0111_1110, 8'b1000_0001};
    @(posedge clk);
    #1;
    expect_error(SETPOINT - 2, "mid-edge word 10000001, feedback first");
    word(16 * 4 + 1, 1, 1, 1);
    expect_error(SETPOINT - 3, "word after the mid-edge word");
    word(16 * 9 + 12, 0, 1, 1);
    @(negedge clk);
    count = 5'd9;
    stage3_count = 5'd10;
    phase = {8'b0111_1110, 8'b1000_0001};
    early = 1'b0;
    @(posedge clk);
    #1;
    expect_error(SETPOINT + 2, "mid-edge word 10000001, reference first");
    word(16 * 10 + 1, 0, 1, 1);
    expect_error(SETPOINT + 3, "word after the mid-edge word, reference first");

    // COUNTERS APART
    // The counters power up 19 turns apart, and a stop on either edge is read from the other.
    stage3_offset = 19;
    word(16 * 6 + 10, 1, 1, 1);
    word(16 * 6 + 10 + 5, 1, 1, 1);
    expect_error(SETPOINT - 5, "stage 7 edge at 15, read from stage 3");
    expect_no_skip("stage 7 edge at 15");
    word(16 * 7 + 3, 1, 1, 1);
    expect_error(SETPOINT - 4, "from 15 to 3, read from stage 3");
    word(16 * 7 + 8, 1, 1, 1);
    expect_error(SETPOINT - 5, "from 3 to 8, read from stage 7");
    word(16 * 8 + 0, 1, 1, 1);
    expect_error(SETPOINT - 8, "stage 7 edge at 0, read from stage 3");
    word(16 * 8 + 12, 0, 1, 1);
    expect_skip("from 0 to 12");
    if (word_invalid) begin
      $display("error word_invalid raised on a skipped word");
      failures++;
    end
    word(16 * 8 + 14, 0, 1, 1);
    expect_error(SETPOINT + 2, "word after a skip, reloaded from it");
    word(16 * 8 + 15, 1, 1, 1);
    expect_error(SETPOINT - 1, "to 15 from 14, stage 3");
    word(16 * 9 + 11, 1, 1, 1);
    expect_skip("from 15 to 11");
    word(16 * 9 + 13, 1, 1, 1);
    expect_error(SETPOINT - 2, "from 11 to 13, stage 7");

    // SLIPPED COUNTER NOT READ
    // Stage 7 slips a turn on a stop at its edge, and stage 3 on a stop at its own. Either
    // slip is made where that counter is not read and cancels from the next difference on.
    word(16 * 10 + 6, 1, 1, 1);
    stage7_offset = 1;
    word(16 * 11 + 0, 1, 1, 1);
    expect_error(SETPOINT - 10, "stop on stage 7's edge with a slipped count");
    word(16 * 11 + 6, 1, 1, 1);
    expect_error(SETPOINT - 6, "after the stage 7 slip, stage 3");
    word(16 * 11 + 9, 1, 1, 1);
    expect_error(SETPOINT - 3, "after the stage 7 slip, stage 7");
    stage3_offset = 20;
    word(16 * 12 + 12, 1, 1, 1);
    expect_error(SETPOINT - 19, "stop on stage 3's edge with a slipped count, stage 7");
    word(16 * 13 + 1, 1, 1, 1);
    expect_error(SETPOINT - 5, "after the stage 3 slip, stage 7");
    word(16 * 13 + 15, 1, 1, 1);
    expect_error(SETPOINT - 14, "after the stage 3 slip, stage 3");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
