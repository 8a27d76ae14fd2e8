`timescale 1ps/1ps

module band_search_tb;

  localparam real REF_PERIOD = 4000.0;          // ps
  localparam real REF_START  = 1234.0;          // ps
  localparam real TDC_LSB    = 11.45;           // ps

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               ref_clk = 1'b0;
  logic               enable = 1'b0;
  logic        [7:0]  ref_count;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic               word_skipped = 1'b0;
  logic               crossing = 1'b0;
  logic        [7:0]  band;
  logic               window;
  logic               cross_request;
  logic               done;
  logic               fail;
  int                 failures = 0;

  // DCO model: frequency at fine 32 linear in the band.
  real                base_ghz = 1.9;
  real                step_ghz = 0.0149;
  int                 divide = 16;
  real                fb_time = 0.0;            // ps
  real                shift = 0.0;              // ps, feedback phase step before the next period
  logic               usable = 1'b0;
  logic               blind = 1'b0;
  real                zone_before = 0.0;        // ps
  real                zone_after = 0.0;         // ps
  int                 skip_every = 0;
  int                 skip_edges = 0;
  int                 cross_adds = 0;
  int                 added_cycles = 0;         // DCO cycles added by crossings
  int                 applied_cycles = 0;
  int                 cross_requests = 0;
  int                 search_adds = 0;          // cycles added during the last search
  int                 inject = 0;               // cycles added from the first window of each trial band
  logic        [7:0]  injected_band = 8'd0;
  logic               injecting = 1'b0;
  logic               window_before = 1'b0;
  int                 counted_crossing = 0;     // window cycles with a crossing running
  int                 injections = 0;

  band_search dut (.*);

  ref_monitor counter (
    .clk (clk), .rst_n (rst_n), .ref_clk (ref_clk), .ref_rst_n (rst_n), .open (1'b0),
    .holding (1'b0), .calibrating (1'b0), .waiting (1'b0), .zone_enable (1'b0), .added (1'b0),
    .add_cycle (1'b0), .valid (1'b1), .ready (1'b1), .error (11'sd0), .error_valid (1'b0), .lor (), .returned (),
    .no_ref (), .ref_back (), .zone (), .ref_count (ref_count)
  );

  // CROSSING
  // The sequencer answers a request by adding one DCO cycle a clk_dig period from the next
  // edge until a usable word comes, at most N - 1.
  // A crossing that the tests inject on the first edge of a trial band's window adds exactly
  // inject cycles, as one that the dead-zone detector starts on the last settling edge would.
  always @(posedge clk) begin
    window_before <= window;
    if (crossing && window) counted_crossing++;
    if (!crossing) begin
      if (cross_request) begin
        crossing   <= 1'b1;
        cross_adds <= 0;
        cross_requests++;
      end else if (inject != 0 && window && !window_before && band != injected_band) begin
        injected_band <= band;
        injections++;
        crossing   <= 1'b1;
        injecting  <= 1'b1;
        cross_adds <= divide - 1 - inject;
      end
    end else if ((usable && !injecting) || cross_adds == divide - 1) begin
      crossing  <= 1'b0;
      injecting <= 1'b0;
    end else begin
      cross_adds <= cross_adds + 1;
      added_cycles++;
    end
  end

  initial begin
    #(REF_START);
    forever begin
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0) ref_clk = 1'b0;
      #(REF_PERIOD / 2.0);
    end
  end

  function automatic real frequency_ghz(input logic [7:0] code);
    return base_ghz + step_ghz * code;
  endfunction

  `include "calibration_bench.svh"

  // Feedback edge, then clk_dig half a period later with the decoded word of that edge.
  initial begin
    real period;
    real lag;
    #2;
    forever begin
      period  = divide * 1000.0 / frequency_ghz(band);
      fb_time = fb_time + period + shift + (added_cycles - applied_cycles) * period / divide;
      shift   = 0.0;
      applied_cycles = added_cycles;
      feedback_edge(period, TDC_LSB, lag);
      error = 11'($rtoi(lag + 16.0));
      #(period / 8.0) clk = 1'b0;
    end
  end

  task automatic search(input string label, input int expected, input logic must_fail);
    int cycles;
    int first_add;
    @(negedge clk) enable = 1'b1;
    cross_requests = 0;
    injections     = 0;
    first_add      = added_cycles;
    cycles         = 0;
    while (!done && !fail && cycles < 2000) begin
      @(posedge clk) #2;
      cycles++;
    end
    if (must_fail && !fail) fail_test($sformatf("%s: no failure, band %0d", label, band));
    if (!must_fail && (!done || fail)) fail_test($sformatf("%s: done %b fail %b", label, done, fail));
    if (!must_fail && band != 8'(expected))
      fail_test($sformatf("%s: band %0d, expected %0d", label, band, expected));
    search_adds = added_cycles - first_add;
    if (cycles > (8 + cross_requests + injections) * 70 + search_adds) fail_test($sformatf("%s: %0d cycles", label, cycles));
    $display("%s: band %0d (%.4f GHz) in %0d cycles, %0d windows repeated, %0d cycles added", label, band,
             frequency_ghz(band), cycles, cross_requests, search_adds);
    @(negedge clk) enable = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // Highest band at or below the target frequency.
  function automatic int below(input real target_ghz);
    int code;
    code = -1;
    for (int b = 0; b < 256; b++) if (frequency_ghz(8'(b)) <= target_ghz) code = b;
    return code;
  endfunction

  initial begin
    reset_block;

    // BAND JUST BELOW THE TARGET
    divide = 16;
    search("N = 16", below(4.0), 1'b0);
    divide = 12;
    search("N = 12", below(3.0), 1'b0);
    divide = 14;
    search("N = 14", below(3.5), 1'b0);

    // A steeper DCO and the target a fraction of a band above a band
    step_ghz = 0.03;
    base_ghz = 4.0 - 0.03 * 77.3;
    divide   = 16;
    search("N = 16, steep DCO", below(4.0), 1'b0);

    // NO BAND REACHES THE TARGET
    base_ghz = 1.0;
    step_ghz = 0.005;
    divide   = 12;
    search("every band too slow", 0, 1'b1);
    base_ghz = 4.2;
    divide   = 16;
    search("every band too fast", 0, 1'b1);
    if (cross_requests != 0) fail_test("every band too fast: windows repeated");

    // NO USABLE WORD, COUNT OFF 64
    // A window that formed no pair decides on its count unless that is exactly 64.
    base_ghz = 1.0;
    divide   = 12;
    blind    = 1'b1;
    search("every band too slow, no usable word", 0, 1'b1);
    if (cross_requests != 0) fail_test("no usable word, count off 64: windows repeated");

    // EMPTY WINDOWS
    // With every band at the target and no usable word each window is empty. Three are
    // repeated after a crossing of N - 1 cycles, and the fourth fails the search.
    base_ghz = 4.0;
    step_ghz = 0.0;
    divide   = 16;
    search("every window empty", 0, 1'b1);
    if (cross_requests != 3 || search_adds != 3 * (divide - 1))
      fail_test($sformatf("every window empty: %0d windows repeated with %0d cycles added, expected 3 with %0d",
                          cross_requests, search_adds, 3 * (divide - 1)));
    blind = 1'b0;

    // DEAD ZONE AT THE LAST BIT
    // Band 141 lies 0.05 band above the target, so its window drifts 4 LSB and stays in a
    // 0.7 ns dead zone when it starts there. The reference phase is swept in steps of 0.25 ns
    // over one period. A window taken as empty by its count of 64 decides nothing, so every
    // search must end at band 140.
    step_ghz    = 0.0149;
    base_ghz    = 4.0 - 0.0149 * 140.95;
    zone_before = 600.0;
    zone_after  = 100.0;
    begin
      int repeated;
      repeated = 0;
      for (int k = 0; k < 16; k++) begin
        shift = 250.0;
        search($sformatf("dead zone, phase step %0d", k), 140, 1'b0);
        repeated += cross_requests;
      end
      if (repeated == 0) fail_test("dead zone sweep met no empty window");
    end
    zone_before = 0.0;
    zone_after  = 0.0;

    // SKIPPED WORDS
    // Every second word is skipped. Pairs are formed across the skipped words, so the tie at
    // the last bit is still decided by the drift and no window is repeated.
    skip_every = 2;
    search("every second word skipped", 140, 1'b0);
    if (cross_requests != 0) fail_test("every second word skipped: windows repeated");
    skip_every = 0;

    // CROSSING AT A WINDOW'S FIRST EDGE
    // Five added cycles move the lag by about 110 LSB, which would read band 141, 0.05 band
    // above the target, as slow. The window must begin again after the crossing.
    inject           = 5;
    injected_band    = 8'd0;
    counted_crossing = 0;
    search("crossing at each window's first edge", 140, 1'b0);
    if (search_adds != 8 * inject)
      fail_test($sformatf("crossing at each window's first edge: only %0d cycles added", search_adds));
    if (counted_crossing > search_adds / inject)
      fail_test($sformatf("crossing at each window's first edge: %0d window cycles with a crossing running",
                          counted_crossing));
    inject = 0;

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
