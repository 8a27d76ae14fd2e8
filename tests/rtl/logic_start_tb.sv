`timescale 1ps/1ps

// Calibrated start of adpll_logic on a DCO, divider and TDC model.
module logic_start_tb;

  localparam real REF_PERIOD = 4000.0;          // ps
  localparam real REF_DELAY  = 1000.0;          // ps, reference path delay into the TDC
  localparam real TDC_LSB    = 11.45;           // ps
  localparam real READY_TIME = 700.0;           // ps from the later edge to ready

  logic               rst_n = 1'b1;
  logic               valid = 1'b0;
  logic               ready = 1'b0;
  `include "adpll_logic_bench.svh"

  // DCO model
  real                base_ghz = 4.0 - 0.0149 * 140.4;
  real                step_ghz = 0.0149;        // per band
  real                fine_ghz = 0.000607;      // per fine LSB
  logic               ref_on = 1'b1;
  real                ref_stop = 1.0e18;        // ps, no reference edge from here
  real                ref_resume = 1.0e18;      // ps, edges again from here
  real                ref_shift = 0.0;          // ps, phase step of the returning reference
  int                 cycles = 0;               // clk_dig edges

  adpll_logic dut (.*);

  always #5000 pclk = ~pclk;

  function automatic real frequency_ghz;
    return base_ghz + step_ghz * band + fine_ghz * ($countones(fine) - 32.0);
  endfunction

  function automatic logic reference_at(input real time_ps);
    return !(time_ps >= ref_stop && time_ps < ref_resume);
  endfunction

  // First delayed reference edge after the given time.
  function automatic real next_reference(input real after_ps);
    real source;
    real edge_time;
    source = REF_PERIOD * $floor((after_ps - REF_DELAY - REF_PERIOD) / REF_PERIOD);
    forever begin
      edge_time = source + REF_DELAY + (source >= ref_resume ? ref_shift : 0.0);
      if (edge_time > after_ps && reference_at(source)) return edge_time;
      source = source + REF_PERIOD;
    end
  endfunction

  always begin
    #(REF_PERIOD / 2.0);
    if (reference_at($realtime)) ref_clk = ~ref_clk;
    else                         ref_clk = 1'b0;
  end

  // DIVIDER AND TDC
  // p_sel and s are sampled at each feedback edge for the period that follows, and clk_dig
  // rises half a period after the feedback edge. The ring runs while exactly one edge has
  // arrived since the clear and keeps its position.
  initial begin
    real fb_time;
    real clock_time;
    real clear_time;
    real dco_period;
    real ref_time;
    real later;
    real ring;
    int  divide;
    fb_time    = 10000.0;
    clear_time = 0.0;
    ring       = 0.0;
    #(fb_time);
    forever begin
      divide     = 2 * (6 + p_sel) + s;
      dco_period = 1000.0 / frequency_ghz();
      clock_time = fb_time + $ceil(divide / 2.0) * dco_period;
      ref_time   = next_reference(clear_time);
      if (ref_time < clock_time) begin
        later = ref_time > fb_time ? ref_time : fb_time;
        ring  = ring + (ref_time > fb_time ? ref_time - fb_time : fb_time - ref_time) / TDC_LSB;
      end else begin
        later = clock_time;
        ring  = ring + (clock_time - fb_time) / TDC_LSB;
      end
      #(later - $realtime);
      if (ref_time < clock_time) begin
        total = $rtoi($floor(ring)) % 512;
        count = 5'(total / 16);
        stage3_count = 5'((total + 4) / 16 + 21);
        phase = johnson(total % 16);
        early = fb_time < ref_time;
        valid = 1'b1;
      end
      if (later + READY_TIME < clock_time) begin
        #(later + READY_TIME - $realtime);
        ready = valid;
      end
      #(clock_time - $realtime);
      clk_dig = 1'b1;
      cycles++;
      clear_time = clock_time;
      #150;
      valid = 1'b0;
      ready = 1'b0;
      fb_time = fb_time + divide * dco_period;
      #(($realtime + fb_time) / 2.0 - $realtime) clk_dig = 1'b0;
      #(fb_time - $realtime);
    end
  end

  task automatic wait_state(input logic [3:0] target, input int limit, output int taken);
    int start;
    start = cycles;
    while (state != target && cycles - start < limit) @(posedge clk_dig);
    #1 taken = cycles - start;
  endtask

  // Highest band at or below the target at fine 32.
  function automatic int band_below(input real target_ghz);
    int code;
    code = -1;
    for (int b = 0; b < 256; b++) if (base_ghz + step_ghz * b <= target_ghz) code = b;
    return code;
  endfunction

  // Of that band and the next, the one whose period at fine 32 is nearer the target's.
  function automatic int band_kept(input real target_ghz);
    int  code;
    real below;
    real above;
    code = band_below(target_ghz);
    if (code < 0 || code == 255) return code;
    below = 1.0 / (base_ghz + step_ghz * code) - 1.0 / target_ghz;
    above = 1.0 / target_ghz - 1.0 / (base_ghz + step_ghz * (code + 1));
    return above < below ? code + 1 : code;
  endfunction

  task automatic check_lock(input string label, input real target_ghz);
    int   taken;
    int   worst;
    logic [31:0] gain;
    real  product;
    wait_state(4'd5, 4000, taken);
    if (state != 4'd5) begin
      fail($sformatf("%s: state %0d after %0d cycles, not LOCKED", label, state, taken));
      return;
    end
    if (band != 8'(band_kept(target_ghz)))
      fail($sformatf("%s: band %0d, expected %0d", label, band, band_kept(target_ghz)));
    repeat (2) @(posedge clk_dig);
    #1;
    if (!gate_en || !lock || cal_fail) fail($sformatf("%s: gate_en %b lock %b cal_fail %b", label, gate_en, lock, cal_fail));
    worst = 0;
    repeat (200) begin
      @(posedge clk_dig) #1;
      if (phase_error > worst) worst = phase_error;
      if (-phase_error > worst) worst = -phase_error;
    end
    if (worst > 3) fail($sformatf("%s: phase error up to %0d LSB in lock", label, worst));
    if (!lock) fail($sformatf("%s: lock lost", label));
    bus_read(8'h28, gain);
    product = gain[15:0] / 65536.0;

    // The filter runs on the written gains scaled by the factor.
    if (dut.alpha_loop !== 20'((36'd72898 * gain[31:16]) >> 12) ||
        dut.rho_loop !== 20'((36'd829 * gain[31:16]) >> 12))
      fail($sformatf("%s: loop gains %0d and %0d not scaled by the factor %h", label, dut.alpha_loop,
                     dut.rho_loop, gain[31:16]));
    $display("%s: LOCKED at cycle %0d, band %0d, fine %0d, product %.4f, factor %.3f, error within %0d LSB",
             label, cycles, band, fine_code, product, gain[31:16] / 4096.0, worst);
  endtask

  initial begin
    logic [7:0]  held_band;
    logic [63:0] held_fine;
    int          taken;
    real         plant_product;

    #1 por = 1'b1;
    rst_n = 1'b0;
    #200 por = 1'b0;
    #20000 rst_n = 1'b1;

    // CALIBRATED START AT N = 16
    wait_state(4'd2, 600, taken);
    if (state != 4'd2 || taken < 510) fail($sformatf("band search after %0d cycles", taken));
    check_lock("start, N = 16", 4.0);
    plant_product = fine_ghz / 4.0 * REF_PERIOD / TDC_LSB;
    if (dut.product < 16'($rtoi(plant_product * 65536.0 * 0.9)) ||
        dut.product > 16'($rtoi(plant_product * 65536.0 * 1.1)))
      fail($sformatf("product %0d against the model's %0d", dut.product, $rtoi(plant_product * 65536.0)));

    // LOSS AND RETURN OF THE REFERENCE
    // The held code is the one in force when the first missing edge would reach the TDC.
    ref_stop   = $realtime + 3000.0;
    ref_resume = ref_stop + 40 * REF_PERIOD + 1300.0;
    #(REF_PERIOD * $ceil(ref_stop / REF_PERIOD) + REF_DELAY - $realtime);
    held_band = band;
    held_fine = fine;
    wait_state(4'd6, 10, taken);
    if (state != 4'd6 || !hold || !gate_en) fail($sformatf("no HOLD on a loss of reference: state %0d", state));
    if (band != held_band || fine != held_fine) fail("held code is not the locked code");
    wait_state(4'd4, 200, taken);
    if (state != 4'd4 || lock) fail("no re-acquisition with the lock flag low");
    check_lock("return of the reference", 4.0);

    // RETURN IN THE DEAD ZONE
    // The reference comes back 1.5 ns later, so every word is valid but not ready. Slips
    // of one DCO cycle move the sample point out of the zone.
    ref_stop   = $realtime + 3000.0;
    ref_resume = ref_stop + 20 * REF_PERIOD;
    ref_shift  = 1500.0;
    wait_state(4'd6, 10, taken);
    if (state != 4'd6) fail("no HOLD before the dead-zone return");
    wait_state(4'd4, 300, taken);
    if (state != 4'd4) fail($sformatf("no re-acquisition from the dead zone, state %0d", state));
    check_lock("return in the dead zone", 4.0);

    // DRIFT IN LOCKED
    // The DCO slows by two band steps, and the band follows with the loop locked.
    held_band = band;
    for (int n = 0; n < 400; n++) begin
      base_ghz = base_ghz - 2.0 * step_ghz / 400.0;
      repeat (5) @(posedge clk_dig);
      if (state != 4'd5) begin
        fail($sformatf("left LOCKED during the drift, state %0d, fine %0d, band %0d", state, fine_code, band));
        break;
      end
    end
    if (band < held_band + 8'd2) fail($sformatf("band %0d after a drift of two bands from %0d", band, held_band));
    $display("drift: band %0d to %0d, fine %0d", held_band, band, fine_code);

    // WRITE OF N WHILE LOCKED
    bus_write(8'h08, 32'd12);
    wait_state(4'd0, 20, taken);
    if (state != 4'd0) fail("no restart on the write of N");
    @(posedge clk_dig) #1;
    if (gate_en) fail("gate open after the restart");
    wait_state(4'd2, 20, taken);
    if (p_sel !== 2'd0 || s !== 1'b0) fail("divider not at N = 12 after the restart");
    check_lock("restart at N = 12", 3.0);

    // REFERENCE LOST DURING THE BAND SEARCH
    bus_write(8'h08, 32'd16);
    wait_state(4'd2, 40, taken);
    repeat (100) @(posedge clk_dig);
    ref_stop   = $realtime;
    ref_resume = ref_stop + 30 * REF_PERIOD;
    wait_state(4'd7, 10, taken);
    if (state != 4'd7 || gate_en) fail($sformatf("state %0d with the reference lost in the search", state));
    if (taken > 6) fail($sformatf("NO_REF %0d cycles after the last reference edge", taken));
    wait_state(4'd2, 200, taken);
    if (state != 4'd2) fail("search not restarted when the reference came back");
    check_lock("search after NO_REF", 4.0);

    // REVERSED FINE BANK
    // The product is negative, so the calibration fails and the gate stays closed.
    fine_ghz = -0.000607;
    bus_write(8'h08, 32'd16);
    wait_state(4'd8, 2000, taken);
    if (state != 4'd8 || !cal_fail) fail($sformatf("state %0d with a reversed fine bank, expected CAL_FAIL", state));
    repeat (100) begin
      @(posedge clk_dig) #1;
      if (gate_en || lock) fail("gate or lock with a reversed fine bank");
    end

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
