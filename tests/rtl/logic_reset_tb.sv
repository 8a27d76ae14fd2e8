`timescale 1ps/1ps

module logic_reset_tb;

  logic               rst_n;
  logic               valid = 1'b1;
  logic               ready = 1'b1;
  `include "adpll_logic_bench.svh"

  adpll_logic #(.RESET_PRESET_BAND(8'd40), .RESET_PRESET_FINE(16'd2048)) dut (.*);

  always #2000 clk_dig = ~clk_dig;
  always #5000 pclk = ~pclk;

  task automatic check_known(input string label);
    // Icarus 13 gives $isunknown = 1 for any value over 64 bits, so reduce with XOR instead.
    if ((^{band, fine, p_sel, s, bias_en, gate_en, gate_clr, lock, lor, hold, phase_error,
           fine_code, cal_fail, state, prdata, pready, pslverr}) === 1'bx)
      fail($sformatf("%s: unknown output bit (band %b fine %h p_sel %b s %b bias_en %b gate_en %b gate_clr %b lock %b lor %b hold %b phase_error %b fine_code %b)",
                     label, band, fine, p_sel, s, bias_en, gate_en, gate_clr, lock, lor, hold,
                     phase_error, fine_code));
  endtask

  task automatic check_reset_state(input string label);
    check_known(label);
    if (band !== 8'd128)      fail($sformatf("%s: band %0d", label, band));
    if (fine !== {32'd0, {32{1'b1}}}) fail($sformatf("%s: fine %h", label, fine));
    if (fine_code !== 6'd32)  fail($sformatf("%s: fine code %0d", label, fine_code));
    if (gate_en !== 1'b0)     fail($sformatf("%s: gate enabled", label));
    if (lock !== 1'b0)        fail($sformatf("%s: lock", label));
    if (p_sel !== 2'd2)       fail($sformatf("%s: p_sel %b", label, p_sel));
  endtask

  initial begin
    logic [7:0]  band_at_reset;
    logic [63:0] fine_at_reset;
    time         gate_drop;
    logic [15:0] held_word;

    // RESET ALONE FROM AN UNKNOWN START
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge clk_dig);
    #1 check_reset_state("reset held, no por");
    if (bias_en !== 1'b1 || gate_clr !== 1'b0) fail("reset did not set bias_en");
    @(negedge clk_dig) rst_n = 1'b1;
    repeat (6) @(posedge clk_dig);
    #1 check_reset_state("after reset, no por");

    // POWER-ON
    por = 1'b1;
    #1;
    if (bias_en !== 1'b0 || gate_clr !== 1'b1) fail("por did not clear bias_en");
    if (band !== 8'd128 || fine_code !== 6'd32) fail("por did not load the reset code");
    check_known("during por");
    @(negedge clk_dig) rst_n = 1'b0;
    #1000 por = 1'b0;
    #1;
    if (bias_en !== 1'b1) fail("bias_en not set by reset after por");
    if (gate_clr !== 1'b1) fail("gate_clr released before the DCO ran");
    repeat (3) @(posedge clk_dig);
    @(negedge clk_dig) rst_n = 1'b1;
    repeat (6) @(posedge clk_dig);
    #1 check_reset_state("after por and reset");
    if (bias_en !== 1'b1 || gate_clr !== 1'b0) fail("bias_en dropped after reset");

    // RESET WHILE LOCKED
    // Reach LOCKED through a preset far from the reset code, then reset between edges.
    if (state !== 4'd1) fail($sformatf("state %0d after reset without preset, expected BIAS_WAIT", state));
    // Words held unusable keep the loop in LOCKED without a loss of lock.
    ready = 1'b0;
    bus_write(8'h00, 32'h0);
    bus_write(8'h00, 32'h3);
    repeat (6) @(posedge clk_dig);
    #1;
    if (!lock || !gate_en || band !== 8'd40)
      fail($sformatf("no preset start before the locked reset case: lock %b gate_en %b band %0d", lock, gate_en, band));
    #700 rst_n = 1'b0;
    gate_drop = $time;
    band_at_reset = band;
    fine_at_reset = fine;
    #1;
    if (gate_en !== 1'b0) fail("gate_en did not drop at once");
    if (band !== band_at_reset || fine !== fine_at_reset) fail("code moved with the reset edge");
    @(posedge clk_dig) #1;
    if (band !== band_at_reset || fine !== fine_at_reset) fail("code moved one edge after reset");
    @(posedge clk_dig) #1;
    if (band !== band_at_reset || fine !== fine_at_reset) fail("code moved two edges after reset");
    @(posedge clk_dig) #1;
    if ($time - gate_drop < 4000) fail("code moved less than a period after gate_en dropped");
    check_reset_state("third edge after reset");
    if (bias_en !== 1'b1) fail("reset cleared bias_en");
    @(negedge clk_dig) rst_n = 1'b1;
    repeat (6) @(posedge clk_dig);
    #1 check_reset_state("after the locked reset");

    // RESET IN HOLD
    // The held code differs from the filter word by the step of the last good word. Reset
    // must not release it before the code synchroniser, when the gate has closed.
    // Reset also cleared the registers, so the preset start is asked for again.
    bus_write(8'h00, 32'h0);
    bus_write(8'h00, 32'h3);
    ready = 1'b1;
    repeat (6) conversion(10, 1'b1);
    if (!lock) fail("not LOCKED before the hold case");
    conversion(0, 1'b0);
    conversion(0, 1'b0);
    @(posedge clk_dig) #1;
    if (!hold || state !== 4'd6) fail($sformatf("not in HOLD: hold %b state %0d", hold, state));
    held_word = dut.applied_word;
    if (held_word === dut.filter_word) fail("hold case does not tell the held word from the filter word");
    #700 rst_n = 1'b0;
    #1;
    if (dut.applied_word !== held_word || band !== 8'd40) fail("held code released by the reset edge");
    repeat (2) begin
      @(posedge clk_dig) #1;
      if (dut.applied_word !== held_word || band !== 8'd40) fail("held code released before the code synchroniser");
    end
    @(posedge clk_dig) #1;
    check_reset_state("third edge after reset in HOLD");
    if (hold) fail("hold still set after the code reset");
    @(negedge clk_dig) rst_n = 1'b1;
    repeat (6) @(posedge clk_dig);

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
