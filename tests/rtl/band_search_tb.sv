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
  logic        [7:0]  band;
  logic               window;
  logic               done;
  logic               fail;
  int                 failures = 0;

  // DCO model: frequency at fine 32 linear in the band.
  real                base_ghz = 1.9;
  real                step_ghz = 0.0149;
  int                 divide = 16;
  real                fb_time = 0.0;            // ps

  band_search dut (.*);

  ref_monitor counter (
    .clk (clk), .rst_n (rst_n), .ref_clk (ref_clk), .ref_rst_n (rst_n), .locked (1'b0),
    .reacquiring (1'b0), .calibrating (1'b0), .waiting (1'b0), .slip_enable (1'b0),
    .valid (1'b1), .ready (1'b1), .lor (), .returned (), .no_ref (), .ref_back (), .slip (),
    .ref_count (ref_count)
  );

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
      fb_time = fb_time + period;
      feedback_edge(period, TDC_LSB, lag);
      error = 11'($rtoi(lag + 16.0));
      #(period / 8.0) clk = 1'b0;
    end
  end

  task automatic search(input string label, input int expected, input logic must_fail);
    int cycles;
    @(negedge clk) enable = 1'b1;
    cycles = 0;
    while (!done && !fail && cycles < 2000) begin
      @(posedge clk) #2;
      cycles++;
    end
    if (must_fail && !fail) fail_test($sformatf("%s: no failure, band %0d", label, band));
    if (!must_fail && (!done || fail)) fail_test($sformatf("%s: done %b fail %b", label, done, fail));
    if (!must_fail && band != 8'(expected))
      fail_test($sformatf("%s: band %0d, expected %0d", label, band, expected));
    if (cycles > 8 * 70) fail_test($sformatf("%s: %0d cycles", label, cycles));
    $display("%s: band %0d (%.4f GHz) in %0d cycles", label, band, frequency_ghz(band), cycles);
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

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
