`timescale 1ps/1ps

module gain_cal_tb;

  localparam real REF_PERIOD = 4000.0;          // ps
  localparam real REF_START  = 2345.0;          // ps

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               enable = 1'b0;
  logic        [7:0]  found_band = 8'd140;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic               word_skipped = 1'b0;
  logic               slip = 1'b0;
  logic        [15:0] nominal = 16'd3473;       // 0.053
  logic        [7:0]  band;
  logic        [15:0] word;
  logic               done;
  logic               fail;
  logic        [15:0] product;
  logic        [15:0] factor;
  logic        [15:0] ratio;
  int                 failures = 0;

  // DCO and TDC model
  real                base_ghz = 1.9;
  real                step_ghz = 0.0149;        // per band
  real                fine_ghz = 0.000607;      // per fine LSB
  real                tdc_lsb = 11.45;          // ps
  int                 divide = 16;
  real                fb_time = 0.0;            // ps
  logic               slip_pending = 1'b0;      // the next feedback period is one DCO cycle longer
  int                 slip_cycle = 0;           // cycle of the calibration with a slip, 0 for none
  logic               usable = 1'b0;
  logic               blind = 1'b0;
  int                 blind_first = 0;          // cycles of the calibration with every word unusable
  int                 blind_last = -1;
  real                zone_before = 0.0;        // ps
  real                zone_after = 0.0;         // ps
  int                 skip_every = 0;
  int                 skip_edges = 0;
  int                 nominal_cycles = 0;
  int                 cycles_taken = 0;

  gain_cal dut (.*);

  function automatic real frequency_ghz(input logic [7:0] code, input real fine);
    return base_ghz + step_ghz * code + fine_ghz * (fine - 32.0);
  endfunction

  // Drift per cycle of the feedback lag in TDC LSB.
  function automatic real drift(input logic [7:0] code, input real fine);
    return (divide * 1000.0 / frequency_ghz(code, fine) - REF_PERIOD) / tdc_lsb;
  endfunction

  `include "calibration_bench.svh"

  initial begin
    real period;
    real lag;
    #2;
    forever begin
      period  = divide * 1000.0 / frequency_ghz(band, word / 1024.0);
      fb_time = fb_time + (slip_pending ? period * (divide + 1) / divide : period);
      slip_pending = 1'b0;
      feedback_edge(period, tdc_lsb, lag);
      error = 11'($rtoi($floor(lag + 16.0)));
      #(period / 8.0) clk = 1'b0;
    end
  end

  function automatic logic near(input real value, input real expected, input real tolerance);
    return value > expected * (1.0 - tolerance) && value < expected * (1.0 + tolerance);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Of the found band and the bands on either side, the one with the smallest drift at fine 32.
  function automatic logic [7:0] kept_band;
    logic [7:0] kept;
    kept = found_band;
    if (found_band != 8'd255 && magnitude(drift(found_band + 8'd1, 32.0)) < magnitude(drift(kept, 32.0)))
      kept = found_band + 8'd1;
    if (found_band != 8'd0 && magnitude(drift(found_band - 8'd1, 32.0)) < magnitude(drift(kept, 32.0)))
      kept = found_band - 8'd1;
    return kept;
  endfunction

  // Four windows, or three at either end of the band range, and the repeated ones.
  function automatic int cycle_limit(input int repeats);
    int windows;
    windows = found_band == 8'd0 || found_band == 8'd255 ? 3 : 4;
    return (windows + repeats) * 68 + (windows + 3) * 45;
  endfunction

  // A slip pulse as the reference monitor gives it, and the divider's longer period after it.
  task automatic pulse_slip;
    @(posedge clk) #2 slip = 1'b1;
    @(posedge clk) #2 slip = 1'b0;
    slip_pending = 1'b1;
  endtask

  task automatic calibrate(input string label, input logic must_fail, input int repeats = 0);
    int  cycles;
    real product_expected;
    real ratio_expected;
    real next_band;
    real fine_expected;
    @(negedge clk) enable = 1'b1;
    cycles = 0;
    while (!done && !fail && cycles < 1000) begin
      @(posedge clk) #2;
      cycles++;
      if (cycles == slip_cycle) pulse_slip();
      blind = cycles >= blind_first && cycles <= blind_last;
    end
    blind = 1'b0;
    product_expected = (drift(found_band, 16.0) - drift(found_band, 48.0)) / 32.0;
    next_band        = found_band == 8'd255 ? -step_ghz : step_ghz;
    ratio_expected   = step_ghz / fine_ghz;
    $display("%s: done %b fail %b in %0d cycles, product %.5f (model %.5f), factor %.4f, ratio %.2f (model %.2f)",
             label, done, fail, cycles, product / 65536.0, product_expected, factor / 4096.0,
             ratio / 1024.0, ratio_expected);
    if (must_fail) begin
      if (!fail || done) fail_test($sformatf("%s: no failure", label));
    end else begin
      if (!done || fail) fail_test($sformatf("%s: done %b fail %b", label, done, fail));
      if (!near(product / 65536.0, product_expected, 0.05))
        fail_test($sformatf("%s: product %.5f against %.5f", label, product / 65536.0, product_expected));
      if (!near(factor / 4096.0, (nominal / 65536.0) / product_expected, 0.05))
        fail_test($sformatf("%s: factor %.4f", label, factor / 4096.0));
      if (!near(ratio / 1024.0, ratio_expected, 0.06))
        fail_test($sformatf("%s: ratio %.2f against %.2f", label, ratio / 1024.0, ratio_expected));
      fine_expected = 32.0 + (divide * 1000.0 / REF_PERIOD - frequency_ghz(kept_band(), 32.0)) / fine_ghz;
      if (fine_expected > 63.0) fine_expected = 63.0;
      if (fine_expected < 1.0)  fine_expected = 1.0;
      $display("%s: start at band %0d fine %.2f (model band %0d fine %.2f)", label, band, word / 1024.0,
               kept_band(), fine_expected);
      if (band !== kept_band() || word / 1024.0 > fine_expected + 1.0 || word / 1024.0 < fine_expected - 1.0)
        fail_test($sformatf("%s: start code band %0d word %h", label, band, word));
    end
    if (cycles > cycle_limit(repeats)) fail_test($sformatf("%s: %0d cycles", label, cycles));
    cycles_taken = cycles;
    @(negedge clk) enable = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    reset_block;
    if (factor !== 16'd4096 || ratio !== 16'd0) fail_test("factor not 1.0 or ratio not 0 after reset");

    // NOMINAL BLOCKS
    calibrate("nominal", 1'b0);
    nominal_cycles = cycles_taken;

    // SKIPPED WORDS
    // With every second or third word skipped the pairs are bridged across them, two cycles
    // each, so the windows are not short and the product keeps its scale.
    skip_every = 2;
    calibrate("every second word skipped", 1'b0);
    skip_every = 3;
    slip_cycle = 30;
    calibrate("every third word skipped, slip at fine 48", 1'b0);
    slip_cycle = 0;
    skip_every = 0;

    // SLIP INSIDE THE FINE 48 WINDOW
    // The lag steps by one DCO period, 22 LSB, which would read 20% into the product.
    slip_cycle = 30;
    calibrate("slip at fine 48", 1'b0);
    slip_cycle = 0;

    // TARGET FAR ABOVE THE FOUND BAND: the start word clamps at fine 63
    found_band = 8'd130;
    calibrate("start clamped", 1'b0);
    found_band = 8'd140;

    // SLOW CORNER: larger TDC LSB, smaller product
    tdc_lsb = 21.0;
    calibrate("TDC LSB 21 ps", 1'b0);
    tdc_lsb = 11.45;

    // FAST CORNER: larger DCO gain at N = 12
    divide     = 12;
    base_ghz   = 3.0 - 0.021 * 90.4;
    step_ghz   = 0.021;
    fine_ghz   = 0.00095;
    found_band = 8'd90;
    calibrate("N = 12, steep DCO", 1'b0);

    // TOP BAND: the third window is one band down
    base_ghz   = 4.0 - 0.0149 * 255.3;
    step_ghz   = 0.0149;
    fine_ghz   = 0.000607;
    divide     = 16;
    found_band = 8'd255;
    calibrate("band 255", 1'b0);

    // SEARCH ONE BAND HIGH
    base_ghz   = 4.0 - 0.0149 * 140.4;
    found_band = 8'd141;
    if (kept_band() !== 8'd140) fail_test("band below case does not keep band 140");
    calibrate("band below kept", 1'b0);
    found_band = 8'd140;
    calibrate("found band kept", 1'b0);

    // BAND 0, THIRD WINDOW ONE BAND UP
    base_ghz   = 4.0 - 0.0149 * 0.6;
    found_band = 8'd0;
    calibrate("band 0", 1'b0);

    // WINDOW SHORT OF PAIRS
    // Words unusable for most of the fine 48 window, as with the reference edge in the dead
    // zone. The window runs again, which takes exactly one window more.
    base_ghz    = 1.9;
    found_band  = 8'd140;
    blind_first = 10;
    blind_last  = 60;
    calibrate("fine 48 window short of pairs", 1'b0, 1);
    if (cycles_taken != nominal_cycles + 68)
      fail_test($sformatf("short window: %0d cycles, expected %0d", cycles_taken, nominal_cycles + 68));
    blind_first = 0;
    blind_last  = 1000;
    calibrate("every window short of pairs", 1'b1, 3);
    if (cycles_taken < 4 * 68 || cycles_taken > 4 * 68 + 4)
      fail_test($sformatf("every window short: failed after %0d cycles, expected four windows", cycles_taken));
    blind_last = -1;

    // REVERSED FINE BANK
    base_ghz   = 1.9;
    found_band = 8'd140;
    fine_ghz   = -0.000607;
    calibrate("reversed fine bank", 1'b1);

    // PRODUCT OUT OF RANGE
    fine_ghz = 0.000607 * 5.0;
    calibrate("product five times nominal", 1'b1);
    fine_ghz = 0.000607 / 5.0;
    calibrate("product a fifth of nominal", 1'b1);

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
