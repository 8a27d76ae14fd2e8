`timescale 1ps/1ps

// Time-outs of the re-acquisition after a loss of lock, on adpll_logic from a preset start.
module logic_recovery_tb;

  logic               rst_n = 1'b1;
  logic               valid = 1'b1;
  logic               ready = 1'b1;
  `include "adpll_logic_bench.svh"

  int                 reference_edges = 0;
  logic               gate_before = 1'b0;       // gate_en at the previous clk_dig edge
  logic        [71:0] code_before = '0;         // band and fine at the previous clk_dig edge
  logic        [3:0]  state_before = '0;
  int                 moves_open = 0;           // code changes in BAND_SEARCH with the gate open
  int                 gate_drops = 0;           // falls of gate_en while watched
  logic               watch_gate = 1'b0;

  // Preset band 77, filter word 22.56, N = 15.
  adpll_logic #(
    .RESET_PRESET_EN   (1'b1),
    .RESET_PRESET_BAND (8'd77),
    .RESET_PRESET_FINE (16'h5a3c),
    .RESET_N           (5'd15)
  ) dut (.*);

  always #2000 clk_dig = ~clk_dig;
  always #5000 pclk = ~pclk;

  initial begin
    #1000;
    forever #2000 ref_clk = ~ref_clk;
  end

  always @(posedge ref_clk) reference_edges++;

  // GATE AND CODE WATCH
  // A code change made in BAND_SEARCH counts as open unless gate_en was already low at the
  // edge before it, one whole clk_dig period.
  always @(posedge clk_dig) begin
    #1;
    if (state_before == 4'd2 && {band, fine} !== code_before && gate_before) moves_open++;
    if (watch_gate && !gate_en && gate_before) gate_drops++;
    gate_before  = gate_en;
    code_before  = {band, fine};
    state_before = state;
  end

  // A word whose decoded error is the given value.
  task automatic word_error(input int value);
    conversion(SETPOINT - value, 1'b1);
  endtask

  // Words of +5 and -4 LSB in turn, outside the lock window, until the state leaves the
  // present one or limit words have gone. Returns the words.
  task automatic wander(input int limit, output int words);
    logic [3:0] start;
    start = state;
    words = 0;
    while (state == start && words < limit) begin
      word_error(words % 2 == 0 ? 5 : -4);
      words++;
    end
  endtask

  function automatic int fine_units(input logic [63:0] thermometer);
    return $countones(thermometer);
  endfunction

  initial begin
    logic [7:0]  held_band;
    logic [63:0] held_fine;
    logic [31:0] status;
    int          words;

    // PRESET START
    #1 por = 1'b1;
    rst_n = 1'b0;
    #1000 por = 1'b0;
    @(posedge clk_dig) #100 rst_n = 1'b1;
    repeat (8) word_error(0);
    if (!lock || !gate_en || band !== 8'd77) fail("no preset start in LOCKED with the gate open");
    repeat (20) word_error(0);

    // LOSS OF LOCK
    // The snapshot is the code applied when the first of the four bad words was sampled, and
    // the decode puts the fourth before the lock monitor one edge later.
    held_band  = band;
    held_fine  = fine;
    watch_gate = 1'b1;
    repeat (5) word_error(-12);
    if (state !== 4'd4 || lock) fail($sformatf("state %0d after four words of -12, expected ACQUIRE", state));
    wander(100, words);
    if (band === held_band && fine === held_fine) fail("code did not move in the ACQUIRE, the case cannot tell the hold");

    // FIRST TIME-OUT: HOLD WITH THE SNAPSHOT AND THE GATE OPEN
    wander(5000, words);
    reference_edges = 0;
    if (state !== 4'd6) fail($sformatf("state %0d after the ACQUIRE from LOCKED, expected HOLD", state));
    if (words + 100 != 4096) fail($sformatf("time-out after %0d words", words + 100));
    if (!hold || lor || lock) fail($sformatf("time-out: hold %b lor %b lock %b", hold, lor, lock));
    if (band !== held_band || fine !== held_fine)
      fail($sformatf("time-out holds band %0d fine %0d, expected the snapshot band %0d fine %0d", band,
                     fine_units(fine), held_band, fine_units(held_fine)));
    words = 0;
    repeat (20) begin
      word_error(5);
      if (band !== held_band || fine !== held_fine) words++;
    end
    if (words != 0) fail($sformatf("held code moved on %0d of 20 words in HOLD", words));

    // RETURN ON THE REFERENCE COUNT
    // The reference has run all along, so 64 edges after the time-out bring the return.
    wander(100, words);
    if (state !== 4'd4) fail($sformatf("state %0d after the return, expected ACQUIRE", state));
    if (reference_edges < 64 || reference_edges > 66)
      fail($sformatf("return after %0d reference edges in HOLD", reference_edges));
    if (dut.filter_word[15:10] !== 6'(fine_units(held_fine)) || band !== held_band)
      fail("re-acquisition did not start from the snapshot");
    if (gate_drops != 0) fail("gate closed between the loss of lock and the second ACQUIRE");

    // SECOND TIME-OUT: SEARCH WITH THE GATE CLOSED
    wander(5000, words);
    if (state !== 4'd2) fail($sformatf("state %0d after the second time-out, expected BAND_SEARCH", state));
    if (!gate_en) fail("gate closed before the state left ACQUIRE");
    word_error(0);
    if (gate_en) fail("gate open one edge into the search");
    repeat (6) word_error(0);
    bus_read(8'h04, status);
    if (!status[10] || status[3:0] !== 4'd2 || status[7] || status[4])
      fail($sformatf("STATUS %h after two time-outs, expected relock_fail, BAND_SEARCH and lock low", status));
    if (moves_open != 0)
      fail($sformatf("code moved %0d times in the search with the gate still open", moves_open));
    $display("second time-out: %0d code changes in the search with gate_en high at the edge before", moves_open);

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
