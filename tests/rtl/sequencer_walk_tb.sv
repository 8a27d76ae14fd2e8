`timescale 1ps/1ps

module sequencer_walk_tb;

  localparam logic [3:0] ACQUIRE = 4'd4;
  localparam logic [3:0] LOCKED  = 4'd5;
  localparam real        E_HIGH  = 175.0;     // largest error before the dead zone, TDC LSB
  localparam real        E_LOW   = -102.0;    // most negative usable error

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
  logic               filter_running = 1'b0;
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

  sequencer #(.RESET_PRESET_EN(1'b0), .RESET_N(5'd16)) dut (.*);

  always #2000 clk = ~clk;
  always #5000 pclk = ~pclk;

  // PHASE MODEL
  // The error that the sequencer reads is the feedback edge against the set point. It falls
  // by the drift every period, and a cycle added to the divider shows in it at the fourth
  // edge after the add was decided, as in the loop. Beyond the TDC's reach the error wraps
  // by one reference period, and below E_LOW the word is unusable.
  real        phase = 0.0;
  real        period = 21.6;                  // DCO period, TDC LSB
  real        drift = 0.0;                    // fall per reference period, TDC LSB
  logic [2:0] stretched = 3'b000;             // divider setting above N, last three edges
  int         adds = 0;
  int         runs = 0;                       // groups of adds on consecutive periods
  int         longest = 0;                    // adds in the longest group
  int         group = 0;
  int         read_error = 0;                 // last error the walk read

  function automatic real turn();
    return divide * period + drift;
  endfunction

  always @(posedge clk) begin
    #1;
    stretched = {stretched[1:0], {p_sel, s} != {2'(divide / 5'd2 - 5'd6), divide[0]}};
    phase     = phase - drift + (stretched[2] ? period : 0.0);
    while (phase > E_HIGH) phase = phase - turn();
    while (phase <= E_HIGH - turn()) phase = phase + turn();
    error_valid = phase >= E_LOW;
    ready       = phase >= E_LOW;
    error       = error_valid ? 11'($rtoi(phase + (phase < 0.0 ? -0.5 : 0.5))) : 11'sd0;
  end

  always @(posedge clk) begin
    if (state == ACQUIRE && dut.aligning) read_error = error;
    if (add_cycle) begin
      adds++;
      group++;
      if (group == 1) runs++;
      if (group > longest) longest = group;
    end else
      group = 0;
  end

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic edge_wait(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic calibrate;
    edge_wait(2);
    @(negedge clk) search_done = 1'b1;
    @(negedge clk) search_done = 1'b0;
    @(negedge clk) gain_done = 1'b1;
    @(negedge clk) gain_done = 1'b0;
    if (state !== ACQUIRE) fail($sformatf("state %0d after the calibration", state));
  endtask

  task automatic lock_up;
    @(negedge clk) lock_gained = 1'b1;
    @(negedge clk) lock_gained = 1'b0;
    if (state !== LOCKED) fail($sformatf("state %0d after the lock flag", state));
  endtask

  // Lose lock with the phase at start and walk it in. Fails the walk that does not end
  // inside the window, adds more than most cycles, or makes no run of at least run_least.
  task automatic walk(input string label, input real start, input real dco, input real fall,
                      input int most, input int run_least);
    int cycles;
    lock_up;
    @(negedge clk) begin
      lock_lost = 1'b1;
      phase     = start;
      period    = dco;
      drift     = fall;
    end
    @(negedge clk) begin
      lock_lost = 1'b0;
      adds      = 0;
      runs      = 0;
      longest   = 0;
    end
    cycles = 0;
    while (!acquiring && cycles < 300) begin
      @(posedge clk) #1;
      cycles++;
    end
    $display("%s: %0d adds in %0d runs, longest %0d, error %0d after %0d edges", label, adds, runs, longest,
             read_error, cycles);
    if (!acquiring) fail($sformatf("%s: still walking after %0d edges", label, cycles));
    if (read_error < -16 || read_error > 32) fail($sformatf("%s: walk ended at error %0d", label, read_error));
    if (adds > most) fail($sformatf("%s: %0d adds, expected at most %0d", label, adds, most));
    if (longest < run_least)
      fail($sformatf("%s: longest run of %0d adds, expected at least %0d", label, longest, run_least));
    if (adds > 2 * divide - 1) fail($sformatf("%s: %0d adds beyond 2N - 1", label, adds));
  endtask

  initial begin
    #1;
    rst_n       = 1'b0;
    rst_async_n = 1'b0;
    bus_rst_n   = 1'b0;
    code_reset  = 1'b1;
    por         = 1'b1;
    #1 por = 1'b0;
    edge_wait(2);
    @(negedge clk);
    rst_n       = 1'b1;
    rst_async_n = 1'b1;
    bus_rst_n   = 1'b1;
    repeat (2) @(negedge clk);
    code_reset = 1'b0;
    edge_wait(520);
    calibrate;

    // N = 16 AT TT
    // 11.45 ps LSB, 1% drift is 3.5 LSB a period. Just past the window the walk must go
    // round a whole turn of 349 LSB; spaced four edges apart each add would net 7.6 LSB.
    walk("1% fast, 38 LSB", 38.0, 21.6, 3.5, 21, 14);
    walk("1% fast, 120 LSB", 120.0, 21.6, 3.5, 16, 8);
    walk("1% slow, 40 LSB", 40.0, 21.6, -3.5, 16, 10);
    walk("no drift, -60 LSB", -60.0, 21.6, 0.0, 5, 2);
    walk("1% fast, -90 LSB", -90.0, 21.6, 3.5, 8, 4);

    // N = 16 AT SS WITH DOUBLED WIRE LOADS
    // 21 ps LSB, so a DCO period of 11.9 LSB and 1.9 LSB of drift a period
    walk("ss, 1% fast, 40 LSB", 40.0, 11.9, 1.9, 22, 12);

    // N = 12
    divide = 5'd12;
    @(negedge clk) divide_toggle = ~divide_toggle;
    edge_wait(6);
    calibrate;
    walk("N = 12, 1% fast, 45 LSB", 45.0, 29.1, 3.5, 16, 10);
    walk("N = 12, 1% slow, -40 LSB", -40.0, 29.1, -3.5, 4, 1);

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
