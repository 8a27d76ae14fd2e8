`timescale 1ps/1ps

module ref_monitor_tb;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               ref_clk = 1'b0;
  logic               ref_rst_n = 1'b0;
  logic               open = 1'b0;
  logic               holding = 1'b0;
  logic               calibrating = 1'b0;
  logic               waiting = 1'b0;
  logic               zone_enable = 1'b0;
  logic               added = 1'b0;
  logic               add_cycle = 1'b0;
  logic               valid = 1'b1;
  logic               ready = 1'b1;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic               lor;
  logic               returned;
  logic               no_ref;
  logic               ref_back;
  logic               zone;
  logic        [7:0]  ref_count;
  logic               stopped;
  int                 failures = 0;
  int                 returned_count = 0;
  int                 zone_count = 0;
  int                 clock_half = 2000;        // clk_dig half period, ps
  int                 ref_half = 2000;          // reference half period, ps
  logic               ref_on = 1'b1;
  int                 word_error = 0;           // TDC LSB of the word being converted
  logic               primed = 1'b0;
  realtime            last_reference = 0;
  realtime            lor_time = 0;
  int                 reference_edges = 0;      // rising reference edges since the bench cleared it

  ref_monitor dut (.*);

  always #(clock_half) clk = ~clk;

  initial begin
    #700;
    forever #(ref_half) if (ref_on) ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk) begin
    last_reference = $realtime;
    reference_edges++;
  end
  always @(posedge lor) lor_time = $realtime;

  // The decoded error comes one edge after its word, from the second usable word in a row.
  always @(posedge clk) begin
    error_valid <= valid && ready && primed;
    error       <= 11'(word_error);
    primed      <= valid && ready;
  end

  // The sequencer leaves HOLD on the edge that sees returned.
  always @(posedge clk) begin
    if (returned) begin
      returned_count++;
      holding <= 1'b0;
    end
    if (zone) zone_count++;
  end

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic conversion(input logic is_valid, input logic is_ready, input int value = 0);
    @(negedge clk);
    valid      = is_valid;
    ready      = is_ready;
    word_error = value;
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

  // Reference edges seen when returned comes, within limit cycles. It needs 64 counted
  // edges, and a reference that starts again fills the synchroniser first.
  task automatic wait_returned(input int limit, input int least, input string label);
    int edges;
    edges = 0;
    for (int n = 1; n <= limit && edges == 0; n++) begin
      @(posedge clk) #1;
      if (returned) edges = reference_edges;
    end
    if (edges < least || edges > least + 1)
      fail($sformatf("%s: returned after %0d reference edges, expected %0d", label, edges, least));
  endtask

  // Close and reopen the gate, which clears the flag.
  task automatic reopen;
    open = 1'b0;
    conversion(1'b1, 1'b1);
    expect_lor(1'b0, "gate closed");
    open = 1'b1;
  endtask

  // Usable words of the given error, then misses with the reference running. The flag must
  // come on the second miss exactly when expected.
  task automatic misses_after(input int value, input logic expected, input string label);
    reopen;
    repeat (4) conversion(1'b1, 1'b1, value);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, {label, ", first miss"});
    conversion(1'b0, 1'b0);
    expect_lor(expected, {label, ", second miss"});
    repeat (6) conversion(1'b0, 1'b0);
    expect_lor(expected, {label, ", eight misses"});
  endtask

  // Stop the reference during misses and time the flag from the first missing edge.
  task automatic stop_and_time(input string label);
    real missing;
    real delay;
    @(negedge clk) ref_on = 1'b0;
    missing = last_reference + 2.0 * ref_half;
    repeat (10) begin
      conversion(1'b0, 1'b0);
      if (lor) break;
    end
    delay = (lor_time - missing) / (2.0 * ref_half);
    if (!lor) fail({label, ": no flag with the reference stopped"});
    else if (delay < 2.0 || delay > 4.0)
      fail($sformatf("%s: flag %.2f periods after the missing edge, expected 2 to 4", label, delay));
    $display("%s: flag %.2f periods after the missing edge", label, delay);
    @(negedge clk) ref_on = 1'b1;
    repeat (4) conversion(1'b1, 1'b1);
  endtask

  initial begin
    int edges;
    int first_edge;

    repeat (2) @(posedge clk);
    rst_n     = 1'b1;
    ref_rst_n = 1'b1;

    // GATE CLOSED
    repeat (4) conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "three misses with the gate closed");

    // ONE MISS WITH THE GATE OPEN
    open = 1'b1;
    repeat (4) conversion(1'b1, 1'b1);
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

    // TWO MISSES WITH THE GATE OPEN
    // The last usable word lay at the set point, so the second miss raises the flag on the
    // edge that samples it.
    repeat (4) conversion(1'b1, 1'b1);
    @(negedge clk) ref_on = 1'b0;
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "first of two misses");
    conversion(1'b0, 1'b0);
    expect_lor(1'b1, "second miss, same edge");

    // RETURN IN HOLD
    // Counted on reference edges, so a return whose words all sit in the dead zone (valid
    // without ready, or valid low) is seen. The flag clears on the edge after returned.
    holding = 1'b1;
    repeat (10) conversion(1'b0, 1'b0);
    if (returned_count != 0) fail("returned with the reference stopped");
    @(negedge clk) begin
      ref_on          = 1'b1;
      reference_edges = 0;
      valid           = 1'b1;
      ready           = 1'b0;
    end
    first_edge = 0;
    for (int n = 1; n <= 80 && first_edge == 0; n++) begin
      @(negedge clk) valid = n % 5 != 0;
      @(posedge clk) #1;
      if (returned) first_edge = reference_edges;
      else if (!lor) fail($sformatf("flag cleared before returned, cycle %0d of the return", n));
    end
    if (first_edge < 67 || first_edge > 68)
      fail($sformatf("returned after %0d reference edges of dead-zone words", first_edge));
    expect_lor(1'b1, "edge of returned");
    conversion(1'b1, 1'b1);
    expect_lor(1'b0, "edge after returned");
    repeat (70) conversion(1'b1, 1'b1);
    if (returned_count != 1) fail($sformatf("returned pulsed %0d times", returned_count));

    // A stopped reference starts the count again.
    holding = 1'b1;
    repeat (40) conversion(1'b1, 1'b0);
    @(negedge clk) ref_on = 1'b0;
    repeat (6) conversion(1'b0, 1'b0);
    @(negedge clk) begin
      ref_on          = 1'b1;
      reference_edges = 0;
    end
    wait_returned(90, 67, "stop in the return");
    repeat (4) conversion(1'b1, 1'b1);

    // HOLD without the flag, as after a time-out, counts the same.
    reopen;
    @(negedge clk) begin
      holding         = 1'b1;
      reference_edges = 0;
    end
    wait_returned(90, 64, "HOLD without the flag");
    repeat (4) conversion(1'b1, 1'b1);
    if (returned_count != 3) fail($sformatf("returned pulsed %0d times in three returns", returned_count));
    open = 1'b0;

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
    repeat (3) @(posedge clk);
    #1;
    if (no_ref) fail("no_ref before the synchroniser and two still cycles");
    @(posedge clk) #1;
    if (!no_ref) fail("no_ref not raised within four cycles of the last edge");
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

    // DEAD ZONE
    // Four unusable words in a row with the reference moving, none of them within three
    // edges of an added cycle.
    zone_enable = 1'b1;
    zone_count  = 0;
    conversion(1'b1, 1'b1);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b1);
    if (zone_count != 0) fail("zone after three unusable words");
    conversion(1'b1, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b0, 1'b0);
    conversion(1'b1, 1'b1);
    if (zone_count != 1) fail($sformatf("%0d zone pulses after four unusable words", zone_count));
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    added = 1'b1;
    conversion(1'b1, 1'b0);
    added = 1'b0;
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b0);
    if (zone_count != 1) fail("zone on a run broken by an added cycle");
    conversion(1'b1, 1'b0);
    conversion(1'b1, 1'b1);
    if (zone_count != 2) fail("no zone on four unusable words after the added cycle");
    zone_enable = 1'b0;
    repeat (6) conversion(1'b1, 1'b0);
    if (zone_count != 2) fail("zone while not enabled");
    @(negedge clk) ref_on = 1'b0;
    repeat (6) conversion(1'b0, 1'b0);
    zone_enable = 1'b1;
    repeat (8) conversion(1'b0, 1'b0);
    if (zone_count != 2) fail("zone with the reference stopped");
    zone_enable = 1'b0;
    @(negedge clk) ref_on = 1'b1;
    repeat (4) conversion(1'b1, 1'b1);

    // MISSES WITH THE REFERENCE RUNNING
    // Two misses count at once only after a usable word within 32 LSB of the set point, of
    // either sign. After a larger error they are an edge near clk_dig, not a loss.
    open = 1'b1;
    misses_after(32, 1'b1, "error 32");
    misses_after(-32, 1'b1, "error -32");
    misses_after(33, 1'b0, "error 33");
    misses_after(-33, 1'b0, "error -33");
    misses_after(150, 1'b0, "error 150");

    // A real loss after the large error is flagged by the stopped count instead.
    stop_and_time("stop after error 150");

    // A cycle added in the last three edges can also leave valid low with the reference
    // running, so misses during a crossing wait for the count.
    reopen;
    repeat (4) conversion(1'b1, 1'b1);
    added = 1'b1;
    repeat (6) conversion(1'b0, 1'b0);
    expect_lor(1'b0, "misses during added cycles, reference running");
    stop_and_time("stop during added cycles");
    added = 1'b0;

    // Only the edge of the second miss looks at the added cycles.
    reopen;
    repeat (4) conversion(1'b1, 1'b1);
    conversion(1'b0, 1'b0);
    added = 1'b1;
    conversion(1'b0, 1'b0);
    added = 1'b0;
    expect_lor(1'b0, "second miss within three edges of an added cycle");
    conversion(1'b0, 1'b0);
    expect_lor(1'b1, "third miss, no cycle added");

    // LEAVING THE GATE-OPEN STATES
    expect_lor(1'b1, "flag before the gate-open states are left");
    open = 1'b0;
    conversion(1'b0, 1'b0);
    expect_lor(1'b0, "flag after the gate-open states are left");
    @(negedge clk) ref_on = 1'b0;
    repeat (8) conversion(1'b0, 1'b0);
    expect_lor(1'b0, "reference stopped with the gate closed");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
