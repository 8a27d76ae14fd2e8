`timescale 1ps/1ps

module ref_monitor_tb;

  localparam logic [3:0] RESET  = 4'd0;
  localparam logic [3:0] LOCKED = 4'd5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] state = RESET;
  logic       valid = 1'b1;
  logic       ready = 1'b1;
  logic       lor;
  logic       returned;
  int         failures = 0;
  int         returned_count = 0;

  ref_monitor #(.LOCKED(LOCKED)) dut (.*);

  always #2000 clk = ~clk;

  always @(posedge clk) if (returned) returned_count++;

  task automatic conversion(input logic is_valid);
    @(negedge clk);
    valid = is_valid;
    ready = is_valid;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_lor(input logic value, input string label);
    if (lor !== value) begin
      $display("error %s: lor %b, expected %b", label, lor, value);
      failures++;
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // NOT LOCKED
    conversion(1'b0);
    conversion(1'b0);
    conversion(1'b0);
    expect_lor(1'b0, "three misses outside LOCKED");

    // ONE MISS IN LOCKED
    state = LOCKED;
    conversion(1'b1);
    conversion(1'b0);
    expect_lor(1'b0, "first miss");
    conversion(1'b1);
    expect_lor(1'b0, "single miss then a good word");
    conversion(1'b0);
    conversion(1'b1);
    conversion(1'b0);
    expect_lor(1'b0, "alternating misses");

    // TWO MISSES IN LOCKED
    conversion(1'b1);
    conversion(1'b0);
    expect_lor(1'b0, "first of two misses");
    conversion(1'b0);
    expect_lor(1'b1, "second miss, same edge");

    // REFERENCE RETURNS
    for (int n = 0; n < 63; n++) conversion(1'b1);
    expect_lor(1'b1, "63 good words");
    conversion(1'b0);
    for (int n = 0; n < 63; n++) conversion(1'b1);
    expect_lor(1'b1, "a miss restarts the count");
    conversion(1'b1);
    expect_lor(1'b0, "64 good words");
    if (returned !== 1'b1) begin
      $display("error no returned pulse with the flag cleared");
      failures++;
    end
    conversion(1'b1);
    conversion(1'b0);
    conversion(1'b1);
    if (returned_count != 1) begin
      $display("error returned pulsed %0d times", returned_count);
      failures++;
    end

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
