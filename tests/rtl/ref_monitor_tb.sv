`timescale 1ps/1ps

module ref_monitor_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ref_clk = 1'b0;
  logic       ref_rst_n = 1'b0;
  logic       locked = 1'b0;
  logic       reacquiring = 1'b0;
  logic       calibrating = 1'b0;
  logic       waiting = 1'b0;
  logic       slip_enable = 1'b0;
  logic       valid = 1'b1;
  logic       ready = 1'b1;
  logic       lor;
  logic       returned;
  logic       no_ref;
  logic       ref_back;
  logic       slip;
  logic [7:0] ref_count;
  int         failures = 0;
  int         returned_count = 0;
  int         slip_count = 0;
  int         clock_half = 2000;                // clk_dig half period, ps
  int         ref_half = 2000;                  // reference half period, ps
  logic       ref_on = 1'b1;

  ref_monitor dut (.*);

  always #(clock_half) clk = ~clk;

  initial begin
    #700;
    forever #(ref_half) if (ref_on) ref_clk = ~ref_clk;
  end

  always @(posedge clk) begin
    if (returned) returned_count++;
    if (slip) slip_count++;
  end

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic conversion(input logic is_valid, input logic is_ready);
    @(negedge clk);
    valid = is_valid;
    ready = is_ready;
    @(posedge clk);
    #1;
  endtask

  task automatic expect_lor(input logic value, input string label);
    if (lor !== value) fail($sformatf("%s: lor %b, expected %b", label, lor, value));
  endtask

  // Reference edges counted over 64 clk_dig cycles.
  task automatic window(output int edges);
    logic [7:0] start;
    @(posedge clk) #1 start = ref_count;
    repeat (64) @(posedge clk);
    #1 edges = int'(8'(ref_count - start));
  endtask

  initial begin
    int edges;
    int first_edge;

    repeat (2) @(posedge clk);
    rst_n     = 1'b1;
    ref_rst_n = 1'b1;

    // NOT LOCKED
    conversion(1'b0, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "three misses outside LOCKED");

    // ONE MISS IN LOCKED
    locked = 1'b1;
    conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "first miss");
    conversion(1'b1, 1'b1);
    expect_lor(1'b0, "single miss then a good word");
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "alternating misses");
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    expect_lor(1'b0, "valid words that are not ready");

    // TWO MISSES IN LOCKED
    conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "first of two misses");
    conversion(1'b0, 1'b0);
    expect_lor(1'b1, "second miss, same edge");
    locked = 1'b0;

    // REFERENCE RETURNS
    for (int n = 0; n < 63; n++) conversion(1'b1, 1'b1);
    expect_lor(1'b1, "63 good words");
    conversion(1'b0, 1'b0);
    for (int n = 0; n < 63; n++) conversion(1'b1, 1'b1);
    expect_lor(1'b1, "a miss restarts the count");
    conversion(1'b1, 1'b1);
    expect_lor(1'b0, "64 good words");
    if (returned !== 1'b1) fail("no returned pulse with the flag cleared");
    conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b1);
    if (returned_count != 1) fail($sformatf("returned pulsed %0d times", returned_count));

    // REFERENCE COUNT
    // Equal clocks give 64 edges a window, a reference at half the rate 32, and a slow
    // clk_dig (three reference periods a cycle) 192.
    window(edges);
    if (edges < 63 || edges > 65) fail($sformatf("%0d reference edges in 64 equal periods", edges));
    ref_half = 4000;
    repeat (4) @(posedge clk);
    window(edges);
    if (edges < 31 || edges > 33) fail($sformatf("%0d reference edges at half the rate", edges));
    ref_half   = 2000;
    clock_half = 6000;
    repeat (4) @(posedge clk);
    window(edges);
    if (edges < 191 || edges > 193) fail($sformatf("%0d reference edges at a third of clk_dig", edges));

    // NO FALSE STOP AT A FAST CLK_DIG
    // At 2.2 ns, two still cycles span more than a reference period.
    clock_half  = 1100;
    calibrating = 1'b1;
    repeat (4) @(posedge clk);
    repeat (300) begin
      @(posedge clk) #1;
      if (no_ref) fail("reference taken as stopped while it runs, clk_dig at 2.2 ns");
    end

    // STOP DURING CALIBRATION
    clock_half = 2000;
    repeat (4) @(posedge clk);
    @(negedge clk) ref_on = 1'b0;
    repeat (4) @(posedge clk);
    #1;
    if (no_ref) fail("no_ref before the synchroniser and two still cycles");
    @(posedge clk) #1;
    if (!no_ref) fail("no_ref not raised within five cycles of the last edge");
    calibrating = 1'b0;
    #1;
    if (no_ref) fail("no_ref outside calibration");

    // RETURN IN NO_REF
    waiting = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) ref_on = 1'b1;
    first_edge = 0;
    for (int n = 1; n <= 80 && first_edge == 0; n++) begin
      @(posedge clk) #1;
      if (ref_back) first_edge = n;
    end
    if (first_edge < 64 || first_edge > 68)
      fail($sformatf("ref_back after %0d cycles, expected 64 edges and the synchroniser", first_edge));
    waiting = 1'b0;

    // DEAD-ZONE SLIP
    slip_enable = 1'b1;
    slip_count  = 0;
    conversion(1'b1, 1'b1);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b1);
    if (slip_count != 0) fail("slip after three unusable words");
    conversion(1'b1, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b1);
    if (slip_count != 1) fail($sformatf("%0d slips after four unusable words", slip_count));
    slip_enable = 1'b0;
    repeat (6) conversion(1'b1, 1'b0);
    if (slip_count != 1) fail("slip while not enabled");
    @(negedge clk) ref_on = 1'b0;
    repeat (6) conversion(1'b0, 1'b0);
    slip_enable = 1'b1;
    repeat (8) conversion(1'b0, 1'b0);
    if (slip_count != 1) fail("slip with the reference stopped");
    slip_enable = 1'b0;

    // LOSS IN A RE-ACQUISITION
    // Missing conversions with the counter moving are an erased edge, not a loss.
    @(negedge clk) ref_on = 1'b1;
    repeat (4) conversion(1'b1, 1'b1);
    reacquiring = 1'b1;
    repeat (4) conversion(1'b0, 1'b0);
    expect_lor(1'b0, "misses in a re-acquisition with the reference running");
    @(negedge clk) ref_on = 1'b0;
    repeat (5) conversion(1'b0, 1'b0);
    expect_lor(1'b1, "misses in a re-acquisition with the reference stopped");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
