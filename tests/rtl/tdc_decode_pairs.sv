`timescale 1ps/1ps

module tdc_decode_pairs;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic        [4:0]  count = '0;
  logic        [4:0]  stage3_count = '0;
  logic        [15:0] phase = '0;
  logic               early = 1'b0;
  logic               valid = 1'b0;
  logic               ready = 1'b0;
  logic signed [10:0] error;
  logic               error_valid;
  logic               word_skipped;
  logic               word_invalid;

  logic [17:0] words [0:4095];               // count, stage3_count, phase[7:0]
  string       path;
  int          total;

  tdc_decode dut (.*);

  always #2000 clk = ~clk;

  // Every word is used in turn, reference first, so the error is the set point plus the step.
  initial begin
    if (!$value$plusargs("words=%s", path) || !$value$plusargs("total=%d", total) ||
        total < 2 || total > 4096) begin
      $display("FAIL no word file or word total");
      $finish;
    end
    $readmemh(path, words, 0, total - 1);
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    for (int k = 0; k < total; k++) begin
      @(negedge clk);
      {count, stage3_count} = words[k][17:8];
      phase = {~words[k][7:0], words[k][7:0]};
      valid = 1'b1;
      ready = 1'b1;
      @(posedge clk);
      #1;
      $display("WORD %0d %0d %0d %0d", k, error_valid, word_skipped, error);
    end
    $display("DONE");
    $finish;
  end

endmodule
