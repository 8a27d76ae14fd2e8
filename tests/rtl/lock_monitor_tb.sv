`timescale 1ps/1ps

module lock_monitor_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               acquiring = 1'b0;
  logic               locked = 1'b0;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic        [15:0] limits = 16'h0802;
  logic               saturated = 1'b0;
  logic               gained;
  logic               lost;
  int                 failures = 0;

  lock_monitor dut (.*);

  always #2000 clk = ~clk;

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  // Drives one error for one cycle and returns whether the monitor fired on it.
  task automatic word(input int value, input logic is_valid, output logic fired);
    @(negedge clk);
    error       = 11'(value);
    error_valid = is_valid;
    #1 fired = gained | lost;
    @(posedge clk);
    #1;
  endtask

  // Runs words until the monitor fires, at most limit words; returns the count.
  task automatic run_until_fired(input int value, input int limit, output int words);
    logic fired;
    words = 0;
    fired = 1'b0;
    while (!fired && words < limit) begin
      word(value, 1'b1, fired);
      words++;
    end
    if (!fired) words = -1;
  endtask

  initial begin
    logic fired;
    int   words;

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // LOCK IN ACQUIRE
    acquiring = 1'b1;
    run_until_fired(2, 100, words);
    if (words != 64) fail($sformatf("lock after %0d words of +2, expected 64", words));
    run_until_fired(-2, 100, words);
    if (words != 64) fail($sformatf("lock after %0d words of -2, expected 64", words));

    // A word beyond the window restarts the count, an unusable word does not.
    repeat (40) word(1, 1'b1, fired);
    word(-3, 1'b1, fired);
    run_until_fired(0, 100, words);
    if (words != 64) fail($sformatf("lock %0d words after a word of -3", words));
    repeat (40) word(-1, 1'b1, fired);
    word(50, 1'b0, fired);
    run_until_fired(0, 100, words);
    if (words != 24) fail($sformatf("lock %0d words after an unusable word, expected 24", words));

    // The window comes from the register: 3 is outside 2 LSB and inside 4 LSB.
    run_until_fired(3, 100, words);
    if (words != -1) fail("lock with errors of 3 and a window of 2");
    limits = 16'h0804;
    run_until_fired(3, 100, words);
    if (words != 64) fail($sformatf("lock after %0d words of 3 with a window of 4", words));
    limits = 16'h0802;

    // No lock outside ACQUIRE.
    acquiring = 1'b0;
    run_until_fired(0, 100, words);
    if (words != -1) fail("lock flagged outside ACQUIRE");

    // LOSS OF LOCK
    locked = 1'b1;
    run_until_fired(9, 10, words);
    if (words != 4) fail($sformatf("loss after %0d words of 9, expected 4", words));
    run_until_fired(-9, 10, words);
    if (words != 4) fail($sformatf("loss after %0d words of -9, expected 4", words));
    run_until_fired(8, 10, words);
    if (words != -1) fail("loss on words of 8, which is the limit itself");
    repeat (3) word(12, 1'b1, fired);
    word(0, 1'b1, fired);
    run_until_fired(12, 10, words);
    if (words != 4) fail($sformatf("loss %0d words after a good word, expected 4", words));
    limits = 16'h1002;
    run_until_fired(12, 10, words);
    if (words != -1) fail("loss on words of 12 with an unlock limit of 16");
    limits = 16'h0802;

    saturated = 1'b1;
    run_until_fired(0, 10, words);
    if (words != 4) fail($sformatf("loss after %0d saturated words, expected 4", words));
    saturated = 1'b0;

    locked = 1'b0;
    run_until_fired(40, 10, words);
    if (words != -1) fail("loss flagged outside LOCKED");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
