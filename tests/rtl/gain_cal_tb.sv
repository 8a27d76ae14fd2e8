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

  gain_cal dut (.*);

  function automatic real frequency_ghz(input logic [7:0] code, input real fine);
    return base_ghz + step_ghz * code + fine_ghz * (fine - 32.0);
  endfunction

  // Drift per cycle of the feedback lag in TDC LSB.
  function automatic real drift(input logic [7:0] code, input real fine);
    return (divide * 1000.0 / frequency_ghz(code, fine) - REF_PERIOD) / tdc_lsb;
  endfunction

  initial begin
    real period;
    real lag;
    int  nearest;
    #2;
    forever begin
      period  = divide * 1000.0 / frequency_ghz(band, word / 1024.0);
      fb_time = fb_time + period;
      if (fb_time < $realtime + 1.0) fb_time = $realtime + 1.0;
      #(fb_time - $realtime);
      nearest = $rtoi((fb_time - REF_START) / REF_PERIOD + 0.5);
      lag     = (fb_time - REF_START - nearest * REF_PERIOD) / tdc_lsb;
      #(period / 2.0) clk = 1'b1;
      #1;
      error_valid = lag > -170.0 && lag < 170.0;
      error       = 11'($rtoi($floor(lag + 16.0)));
      #(period / 8.0) clk = 1'b0;
    end
  end

  task automatic fail_test(input string text);
    $display("error %s", text);
    failures++;
  endtask

  function automatic logic near(input real value, input real expected, input real tolerance);
    return value > expected * (1.0 - tolerance) && value < expected * (1.0 + tolerance);
  endfunction

  task automatic calibrate(input string label, input logic must_fail);
    int  cycles;
    real product_expected;
    real ratio_expected;
    real next_band;
    @(negedge clk) enable = 1'b1;
    cycles = 0;
    while (!done && !fail && cycles < 1000) begin
      @(posedge clk) #2;
      cycles++;
    end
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
      if (band !== found_band || word !== 16'h8000)
        fail_test($sformatf("%s: code left at band %0d word %h", label, band, word));
    end
    if (cycles > 3 * 68 + 5 * 45) fail_test($sformatf("%s: %0d cycles", label, cycles));
    @(negedge clk) enable = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    if (factor !== 16'd4096 || ratio !== 16'd0) fail_test("factor not 1.0 or ratio not 0 after reset");

    // NOMINAL BLOCKS
    calibrate("nominal", 1'b0);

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
