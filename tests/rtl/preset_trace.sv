`timescale 1ps/1ps

// Runs adpll_cosim on a seeded preset-mode stimulus. With +record=FILE it writes every dout
// word it reads, and with +trace=FILE it compares each word with the one written there.
module preset_trace;

  localparam int SEED       = 20261220;
  localparam int EDGES      = 420;
  localparam int LOSS_EDGE  = 330;              // reference gone from here to the end
  localparam int WORDS      = 3 + 2 * EDGES;     // three before the first edge, two an edge

  logic [31:0] din;
  logic [1:0]  dout3;
  logic [31:0] dout2;
  logic [31:0] dout1;
  logic [31:0] dout0;
  logic [97:0] dout;
  logic [97:0] expected [WORDS];
  string       path;
  logic        recording;
  int          file;
  int          failures = 0;
  int          compared = 0;
  int          seed = SEED;
  int          total = 0;                       // TDC word, count and position
  int          beyond_run = 0;                  // words in a row beyond the unlock limit
  logic        last_usable = 1'b0;
  int          locked_edges = 0;
  int          hold_edges = 0;

  // The first release had no stage 3 counter and reads din[26:0] alone.
  adpll_cosim dut (.din, .dout3, .dout2, .dout1, .dout0);

  assign dout = {dout3, dout2, dout1, dout0};

  function automatic logic [15:0] johnson(input int position);
    logic [7:0] low;
    if (position <= 8) low = 8'((16'd1 << position) - 16'd1);
    else               low = 8'(8'hff << (position - 8));
    return {~low, low};
  endfunction

  function automatic logic skipped(input int previous, input int current);
    return (previous == 15 || previous == 0 || current == 15 || current == 0) &&
           (previous == 11 || previous == 12 || current == 11 || current == 12);
  endfunction

  // Lines of the trace: the three words before the first edge, then two words an edge.
  task automatic compare(input string label, input int edge_count);
    if (recording) begin
      if (compared == 2 || compared > 2 && compared % 2 == 0) $fwrite(file, "%h\n", dout);
      else                                                    $fwrite(file, "%h ", dout);
    end else if (dout !== expected[compared]) begin
      failures++;
      if (failures <= 10)
        $display("error %s %0d: dout %h, trace %h, differing bits %h", label, edge_count,
                 dout, expected[compared], dout ^ expected[compared]);
    end
    compared++;
  endtask

  // One TDC word a clk_dig period, changed on the falling edge. Near lock the word is fb
  // first around the set point, with isolated words ref first, not ready or missing, and
  // never more than two in a row beyond the unlock limit of 8 LSB.
  task automatic cycle(input int edge_count);
    int draw;
    int difference;
    logic fb_first;
    logic is_valid;
    logic is_ready;

    draw       = $urandom(seed) % 100;
    seed       = seed + 1;
    difference = 10 + int'($urandom(seed) % 13);
    seed       = seed + 1;
    fb_first   = 1'b1;
    is_valid   = 1'b1;
    is_ready   = 1'b1;
    if (edge_count >= LOSS_EDGE) begin
      is_valid   = 1'b0;
      is_ready   = 1'b0;
      difference = 0;
    end else if (draw < 4 && beyond_run < 2) begin
      fb_first   = 1'b0;
      difference = int'($urandom(seed) % 6);
      seed       = seed + 1;
    end else if (draw < 7) begin
      is_ready = 1'b0;
    end else if (draw < 10 && din[25]) begin
      is_valid = 1'b0;
      is_ready = 1'b0;
    end
    beyond_run = (is_valid && !fb_first) ? beyond_run + 1 : 0;

    // The first release had one counter, so a pair of stops that the present decode skips
    // (across both counters' edges) is moved on one LSB.
    if (is_valid && is_ready && last_usable)
      while (skipped(total % 16, (total + difference) % 16)) difference++;
    last_usable = is_valid && is_ready;

    total = (total + difference) % 512;
    #2000;
    din[0]    = 1'b0;
    din[7:3]  = 5'(total / 16);
    din[31:27] = 5'((total + 4) / 16 + 11);
    din[23:8] = johnson(total % 16);
    din[24]   = fb_first;
    din[25]   = is_valid;
    din[26]   = is_ready;
    #1 compare("after the falling edge", edge_count);
    #1999 din[0] = 1'b1;
    #1 compare("after the rising edge", edge_count);
    if (dout[78]) locked_edges++;
    if (dout[80]) hold_edges++;
    #1;
  endtask

  // The d_cosim bridge starts every input at 0, then power-on and reset as in the loop run.
  initial begin
    recording = $value$plusargs("record=%s", path);
    if (recording) begin
      file = $fopen(path, "w");
      if (file == 0) begin
        $display("FAIL cannot write %s", path);
        $finish;
      end
    end else if ($value$plusargs("trace=%s", path)) begin
      for (int i = 0; i < WORDS; i++) expected[i] = 'x;
      $readmemh(path, expected);
      if ($isunknown(expected[WORDS - 1])) begin
        $display("FAIL trace %s holds fewer than %0d words", path, WORDS);
        $finish;
      end
    end else begin
      $display("FAIL neither +record nor +trace given");
      $finish;
    end

    din = '0;
    #1 din[2] = 1'b1;
    #1 compare("during por", 0);
    #200 din[2] = 1'b0;
    #1 compare("after por", 0);
    #1000 din[1] = 1'b1;
    #1 compare("after reset", 0);
    #797;
    for (int edge_count = 1; edge_count <= EDGES; edge_count++) cycle(edge_count);

    // The comparison means something only if the run reached LOCKED and HOLD.
    if (locked_edges < 200) begin
      failures++;
      $display("error only %0d edges in LOCKED", locked_edges);
    end
    if (hold_edges < 50) begin
      failures++;
      $display("error only %0d edges in HOLD", hold_edges);
    end
    $display("compared %0d times over %0d edges, %0d locked, %0d held", compared, EDGES,
             locked_edges, hold_edges);
    if (recording) $fclose(file);
    if (compared != WORDS) begin
      failures++;
      $display("error %0d words read, %0d expected", compared, WORDS);
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
