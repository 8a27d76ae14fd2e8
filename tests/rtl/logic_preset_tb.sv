`timescale 1ps/1ps

module logic_preset_tb;

  logic               rst_n = 1'b1;
  logic               valid = 1'b1;
  logic               ready = 1'b1;
  `include "adpll_logic_bench.svh"

  // Preset band 77, filter word 22.56, N = 15.
  adpll_logic #(
    .RESET_PRESET_EN   (1'b1),
    .RESET_PRESET_BAND (8'd77),
    .RESET_PRESET_FINE (16'h5a3c),
    .RESET_N           (5'd15)
  ) dut (.*);

  logic               ref_on = 1'b1;
  int                 reference_edges = 0;

  always #2000 clk_dig = ~clk_dig;

  // Reference rising 1 ns after clk_dig, counted from when the bench clears the count.
  initial begin
    #1000;
    forever #2000 if (ref_on) ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk) reference_edges++;

  logic outlier_taken = 1'b0;
  logic outlier_set_aside = 1'b0;

  always @(posedge clk_dig) begin
    if (dut.filter.take && dut.filter.beyond && !dut.filter.prime) outlier_taken <= 1'b1;
    if (dut.filter.set_aside && dut.filter.error_valid)            outlier_set_aside <= 1'b1;
  end

  initial begin
    logic [15:0] word_before_miss;
    int          start_code;
    int          acquire_edges;

    // POWER-ON AND RESET
    #1 por = 1'b1;
    rst_n = 1'b0;
    #1000 por = 1'b0;
    @(posedge clk_dig) #100 rst_n = 1'b1;

    // PRESET START
    // Edges after release: two for the reset synchroniser, one more for the code
    // synchroniser, then the preset load and LOCKED, then the gate.
    for (int edge_count = 1; edge_count <= 3; edge_count++) begin
      conversion(SETPOINT, 1'b1);
      if (lock) fail($sformatf("LOCKED at edge %0d, before the code synchroniser", edge_count));
      if (gate_en) fail($sformatf("gate enabled at edge %0d", edge_count));
    end
    conversion(SETPOINT, 1'b1);
    if (!lock) fail("not LOCKED at the fourth edge");
    if (gate_en) fail("gate enabled with the preset load");
    if (band !== 8'd77) fail($sformatf("band %0d after the preset", band));
    if (dut.filter_word !== 16'h5a3c) fail($sformatf("filter word %h after the preset", dut.filter_word));
    if (fine_code !== 6'd22 || fine !== {42'd0, {22{1'b1}}}) fail($sformatf("fine %h after the preset", fine));
    if (p_sel !== 2'd1 || s !== 1'b1) fail("divider setting not passed");
    conversion(SETPOINT, 1'b1);
    if (!gate_en) fail("gate not enabled one edge after the preset");

    // LOOP DIRECTION
    // Feedback lagging (word below the set point) must raise the code, leading must lower it.
    start_code = fine_code;
    repeat (4) conversion(SETPOINT - 6, 1'b1);
    if (phase_error !== 11'sd6) fail($sformatf("phase error %0d for a word 6 below the set point", phase_error));
    if (fine_code <= start_code) fail("a lagging feedback did not raise the code");
    start_code = fine_code;
    repeat (8) conversion(SETPOINT + 6, 1'b1);
    if (phase_error !== -11'sd6) fail($sformatf("phase error %0d for a word 6 above the set point", phase_error));
    if (fine_code >= start_code) fail("a leading feedback did not lower the code");
    if (!lock) fail("lock lost on errors within the unlock limit");

    // PLAIN FILTER IN THE PRESET START
    // The transistor loop run compares its words with the plain PI loop, so a lone word
    // beyond the unlock limit must reach the filter here.
    conversion(SETPOINT + 12, 1'b1);
    conversion(SETPOINT, 1'b1);
    conversion(SETPOINT, 1'b1);
    if (!outlier_taken) fail("no lone error beyond the unlock limit reached the filter in the preset start");
    if (outlier_set_aside) fail("an error was set aside in the preset start");
    if (!lock) fail("lock lost on a single word beyond the unlock limit");

    // DEAD-ZONE CROSSING IN LOCKED
    // Four words that are not ready, with the reference running, start a crossing that adds
    // cycles until a usable word comes. The errors of the words that may still show an
    // added cycle must not reach the filter, so it first moves on the fourth edge after the
    // last added cycle.
    begin
      logic [15:0] start_word;
      int          last_add;
      int          moved;
      repeat (4) conversion(SETPOINT, 1'b1);
      start_word = dut.filter_word;
      last_add   = -1;
      moved      = -1;
      repeat (6) begin
        conversion(SETPOINT, 1'b1, 1'b0);
        if (dut.filter_word !== start_word) fail("filter moved on a word that was not ready");
      end
      for (int n = 0; n < 12 && moved < 0; n++) begin
        conversion(SETPOINT - 6, 1'b1);
        if ({p_sel, s} !== 3'b011) last_add = n;
        if (dut.filter_word !== start_word) moved = n;
      end
      if (last_add < 0) fail("no cycle added on the dead-zone words");
      if (moved != last_add + 4)
        fail($sformatf("filter first moved %0d edges after the last added cycle, expected 4", moved - last_add));
      if (!lock) fail("lock lost in the crossing");
      repeat (8) conversion(SETPOINT, 1'b1);
    end

    // LOSS OF REFERENCE
    repeat (3) conversion(SETPOINT, 1'b1);
    word_before_miss = dut.filter_word;
    ref_on = 1'b0;
    conversion(0, 1'b0);
    if (lor || hold) fail("flag on the first missing conversion");
    conversion(0, 1'b0);
    if (!lor || !hold) fail("no flag on the second missing conversion");
    if (dut.applied_word !== word_before_miss) fail("held word is not the word before the first miss");
    if (!gate_en) fail("gate closed in hold");
    conversion(0, 1'b0);
    if (lock || state !== 4'd6) fail("not in HOLD with lock low");
    repeat (10) conversion(0, 1'b0);
    if (dut.applied_word !== word_before_miss) fail("held word moved");

    // REFERENCE RETURNS: ACQUIRE FROM THE HELD CODE
    // The return counts 64 reference edges after the synchroniser, and the flag clears with
    // the move to ACQUIRE.
    @(negedge clk_dig) begin
      ref_on          = 1'b1;
      reference_edges = 0;
    end
    while (lor && reference_edges < 100) conversion(SETPOINT, 1'b1);
    if (reference_edges < 68 || reference_edges > 69)
      fail($sformatf("flag cleared after %0d returning reference edges", reference_edges));
    if (state !== 4'd4) fail($sformatf("state %0d as the flag clears, expected ACQUIRE", state));
    if (lock || state !== 4'd4) fail($sformatf("state %0d after the return, expected ACQUIRE", state));
    if (!gate_en) fail("gate closed in the re-acquisition");
    if (dut.filter_word !== word_before_miss || band !== 8'd77)
      fail("re-acquisition did not start from the held code");
    acquire_edges = 0;
    while (!lock && acquire_edges < 200) begin
      conversion(SETPOINT, 1'b1);
      acquire_edges++;
    end
    if (acquire_edges < 64 || acquire_edges > 70)
      fail($sformatf("lock %0d edges after the return, expected 64 and the alignment", acquire_edges));
    if (p_sel !== 2'd1 || s !== 1'b1) fail("divider setting changed with the phase in the window");

    // LOSS OF LOCK
    repeat (3) conversion(SETPOINT + 12, 1'b1);
    if (!lock) fail("lock lost after three words beyond the limit");
    conversion(SETPOINT + 12, 1'b1);
    conversion(SETPOINT + 12, 1'b1);
    if (lock || state !== 4'd4) fail($sformatf("state %0d after four words of -12, expected ACQUIRE", state));
    if (!gate_en) fail("gate closed on a loss of lock");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
