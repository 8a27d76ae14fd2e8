`timescale 1ps/1ps

module ref_monitor_stretch_tb;

  localparam real T_REF    = 4000.0;          // reference period, ps
  localparam int  HISTORY  = 65536;           // clk_dig rises the bench can record

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               ref_clk = 1'b0;
  logic               ref_rst_n = 1'b1;
  logic               open = 1'b0;
  logic               holding = 1'b0;
  logic               calibrating = 1'b0;
  logic               waiting = 1'b0;
  logic               zone_enable = 1'b0;
  logic               added;
  logic               add_cycle = 1'b0;
  logic               valid;
  logic               ready = 1'b1;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;   // no usable word, so only the Gray count can flag
  logic               lor;
  logic               returned;
  logic               no_ref;
  logic               ref_back;
  logic               zone;
  logic        [7:0]  ref_count;
  logic               stopped;
  int                 failures = 0;
  int                 seed = 20261223;
  real                drifts [4] = '{-0.02, -0.013, 0.0, 0.013};

  ref_monitor dut (.*);

  // SEQUENCER STAND-IN
  // added as the sequencer makes it. A walk add is taken by the divider only on a valid
  // word, a crossing's add always.
  logic [2:0] add_history = 3'd0;
  logic       crossing = 1'b0;
  logic       increment = 1'b0;               // divider setting above N for this period

  assign added = add_cycle || |add_history;

  always @(posedge clk) begin
    add_history <= {add_history[1:0], add_cycle};
    increment   <= add_cycle && (crossing || valid);
  end

  // DIVIDER
  // The increment taken at a rise lengthens the clk_dig period that it starts by one DCO
  // cycle, as the divider's counter reads p_sel and s only after that rise.
  int      n = 16;
  real     dco = T_REF / 16.0;                // DCO period, ps
  realtime rise_time [HISTORY];
  logic    rise_increment [HISTORY];
  int      reference_edges [HISTORY];         // reference edges in the period each rise starts
  int      rises = 0;
  int      edges_now = 0;
  logic    edge_seen = 1'b0;
  logic    force_low = 1'b0;                  // a word left unusable by the dead zone

  assign valid = edge_seen && !force_low;

  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      if (rises > 0) reference_edges[rises - 1] = edges_now;
      rise_time[rises] = $realtime;
      #1;
      rise_increment[rises] = increment;
      rises++;
      if (rises == HISTORY) begin
        $display("FAIL the bench ran out of recorded rises");
        $finish;
      end
      edges_now = 0;
      edge_seen = 1'b0;
      #(dco - 1.0) clk = 1'b0;
      #((n - 1 + int'(increment)) * dco);
    end
  end

  // REFERENCE
  // Stopped between edges by ref_on, and restarted with an edge at the moment it is set.
  logic    ref_on = 1'b0;
  realtime last_reference = 0;
  realtime lor_time = 0;

  always begin
    wait (ref_on);
    ref_clk = 1'b1;
    last_reference = $realtime;
    edges_now++;
    edge_seen = 1'b1;
    #(T_REF / 2.0) ref_clk = 1'b0;
    #(T_REF / 2.0);
  end

  always @(posedge lor) lor_time = $realtime;

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic set_divider(input int divide, input real fast);
    n   = divide;
    dco = T_REF / (divide * (1.0 + fast));
  endtask

  // The last rise before a time.
  function automatic int rise_before(input realtime t);
    int r;
    r = rises - 1;
    while (r > 0 && rise_time[r] >= t) r--;
    return r;
  endfunction

  // STOP DURING A WALK
  // A run of adds on consecutive periods, with the reference stopped so that its first
  // missing edge falls offset ps after the rise of add number `which` of the run (run + 1
  // is the unstretched period after it). The flag must come on the second rise after the
  // period of the missing edge when that period was stretched, on the third when it was
  // not, and within 4 periods of the missing edge either way.
  task automatic stop_in_walk(input int divide, input real fast, input int run, input int which,
                              input real offset);
    int      start;
    int      first_add;
    int      missing_rise;
    int      flag_rise;
    int      expected_rise;
    realtime target;
    realtime restart;
    real     delay;
    string   label;

    label = $sformatf("N = %0d, DCO %+.1f%%, run of %0d, missing edge %.0f ps into period %0d",
                      divide, 100.0 * fast, run, offset, which);
    set_divider(divide, fast);
    open      = 1'b0;
    add_cycle = 1'b0;
    crossing  = 1'b0;
    force_low = 1'b0;
    ref_on    = 1'b1;
    repeat (6) @(posedge clk);
    #2;

    // plan the adds and the reference's phase
    start     = rises - 1;
    first_add = start + 16;
    target    = rise_time[start] + 16.0 * n * dco + (which - 1) * (n + 1) * dco + offset;
    restart   = target - 10.0 * T_REF;
    ref_on    = 1'b0;
    fork
      begin
        #(restart - $realtime) ref_on = 1'b1;
        #(5.0 * T_REF) open = 1'b1;
        #(T_REF / 2.0) if (lor) fail({label, ": flag with the reference running before the stop"});
        #(target - T_REF / 4.0 - $realtime) ref_on = 1'b0;
      end
      begin
        wait (rises == first_add);
        #1 add_cycle = 1'b1;
        wait (rises == first_add + run);
        #1 add_cycle = 1'b0;
      end
    join

    repeat (8) @(posedge clk);
    #2;
    missing_rise  = rise_before(target);
    expected_rise = missing_rise + (rise_increment[missing_rise] ? 2 : 3);
    if (rise_increment[missing_rise] !== (which <= run))
    if (rise_increment[missing_rise] !== (which <= run))
      fail({label, ": the bench did not place the missing edge in the planned period"});
    if (last_reference > target - T_REF / 2.0)
      fail({label, ": a reference edge came after the planned stop"});
    if (!lor) fail({label, ": no flag"});
    else begin
      flag_rise = rise_before(lor_time + 0.5);
      delay     = (lor_time - target) / T_REF;
      if (flag_rise != expected_rise)
        fail($sformatf("%s: flag on rise %0d after the missing edge's period, expected %0d", label,
                       flag_rise - missing_rise, expected_rise - missing_rise));
      else if (delay > 4.0)
        fail($sformatf("%s: flag %.3f periods after the missing edge", label, delay));
      $display("%s: flag %.3f periods after the missing edge", label, delay);
    end
    open = 1'b0;
    #1 ref_on = 1'b1;
  endtask

  // LIVE REFERENCE
  // Adds of walks and crossings in runs of 1 to 8, dropped walk adds, and words left
  // unusable at random, with the reference running throughout. The flag must never rise.
  task automatic live_walks(input int divide, input real fast, input int periods);
    int unsigned left;
    int          first;
    int          stretched;
    int          empty;
    int          empty_misses;

    set_divider(divide, fast);
    open      = 1'b0;
    add_cycle = 1'b0;
    ref_on    = 1'b1;
    repeat (8) @(posedge clk);
    #2 open = 1'b1;
    first = rises;
    left  = 0;
    repeat (periods) begin
      if (left == 0 && $urandom(seed) % 4 == 0) begin
        left     = 1 + $urandom(seed) % 8;
        crossing = $urandom(seed) % 2;
      end
      add_cycle = left != 0;
      if (left != 0) left--;
      force_low = $urandom(seed) % 2;
      @(posedge clk) #2;
      if (lor) begin
        fail($sformatf("N = %0d, DCO %+.1f%%: flag with the reference running at %0t", divide, 100.0 * fast,
                       $realtime));
        open = 1'b0;
        @(posedge clk) #2 open = 1'b1;
      end
    end
    open      = 1'b0;
    add_cycle = 1'b0;
    force_low = 1'b0;

    // every stretched period held a reference edge, and the normal ones that held none
    stretched    = 0;
    empty        = 0;
    empty_misses = 0;
    for (int r = first; r < rises - 2; r++) begin
      if (rise_increment[r]) begin
        stretched++;
        if (reference_edges[r] == 0) fail($sformatf("stretched period at %0t with no reference edge", rise_time[r]));
      end else if (reference_edges[r] == 0) empty++;
    end
    $display("N = %0d, DCO %+.1f%%: %0d periods, %0d stretched, %0d normal periods with no reference edge",
             divide, 100.0 * fast, rises - first, stretched, empty);
    if (stretched < periods / 4) fail("too few stretched periods in the live run");
  endtask

  initial begin
    #10;
    rst_n     = 1'b0;
    ref_rst_n = 1'b0;
    repeat (2) @(posedge clk);
    rst_n     = 1'b1;
    ref_rst_n = 1'b1;

    foreach (rise_time[i]) rise_increment[i] = 1'b0;

    // N = 12 and 16, the DCO 2% and 1.3% slow, on time and 1.3% fast, stops with no adds too.
    // The first stop lies 70 ps after a rise, since with the DCO 1.3% fast one 50 ps after it
    // leaves the period before with no edge and the walk add is dropped.
    foreach (drifts[i])
      for (int divide = 12; divide <= 16; divide += 4) begin
        for (int offset = 70; offset < 4000; offset += offset == 3070 ? 880 : 1000) begin
          stop_in_walk(divide, drifts[i], 0, 1, offset);
          stop_in_walk(divide, drifts[i], 4, 1, offset);
          stop_in_walk(divide, drifts[i], 4, 3, offset);
          stop_in_walk(divide, drifts[i], 4, 5, offset);
        end
        live_walks(divide, drifts[i], 3000);
      end

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
