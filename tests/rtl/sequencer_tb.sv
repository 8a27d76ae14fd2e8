`timescale 1ps/1ps

module sequencer_tb;

  localparam logic [3:0] RESET       = 4'd0;
  localparam logic [3:0] BIAS_WAIT   = 4'd1;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] GAIN_CAL    = 4'd3;
  localparam logic [3:0] ACQUIRE     = 4'd4;
  localparam logic [3:0] LOCKED      = 4'd5;
  localparam logic [3:0] HOLD        = 4'd6;
  localparam logic [3:0] NO_REF      = 4'd7;
  localparam logic [3:0] CAL_FAIL    = 4'd8;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               rst_async_n = 1'b1;
  logic               por = 1'b0;
  logic               code_reset = 1'b0;
  logic               pclk = 1'b0;
  logic               bus_rst_n = 1'b1;
  logic               run = 1'b1;
  logic               preset_en = 1'b0;
  logic        [4:0]  divide = 5'd16;
  logic               divide_toggle = 1'b0;
  logic               search_done = 1'b0;
  logic               search_fail = 1'b0;
  logic               gain_done = 1'b0;
  logic               gain_fail = 1'b0;
  logic               lock_gained = 1'b0;
  logic               lock_lost = 1'b0;
  logic               lor = 1'b0;
  logic               returned = 1'b0;
  logic               no_ref = 1'b0;
  logic               ref_back = 1'b0;
  logic               zone = 1'b0;
  logic               ref_stopped = 1'b0;
  logic               search_cross = 1'b0;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic               valid = 1'b1;
  logic               ready = 1'b1;
  logic               filter_running;
  logic               filter_model;
  logic               filter_forced = 1'b0;
  logic        [7:0]  band = 8'd100;
  logic        [15:0] word = 16'h8000;
  logic        [15:0] ratio = 16'd0;
  logic        [3:0]  state;
  logic               lock;
  logic               failed;
  logic               relock_fail;
  logic               start_preset;
  logic               acquiring;
  logic               recovering;
  logic               timeout_hold;
  logic               add_cycle;
  logic               added;
  logic               crossing;
  logic               cross_quiet;
  logic               retune;
  logic        [7:0]  retune_band;
  logic        [15:0] retune_word;
  logic        [1:0]  p_sel;
  logic               s;
  logic               gate_en;
  logic               watchdog;
  int                 failures = 0;
  logic               clock_on = 1'b1;
  int                 adds = 0;
  int                 acquire_adds = 0;         // add_cycle pulses in ACQUIRE
  int                 retunes = 0;
  int                 timeout_holds = 0;
  int                 edges = 0;                // clk_dig edges
  int                 entered = 0;              // edge count when ACQUIRE was last entered
  int                 quiet_after = 0;          // edges with the filter held after the last added cycle
  int                 since_add = 99;           // edges since the last added cycle

  sequencer #(.RESET_PRESET_EN(1'b0), .RESET_N(5'd16)) dut (.*);

  always #2000 if (clock_on) clk = ~clk;
  always #5000 pclk = ~pclk;

  // Band register and filter word as the top applies a retune.
  always @(posedge clk) begin
    if (retune) begin
      band <= retune_band;
      word <= retune_word;
      retunes++;
    end
    if ({p_sel, s} != {2'(divide / 5'd2 - 5'd6), divide[0]}) adds++;
    if (timeout_hold) timeout_holds++;
    if (add_cycle && state == ACQUIRE) acquire_adds++;
    edges++;
  end

  always @(posedge clk) #1 if (state == ACQUIRE && dut.timer == 12'd0) entered = edges;

  // Filter start as the top has it, or forced to test the sequencer's own conditions.
  always @(posedge clk or negedge rst_n)
    if (!rst_n)                              filter_model <= 1'b0;
    else if (!(state == LOCKED || acquiring)) filter_model <= 1'b0;
    else if (error_valid && !cross_quiet)    filter_model <= 1'b1;

  assign filter_running = filter_model | filter_forced;

  // REGISTERED OUTPUTS AND ADDED CYCLES
  // lock and failed follow the state they decode, added covers an added cycle and three
  // edges after it, and quiet_after keeps how long the filter stayed held after the last.
  always @(negedge clk) begin
    if (rst_n && (lock !== (state == LOCKED) || failed !== (state == CAL_FAIL)))
      fail($sformatf("lock %b failed %b in state %0d", lock, failed, state));
    since_add = add_cycle ? 0 : since_add + 1;
    if (cross_quiet && !crossing && !add_cycle) quiet_after = since_add;
    if (added !== (since_add <= 3)) fail($sformatf("added %b %0d edges after an added cycle", added, since_add));
  end

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic expect_state(input logic [3:0] expected, input string label);
    if (state !== expected) fail($sformatf("%s: state %0d, expected %0d", label, state, expected));
  endtask

  // Cycles until the state differs from the present one, at most limit.
  task automatic cycles_in_state(input int limit, output int cycles);
    logic [3:0] start;
    start  = state;
    cycles = 0;
    while (state == start && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
  endtask

  task automatic edge_wait(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic restart_reset;
    rst_n       = 1'b0;
    rst_async_n = 1'b0;
    bus_rst_n   = 1'b0;
    code_reset  = 1'b1;
    edge_wait(2);
    @(negedge clk);
    rst_n       = 1'b1;
    rst_async_n = 1'b1;
    bus_rst_n   = 1'b1;
    repeat (2) @(negedge clk);
    code_reset = 1'b0;
  endtask

  // Enter ACQUIRE through the calibration states.
  task automatic calibrate;
    int cycles;
    @(negedge clk) search_done = 1'b1;
    cycles_in_state(4, cycles);
    @(negedge clk) search_done = 1'b0;
    expect_state(GAIN_CAL, "after the search");
    @(negedge clk) gain_done = 1'b1;
    cycles_in_state(4, cycles);
    @(negedge clk) gain_done = 1'b0;
    expect_state(ACQUIRE, "after the gain calibration");
  endtask

  // Count the cycles added while the error stays at value, until the filter runs.
  task automatic align(input int value, input int limit, output int walked, output int cycles);
    @(negedge clk);
    error       = 11'(value);
    error_valid = 1'b1;
    adds        = 0;
    cycles      = 0;
    while (!acquiring && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
    walked = adds;
  endtask

  // A zone pulse, or a band-search request, after a usable word of the given error, with
  // words unusable on the pulse's edge and the given number of edges after it. Returns the
  // cycles added.
  task automatic cross_zone(input int value, input int unusable, output int count, input logic request = 1'b0);
    @(negedge clk) begin
      error       = 11'(value);
      error_valid = 1'b1;
    end
    @(negedge clk) begin
      error_valid  = 1'b0;
      zone         = !request;
      search_cross = request;
      valid        = 1'b0;
      ready        = 1'b0;
      adds         = 0;
    end
    @(negedge clk) begin
      zone         = 1'b0;
      search_cross = 1'b0;
    end
    repeat (unusable) @(negedge clk);
    valid = 1'b1;
    ready = 1'b1;
    edge_wait(40);
    count = adds;
    if (crossing) fail("crossing still under way 40 edges after the usable word");
  endtask

  // Fine code near one end, set the given number of times two edges apart. Returns the band
  // steps taken.
  task automatic step_band(input logic up, input int tries, output int steps);
    int first;
    first = retunes;
    repeat (tries) begin
      @(negedge clk) word = up ? 16'(60 * 1024) : 16'(4 * 1024);
      edge_wait(2);
    end
    steps = retunes - first;
  endtask

  task automatic lock_up;
    int cycles;
    @(negedge clk) lock_gained = 1'b1;
    cycles_in_state(4, cycles);
    @(negedge clk) lock_gained = 1'b0;
    expect_state(LOCKED, "after the lock flag");
  endtask

  initial begin
    int cycles;
    int walked;
    int count;

    #1;
    rst_n       = 1'b0;
    rst_async_n = 1'b0;
    bus_rst_n   = 1'b0;
    code_reset  = 1'b1;
    por         = 1'b1;
    #1 por = 1'b0;
    if ({p_sel, s} !== 3'b100) fail("power-on divider setting is not N = 16");
    restart_reset;

    // START-UP WITHOUT PRESET
    edge_wait(1);
    expect_state(BIAS_WAIT, "second edge after reset");
    cycles_in_state(600, cycles);
    if (cycles != 512) fail($sformatf("bias wait of %0d cycles", cycles - 1));
    expect_state(BAND_SEARCH, "after the bias wait");
    if (gate_en) fail("gate enabled during calibration");
    calibrate;

    // ALIGNMENT IN ACQUIRE
    // An error that does not move with the added cycles gives no step to work from, so
    // every add stays a lone one, at most 2N - 1 of them, and the filter runs once the
    // error is inside.
    align(100, 200, walked, cycles);
    if (walked != 31) fail($sformatf("%0d cycles added at N = 16 with the error outside, expected 31", walked));
    if (cycles < 31 * 4 || cycles > 31 * 4 + 3) fail($sformatf("alignment took %0d cycles", cycles));
    lock_up;
    edge_wait(1);
    if (!gate_en) fail("gate not enabled one edge after LOCKED");
    @(negedge clk) lock_lost = 1'b1;
    cycles_in_state(3, cycles);
    @(negedge clk) lock_lost = 1'b0;
    expect_state(ACQUIRE, "loss of lock");
    if (!gate_en) fail("gate closed on a loss of lock");
    begin
      int values [4];
      int expected [4];
      values   = '{-16, 32, -17, 33};
      expected = '{0, 0, 1, 1};
      for (int k = 0; k < 4; k++) begin
        lock_up;
        @(negedge clk) begin
          error     = 11'(values[k]);
          lock_lost = 1'b1;
        end
        cycles_in_state(3, cycles);
        @(negedge clk) lock_lost = 1'b0;
        align(values[k], 8, walked, cycles);
        if ((walked != 0) != (expected[k] != 0))
          fail($sformatf("error %0d: %0d cycles added", values[k], walked));
      end
    end
    lock_up;

    // DEAD-ZONE CROSSING IN LOCKED
    // The loop is closed, so cycles are added until a usable word comes, at most N - 1, and
    // the filter is held until three edges after the last.
    cross_zone(4, 5, count);
    if (count != 5) fail($sformatf("crossing in LOCKED added %0d cycles before a usable word, expected 5", count));
    if (quiet_after != 3) fail($sformatf("filter held %0d edges after the crossing, expected 3", quiet_after));
    cross_zone(-4, 40, count);
    if (count != 15) fail($sformatf("crossing in LOCKED with no usable word added %0d cycles, expected 15", count));
    if (quiet_after != 3) fail($sformatf("filter held %0d edges after the crossing, expected 3", quiet_after));

    // BAND STEP IN LOCKED
    ratio = 16'(20 * 1024);
    @(negedge clk) word = 16'(5 * 1024 + 100);
    edge_wait(1);
    if (band !== 8'd99 || word !== 16'(25 * 1024 + 100))
      fail($sformatf("step down: band %0d word %h", band, word));
    @(negedge clk) word = 16'(60 * 1024);
    count = retunes;
    edge_wait(62);
    if (retunes != count) fail("band stepped back up within 64 cycles");
    edge_wait(4);
    if (retunes != count + 1 || band !== 8'd100 || word !== 16'(40 * 1024))
      fail($sformatf("step up after the quiet time: band %0d word %h", band, word));
    ratio = 16'(50 * 1024);
    edge_wait(70);
    @(negedge clk) word = 16'(3 * 1024);
    edge_wait(1);
    if (word !== 16'hbfff) fail($sformatf("word %h after a step down by 50, expected 47.999", word));
    edge_wait(70);
    @(negedge clk) word = 16'(62 * 1024);
    edge_wait(1);
    if (word !== 16'h4000) fail($sformatf("word %h after a step up by 50, expected 16.0", word));
    edge_wait(70);
    ratio = 16'd0;
    count = retunes;
    @(negedge clk) word = 16'(2 * 1024);
    edge_wait(3);
    if (retunes != count) fail("band step without a measured ratio");
    ratio = 16'(20 * 1024);
    @(negedge clk) band = 8'd0;
    edge_wait(3);
    if (retunes != count) fail("band step below band 0");
    @(negedge clk) begin
      band = 8'd100;
      word = 16'h8000;
    end
    edge_wait(2);

    // A crossing holds the band too.
    count = retunes;
    @(negedge clk) begin
      zone  = 1'b1;
      valid = 1'b0;
      ready = 1'b0;
    end
    @(negedge clk) begin
      zone = 1'b0;
      word = 16'(60 * 1024);
    end
    repeat (3) @(negedge clk);
    valid = 1'b1;
    ready = 1'b1;
    repeat (2) @(negedge clk);
    if (retunes != count) fail("band step during a crossing");
    edge_wait(4);
    if (retunes != count + 1) fail("no band step after the crossing");
    @(negedge clk) begin
      band = 8'd100;
      word = 16'h8000;
    end
    edge_wait(70);

    // LOSS OF REFERENCE, HOLD AND RE-ACQUISITION
    @(negedge clk) lor = 1'b1;
    edge_wait(1);
    expect_state(HOLD, "loss of reference");
    edge_wait(2);
    if (!gate_en) fail("gate closed in HOLD");

    // DEAD-ZONE CROSSING IN HOLD
    // With the loop open and the last error negative the phase drifted in from the feedback
    // side, so it is carried round the period by N - 5 cycles whatever the words say.
    // Otherwise the crossing stops at the first usable word.
    cross_zone(-5, 2, count);
    if (count != 11) fail($sformatf("long crossing in HOLD added %0d cycles, expected 11", count));
    if (quiet_after != 3) fail($sformatf("filter held %0d edges after the long crossing", quiet_after));
    cross_zone(-5, 40, count);
    if (count != 11) fail($sformatf("long crossing in HOLD with no usable word added %0d cycles, expected 11", count));
    cross_zone(5, 3, count);
    if (count != 3) fail($sformatf("crossing in HOLD after a positive error added %0d cycles, expected 3", count));
    cross_zone(0, 40, count);
    if (count != 15) fail($sformatf("crossing in HOLD after a zero error added %0d cycles, expected 15", count));
    expect_state(HOLD, "crossings in HOLD");
    @(negedge clk) begin
      lor      = 1'b0;
      returned = 1'b1;
    end
    @(negedge clk) returned = 1'b0;
    expect_state(ACQUIRE, "return of the reference");
    if (!recovering) fail("ACQUIRE from HOLD not marked");
    if (!gate_en) fail("gate closed in the re-acquisition");
    @(negedge clk) no_ref = 1'b1;
    edge_wait(2);
    expect_state(ACQUIRE, "no_ref in a re-acquisition");
    @(negedge clk) begin
      no_ref = 1'b0;
      lor    = 1'b1;
    end
    edge_wait(1);
    expect_state(HOLD, "second loss in the re-acquisition");

    // CROSSING UNDER WAY AT THE RETURN
    // The long crossing finishes its 11 cycles first, three of them before the return. The
    // walk counts the eight added in ACQUIRE among its 2N - 1.
    @(negedge clk) begin
      error       = -11'sd5;
      error_valid = 1'b1;
    end
    @(negedge clk) begin
      error_valid = 1'b0;
      zone        = 1'b1;
      adds        = 0;
    end
    @(negedge clk) zone = 1'b0;
    repeat (3) @(negedge clk);
    lor      = 1'b0;
    returned = 1'b1;
    @(negedge clk) begin
      returned     = 1'b0;
      acquire_adds = 0;
    end
    expect_state(ACQUIRE, "return during a crossing");
    error       = 11'sd100;
    error_valid = 1'b1;
    cycles      = 0;
    while (!acquiring && cycles < 200) begin
      @(posedge clk) #1;
      cycles++;
      if (crossing && (dut.walk_add || acquiring)) fail("walk during the crossing");
    end
    if (acquire_adds != 31 || adds != 34)
      fail($sformatf("crossing over the return and the walk added %0d cycles, %0d in ACQUIRE, expected 34 and 31",
                     adds, acquire_adds));
    lock_up;

    // RESTART ON A WRITE OF N
    divide = 5'd12;
    @(negedge clk) divide_toggle = ~divide_toggle;
    cycles_in_state(5, cycles);
    expect_state(RESET, "write of N while LOCKED");
    if (cycles > 3) fail($sformatf("restart %0d edges after the toggle", cycles));
    edge_wait(1);
    if (gate_en) fail("gate open one edge after the restart");
    if ({p_sel, s} !== 3'b000) fail($sformatf("divider setting %b after the restart, expected N = 12", {p_sel, s}));
    cycles_in_state(10, cycles);
    expect_state(BAND_SEARCH, "restart goes to the band search");
    if (cycles != 1) fail($sformatf("restart left RESET after %0d cycles", cycles));
    error = 11'sd0;
    calibrate;
    align(0, 8, walked, cycles);
    if (walked != 0) fail("cycles added with the phase at the set point");

    // NO_REF AND TIME-OUT
    @(negedge clk) no_ref = 1'b1;
    edge_wait(1);
    expect_state(NO_REF, "reference lost in ACQUIRE from calibration");
    @(negedge clk) no_ref = 1'b0;
    edge_wait(5);
    expect_state(NO_REF, "waiting for the reference");
    @(negedge clk) ref_back = 1'b1;
    edge_wait(1);
    @(negedge clk) ref_back = 1'b0;
    expect_state(BAND_SEARCH, "reference back");
    calibrate;
    cycles_in_state(5000, cycles);
    expect_state(CAL_FAIL, "ACQUIRE without lock");
    if (cycles != 4096) fail($sformatf("time-out after %0d cycles, expected 4096", cycles));
    if (gate_en) fail("gate open in CAL_FAIL");
    edge_wait(20);
    expect_state(CAL_FAIL, "CAL_FAIL holds");

    // RUN LOW AND HIGH
    run = 1'b0;
    edge_wait(3);
    expect_state(RESET, "run low");
    run = 1'b1;
    edge_wait(4);
    expect_state(BIAS_WAIT, "run high again");

    // CALIBRATION FAILURES
    edge_wait(520);
    @(negedge clk) search_fail = 1'b1;
    edge_wait(1);
    @(negedge clk) search_fail = 1'b0;
    expect_state(CAL_FAIL, "band search failure");
    run = 1'b0;
    edge_wait(3);
    run = 1'b1;
    edge_wait(520);
    @(negedge clk) search_done = 1'b1;
    edge_wait(1);
    @(negedge clk) begin
      search_done = 1'b0;
      gain_fail   = 1'b1;
    end
    edge_wait(1);
    @(negedge clk) gain_fail = 1'b0;
    expect_state(CAL_FAIL, "gain calibration failure");

    // BAND STEPS IN ACQUIRE
    run = 1'b0;
    edge_wait(3);
    run = 1'b1;
    edge_wait(520);
    expect_state(BAND_SEARCH, "start for the ACQUIRE cases");

    // CROSSINGS IN CALIBRATION
    // A band-search window without a pair asks for a crossing that stops at the first usable
    // word whatever the last error. A zone in GAIN_CAL after a negative error is carried
    // round the period, N - 5 cycles at N = 12.
    cross_zone(-5, 3, count, 1'b1);
    if (count != 3) fail($sformatf("band-search crossing added %0d cycles, expected 3", count));
    cross_zone(-5, 40, count);
    if (count != 7) fail($sformatf("long crossing in BAND_SEARCH added %0d cycles, expected 7", count));
    @(negedge clk) search_done = 1'b1;
    @(negedge clk) search_done = 1'b0;
    expect_state(GAIN_CAL, "search done for the crossings");
    cross_zone(-5, 2, count);
    if (count != 7) fail($sformatf("long crossing in GAIN_CAL added %0d cycles, expected 7", count));
    cross_zone(5, 2, count);
    if (count != 2) fail($sformatf("crossing in GAIN_CAL after a positive error added %0d cycles, expected 2", count));

    // REFERENCE STOPPED IN A CROSSING
    // A long crossing ends on the edge that sees the stopped count, and none starts on a zone
    // pulse while the count stays stopped.
    fork
      cross_zone(-5, 40, count);
      begin
        repeat (5) @(negedge clk);
        ref_stopped = 1'b1;
      end
    join
    if (count != 2) fail($sformatf("long crossing with the count stopped after 2 adds added %0d cycles", count));
    cross_zone(-5, 40, count);
    if (count != 0) fail($sformatf("crossing started with the count stopped added %0d cycles", count));
    ref_stopped = 1'b0;
    ratio = 16'(20 * 1024);
    band  = 8'd100;
    word  = 16'(60 * 1024);
    error = 11'sd100;
    count = retunes;
    @(negedge clk) gain_done = 1'b1;
    @(negedge clk) gain_done = 1'b0;
    expect_state(ACQUIRE, "gain done for the band steps");
    filter_forced = 1'b1;
    align(100, 200, walked, cycles);
    filter_forced = 1'b0;
    if (retunes != count) fail("band step while the phase walks");
    @(negedge clk) begin
      error = 11'sd0;
      word  = 16'h8000;
    end
    edge_wait(3);
    if (!filter_running) fail("filter not running after the walk");
    step_band(1'b1, 3, count);
    if (count != 3 || band !== 8'd103)
      fail($sformatf("ACQUIRE from calibration stepped %0d bands to band %0d, expected 3 to 103", count, band));

    // WALK COUNTING A CROSSING
    // A crossing in a closing loop stops at the first usable word, and its cycles count as
    // the walk's.
    @(negedge clk) lock_gained = 1'b1;
    @(negedge clk) begin
      lock_gained = 1'b0;
      error_valid = 1'b0;
      lock_lost   = 1'b1;
    end
    @(negedge clk) begin
      lock_lost = 1'b0;
      zone      = 1'b1;
      valid     = 1'b0;
      ready     = 1'b0;
      adds      = 0;
    end
    expect_state(ACQUIRE, "loss of lock for the crossing case");
    @(negedge clk) zone = 1'b0;
    repeat (4) @(negedge clk);
    valid       = 1'b1;
    ready       = 1'b1;
    error       = 11'sd100;
    error_valid = 1'b1;
    cycles      = 0;
    while (!acquiring && cycles < 200) begin
      @(posedge clk) #1;
      cycles++;
    end
    if (adds != 23) fail($sformatf("crossing of 4 and the walk added %0d cycles at N = 12, expected 23", adds));

    // BAND REACH OF A RECOVERING ACQUIRE
    // Two bands either way of the band the ACQUIRE entered with.
    lock_up;
    @(negedge clk) begin
      band      = 8'd103;
      lock_lost = 1'b1;
    end
    @(negedge clk) lock_lost = 1'b0;
    expect_state(ACQUIRE, "loss of lock for the band reach");
    if (!recovering) fail("ACQUIRE from LOCKED not marked");
    align(0, 20, walked, cycles);
    edge_wait(3);
    step_band(1'b1, 4, count);
    if (count != 2 || band !== 8'd105)
      fail($sformatf("recovering ACQUIRE stepped up %0d bands to band %0d, expected 2 to 105", count, band));
    edge_wait(70);
    step_band(1'b0, 6, count);
    if (count != 4 || band !== 8'd101)
      fail($sformatf("recovering ACQUIRE stepped down %0d bands to band %0d, expected 4 to 101", count, band));
    @(negedge clk) word = 16'h8000;

    // TIME-OUTS OF A RECOVERING ACQUIRE
    // The first goes back to HOLD with the gate open. A second in a row, with no loss of
    // reference between, searches again with the gate closed and relock_fail set.
    timeout_holds = 0;
    cycles_in_state(5000, cycles);
    expect_state(HOLD, "time-out of an ACQUIRE from LOCKED");
    if (edges - entered != 4096) fail($sformatf("time-out after %0d cycles, expected 4096", edges - entered));
    if (timeout_holds != 1) fail($sformatf("%0d timeout_hold pulses", timeout_holds));
    if (!gate_en || relock_fail) fail($sformatf("first time-out: gate_en %b relock_fail %b", gate_en, relock_fail));
    edge_wait(10);
    @(negedge clk) returned = 1'b1;
    @(negedge clk) returned = 1'b0;
    expect_state(ACQUIRE, "return after the time-out");
    if (!recovering) fail("ACQUIRE after the time-out not marked");
    cycles_in_state(5000, cycles);
    expect_state(BAND_SEARCH, "second time-out in a row");
    if (cycles != 4096) fail($sformatf("second time-out after %0d cycles, expected 4096", cycles));
    if (timeout_holds != 1) fail("timeout_hold on the second time-out");
    if (!relock_fail) fail("relock_fail not set by the second time-out");
    if (!gate_en) fail("gate closed before the state left ACQUIRE");
    edge_wait(1);
    if (gate_en) fail("gate open one edge into the search after two time-outs");
    calibrate;
    if (!relock_fail) fail("relock_fail cleared by the calibration");

    // A loss of reference between two time-outs starts the count again, and a recovering
    // ACQUIRE entered from LOCKED goes to HOLD on lor.
    lock_up;
    if (!relock_fail) fail("relock_fail cleared by lock");
    @(negedge clk) lock_lost = 1'b1;
    @(negedge clk) lock_lost = 1'b0;
    cycles_in_state(5000, cycles);
    expect_state(HOLD, "time-out after the relock failure");
    @(negedge clk) returned = 1'b1;
    @(negedge clk) returned = 1'b0;
    edge_wait(100);
    @(negedge clk) lor = 1'b1;
    edge_wait(1);
    expect_state(HOLD, "loss of reference in the recovering ACQUIRE");
    @(negedge clk) begin
      lor      = 1'b0;
      returned = 1'b1;
    end
    @(negedge clk) returned = 1'b0;
    timeout_holds = 0;
    cycles_in_state(5000, cycles);
    expect_state(HOLD, "time-out after a loss of reference");
    if (timeout_holds != 1) fail("no timeout_hold after a loss of reference between time-outs");
    if (!gate_en) fail("gate closed by a time-out after a loss of reference");
    @(negedge clk) returned = 1'b1;
    @(negedge clk) returned = 1'b0;
    lock_up;
    @(negedge clk) lock_lost = 1'b1;
    @(negedge clk) lock_lost = 1'b0;
    edge_wait(20);
    @(negedge clk) lor = 1'b1;
    edge_wait(1);
    @(negedge clk) lor = 1'b0;
    expect_state(HOLD, "lor in an ACQUIRE entered from LOCKED");
    if (!gate_en) fail("gate closed by lor in an ACQUIRE entered from LOCKED");

    // relock_fail clears only with run low.
    if (!relock_fail) fail("relock_fail cleared before run fell");
    run = 1'b0;
    edge_wait(3);
    if (relock_fail) fail("relock_fail not cleared by run low");
    run = 1'b1;
    edge_wait(3);

    // PRESET START
    preset_en = 1'b1;
    restart_reset;
    edge_wait(1);
    expect_state(LOCKED, "preset start");
    edge_wait(1);
    if (!gate_en) fail("gate not enabled after the preset start");

    // CLOCK WATCHDOG
    clock_on = 1'b0;
    repeat (56) @(posedge pclk);
    #1;
    if (watchdog || !gate_en) fail("watchdog before 64 pclk cycles without clk_dig");
    repeat (4) @(posedge pclk);
    repeat (10) @(posedge pclk);
    #1;
    if (!watchdog || gate_en) fail($sformatf("watchdog %b gate_en %b after 70 pclk cycles without clk_dig", watchdog, gate_en));
    clock_on = 1'b1;
    repeat (10) @(posedge pclk);
    #1;
    if (watchdog || !gate_en) fail("watchdog not cleared with clk_dig back");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
