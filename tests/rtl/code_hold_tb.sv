`timescale 1ps/1ps

module code_hold_tb;

  logic        clk = 1'b0;
  logic        por = 1'b0;
  logic        load = 1'b0;
  logic [23:0] load_code = '0;
  logic [23:0] code_in = '0;
  logic        word_invalid = 1'b0;
  logic        lost = 1'b0;
  logic        lock_lost = 1'b0;
  logic        timeout_hold = 1'b0;
  logic        release_hold = 1'b0;
  logic        settled = 1'b0;
  logic [23:0] code_out;
  logic        holding;
  int          failures = 0;
  int          cycle = 0;

  code_hold dut (.*);

  always #2000 clk = ~clk;

  // Band and word move every cycle, so each code names its cycle.
  always @(posedge clk) begin
    cycle   <= cycle + 1;
    code_in <= {8'(cycle * 3), 16'(1000 + cycle)};
  end

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic check_hold(input logic [23:0] expected, input string label);
    #1;
    if (!holding || code_out !== expected)
      fail($sformatf("%s: holding %b code %h, expected %h", label, holding, code_out, expected));
  endtask

  // Loss flagged the given number of edges after the first invalid conversion; returns the
  // code applied when that conversion was sampled.
  task automatic lose(input int misses, output logic [23:0] good_code);
    @(negedge clk);
    good_code = code_in;
    @(posedge clk);
    word_invalid <= 1'b1;
    repeat (misses - 1) @(posedge clk);
    lost <= 1'b1;
    @(posedge clk);
  endtask

  task automatic give_back(input string label);
    lost         <= 1'b0;
    word_invalid <= 1'b0;
    @(posedge clk);
    release_hold <= 1'b1;
    load         <= 1'b1;
    load_code    <= code_out;
    @(posedge clk);
    release_hold <= 1'b0;
    load         <= 1'b0;
    #1;
    if (holding || code_out !== code_in) fail($sformatf("%s: not released", label));
  endtask

  // Four bad words sampled at the next four edges, with lock_lost on the edge after the
  // fourth. Returns the code applied when the first of them was sampled.
  task automatic lose_lock(output logic [23:0] good_code);
    @(negedge clk);
    good_code = code_in;
    repeat (4) @(posedge clk);
    lock_lost <= 1'b1;
    @(posedge clk);
    lock_lost <= 1'b0;
  endtask

  task automatic time_out;
    @(posedge clk);
    timeout_hold <= 1'b1;
    @(posedge clk);
    timeout_hold <= 1'b0;
  endtask

  task automatic flag_after(input int misses, input string label);
    logic [23:0] good_code;
    lose(misses, good_code);
    check_hold(good_code, label);
    repeat (5) @(posedge clk);
    check_hold(good_code, {label, ", frozen"});

    // The loss flag takes the asynchronous reset, the hold does not: the code stays until
    // the synchronised reset loads it.
    lost         <= 1'b0;
    word_invalid <= 1'b0;
    @(posedge clk);
    check_hold(good_code, {label, ", flag cleared"});
    give_back(label);
    settled <= 1'b1;
    @(posedge clk);
    settled <= 1'b0;
    repeat (6) @(posedge clk);
  endtask

  initial begin
    logic [23:0] first_code;
    logic [23:0] second_code;

    // POWER-ON
    #1 por = 1'b1;
    #1 por = 1'b0;
    repeat (2) @(posedge clk);
    load      <= 1'b1;
    load_code <= 24'h40_01f4;
    @(posedge clk);
    load <= 1'b0;
    #1;
    if (holding !== 1'b0 || code_out !== code_in) fail("not passing the code after power-on");
    repeat (6) @(posedge clk);

    // FLAG ON THE SECOND MISS, AND LATER FLAGS
    flag_after(1, "flag one edge after the first miss");
    flag_after(2, "flag two edges after the first miss");
    flag_after(3, "flag three edges after the first miss");

    // SECOND LOSS DURING THE RE-ACQUISITION
    // The code of the first loss comes back, not one the re-acquisition applied.
    lose(1, first_code);
    repeat (3) @(posedge clk);
    give_back("first loss");
    repeat (8) @(posedge clk);
    lose(1, second_code);
    check_hold(first_code, "second loss before lock");
    if (first_code === second_code) fail("second loss test does not tell the codes apart");
    repeat (3) @(posedge clk);
    give_back("second loss");
    settled <= 1'b1;
    @(posedge clk);
    settled <= 1'b0;
    repeat (8) @(posedge clk);
    lose(1, second_code);
    check_hold(second_code, "loss after lock");
    give_back("loss after lock");

    // SNAPSHOT AFTER A LOSS OF LOCK
    // The ACQUIRE that follows runs on the live code, and its time-out holds the code from
    // before the first bad word.
    repeat (8) @(posedge clk);
    lose_lock(first_code);
    #1;
    if (holding || code_out !== code_in) fail("loss of lock holds the code");
    repeat (20) @(posedge clk);
    time_out;
    check_hold(first_code, "time-out after a loss of lock");
    repeat (10) @(posedge clk);
    check_hold(first_code, "time-out after a loss of lock, frozen");
    give_back("return after the time-out");
    repeat (12) @(posedge clk);
    time_out;
    check_hold(first_code, "second time-out before lock");
    give_back("return after the second time-out");
    settled <= 1'b1;
    @(posedge clk);
    settled <= 1'b0;

    // TIME-OUT AFTER A LOSS OF REFERENCE
    // The snapshot of an earlier loss of lock is not the held code of this path.
    repeat (8) @(posedge clk);
    lose_lock(second_code);
    repeat (6) @(posedge clk);
    lose(1, first_code);
    if (first_code === second_code) fail("time-out test does not tell the codes apart");
    repeat (3) @(posedge clk);
    give_back("return before the time-out");
    repeat (15) @(posedge clk);
    time_out;
    check_hold(first_code, "time-out after a loss of reference");
    give_back("return after the time-out of a loss of reference");
    settled <= 1'b1;
    @(posedge clk);
    settled <= 1'b0;
    repeat (4) @(posedge clk);

    // LOAD
    @(negedge clk);
    load      = 1'b1;
    load_code = 24'h21_0309;
    @(negedge clk);
    load = 1'b0;
    lost = 1'b1;
    #1;
    if (code_out !== 24'h21_0309) fail($sformatf("history not filled by load: %h", code_out));
    lost = 1'b0;

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
