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
  logic               slip = 1'b0;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic        [7:0]  band = 8'd100;
  logic        [15:0] word = 16'h8000;
  logic        [15:0] ratio = 16'd0;
  logic        [3:0]  state;
  logic               start_preset;
  logic               acquiring;
  logic               reacquiring;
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
  int                 retunes = 0;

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
  task automatic align(input int value, input int limit, output int added, output int cycles);
    @(negedge clk);
    error       = 11'(value);
    error_valid = 1'b1;
    adds        = 0;
    cycles      = 0;
    while (!acquiring && cycles < limit) begin
      @(posedge clk) #1;
      cycles++;
    end
    added = adds;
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
    int added;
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
    // An error outside -16 to 32 adds one DCO cycle to one feedback period at a time,
    // at most N - 1 times, and the filter runs once the error is inside.
    align(100, 200, added, cycles);
    if (added != 15) fail($sformatf("%0d cycles added at N = 16 with the error outside, expected 15", added));
    if (cycles < 15 * 4 || cycles > 15 * 4 + 3) fail($sformatf("alignment took %0d cycles", cycles));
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
        align(values[k], 8, added, cycles);
        if ((added != 0) != (expected[k] != 0))
          fail($sformatf("error %0d: %0d cycles added", values[k], added));
      end
    end
    lock_up;

    // SLIP
    @(negedge clk) slip = 1'b1;
    adds = 0;
    @(negedge clk) slip = 1'b0;
    edge_wait(3);
    if (adds != 1) fail($sformatf("slip added %0d cycles", adds));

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

    // LOSS OF REFERENCE, HOLD AND RE-ACQUISITION
    @(negedge clk) lor = 1'b1;
    edge_wait(1);
    expect_state(HOLD, "loss of reference");
    edge_wait(2);
    if (!gate_en) fail("gate closed in HOLD");
    @(negedge clk) begin
      lor      = 1'b0;
      returned = 1'b1;
    end
    @(negedge clk) returned = 1'b0;
    expect_state(ACQUIRE, "return of the reference");
    if (!reacquiring) fail("ACQUIRE from HOLD not marked");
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
    @(negedge clk) begin
      lor      = 1'b0;
      returned = 1'b1;
    end
    @(negedge clk) returned = 1'b0;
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
    align(0, 8, added, cycles);
    if (added != 0) fail("cycles added with the phase at the set point");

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
