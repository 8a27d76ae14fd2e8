`timescale 1ps/1ps

module code_hold_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b0;
  logic [15:0] load_word = '0;
  logic [15:0] word_in = '0;
  logic        word_invalid = 1'b0;
  logic        lost = 1'b0;
  logic        release_hold = 1'b0;
  logic [15:0] word_out;
  logic        holding;
  int          failures = 0;
  int          cycle = 0;

  code_hold dut (.*);

  always #2000 clk = ~clk;

  // The filter word moves every cycle, so each word names its cycle.
  always @(posedge clk) begin
    cycle   <= cycle + 1;
    word_in <= 16'(1000 + cycle);
  end

  task automatic check_hold(input logic [15:0] expected, input string label);
    #1;
    if (!holding || word_out !== expected) begin
      $display("error %s: holding %b word %0d, expected %0d", label, holding, word_out, expected);
      failures++;
    end
  endtask

  task automatic flag_after(input int misses, input string label);
    logic [15:0] good_word;
    @(negedge clk);
    // Word applied when the first invalid conversion is sampled at the next edge
    good_word = word_in;
    @(posedge clk);
    word_invalid <= 1'b1;
    repeat (misses - 1) @(posedge clk);
    lost <= 1'b1;
    @(posedge clk);
    check_hold(good_word, label);
    repeat (5) @(posedge clk);
    check_hold(good_word, {label, ", frozen"});
    lost         <= 1'b0;
    word_invalid <= 1'b0;
    @(posedge clk);
    check_hold(good_word, {label, ", flag cleared"});
    release_hold <= 1'b1;
    @(posedge clk);
    release_hold <= 1'b0;
    #1;
    if (holding || word_out !== word_in) begin
      $display("error %s: not released", label);
      failures++;
    end
    repeat (6) @(posedge clk);
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    load <= 1'b1;
    load_word <= 16'd500;
    @(posedge clk);
    load <= 1'b0;
    repeat (6) @(posedge clk);

    // FLAG ON THE SECOND MISS
    flag_after(1, "flag one edge after the first miss");

    // LATER FLAGS
    flag_after(2, "flag two edges after the first miss");
    flag_after(3, "flag three edges after the first miss");

    // LOAD DURING A FLAG-FREE PERIOD
    @(negedge clk);
    load = 1'b1;
    load_word = 16'd777;
    @(negedge clk);
    load = 1'b0;
    lost = 1'b1;
    #1;
    if (word_out !== 16'd777) begin
      $display("error history not filled by load: %0d", word_out);
      failures++;
    end
    lost = 1'b0;

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
