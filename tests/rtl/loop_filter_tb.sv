`timescale 1ps/1ps

module loop_filter_tb;

  localparam real ALPHA = 0.6;
  localparam real RHO   = 0.0068;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               por = 1'b0;
  logic signed [10:0] error = '0;
  logic               error_valid = 1'b0;
  logic        [19:0] alpha = 20'($rtoi(ALPHA * 65536.0 + 0.5));
  logic        [19:0] rho = 20'($rtoi(RHO * 65536.0 + 0.5));
  logic               hold = 1'b0;
  logic               prime = 1'b0;
  logic               screen = 1'b0;
  logic        [7:0]  limit = 8'd8;
  logic               preset = 1'b0;
  logic        [15:0] preset_word = '0;
  logic               retune = 1'b0;
  logic        [15:0] retune_word = '0;
  logic        [15:0] word;
  int                 failures = 0;

  // Integer model of the difference equation with the same rounding
  longint             model_word;
  longint             model_previous;
  logic               model_outlier = 1'b0;
  real                ideal;                 // fine LSB, unrounded PI
  real                error_sum;

  loop_filter dut (.*);

  always #2000 clk = ~clk;

  task automatic step(input int value, input logic use_it);
    longint increment;
    @(negedge clk);
    error       = 11'(value);
    error_valid = use_it;
    @(posedge clk);
    #1;
    if (!screen) model_outlier = 1'b0;
    if (use_it && !hold && screen && !prime && !model_outlier && (value > int'(limit) || -value > int'(limit))) begin
      model_outlier = 1'b1;
    end else if (use_it && !hold) begin
      if (prime || (screen && model_outlier && (value > int'(limit) || -value > int'(limit)))) model_previous = value;
      model_outlier = 1'b0;
      increment = (longint'(alpha) + longint'(rho)) * value - longint'(alpha) * model_previous;
      increment = (increment + 32) >>> 6;
      model_word = model_word + increment;
      if (model_word < 0) model_word = 0;
      if (model_word > 65535) model_word = 65535;
      model_previous = value;
      error_sum = error_sum + value;
    end
  endtask

  task automatic load(input logic [15:0] value);
    @(negedge clk);
    preset      = 1'b1;
    preset_word = value;
    error_valid = 1'b0;
    @(posedge clk);
    #1;
    preset = 1'b0;
    model_word = value;
    model_previous = 0;
    model_outlier = 1'b0;
    error_sum = 0.0;
  endtask

  task automatic compare(input string label);
    if (longint'(word) != model_word) begin
      $display("error %s: word %0d, difference equation %0d", label, word, model_word);
      failures++;
    end
  endtask

  initial begin
    #1 por = 1'b1;
    #1;
    if (word !== 16'h8000) begin
      $display("error power-on word %h", word);
      failures++;
    end
    repeat (2) @(posedge clk);
    por   = 1'b0;
    rst_n = 1'b1;

    // STEP RESPONSE
    // A step of 5 LSB from fine 20.0 must follow y = 20 + alpha e + rho n e within rounding.
    load(16'd20480);
    for (int n = 1; n <= 40; n++) begin
      step(5, 1'b1);
      compare($sformatf("step cycle %0d", n));
      ideal = 20.0 + ALPHA * 5.0 + RHO * 5.0 * n;
      if (word / 1024.0 - ideal > n * 0.5 / 1024.0 || ideal - word / 1024.0 > n * 0.5 / 1024.0) begin
        $display("error step cycle %0d: %f fine LSB against ideal %f", n, word / 1024.0, ideal);
        failures++;
      end
    end

    // STEP BACK TO ZERO
    // The proportional part must leave and the integral part stay.
    step(0, 1'b1);
    compare("step back");
    ideal = 20.0 + RHO * 5.0 * 40;
    if (word / 1024.0 - ideal > 0.03 || ideal - word / 1024.0 > 0.03) begin
      $display("error after the step: %f fine LSB against %f", word / 1024.0, ideal);
      failures++;
    end

    // NEGATIVE ERRORS AND UNUSED WORDS
    step(-37, 1'b1);
    compare("negative");
    step(200, 1'b0);
    compare("error_valid low");
    step(-3, 1'b1);
    compare("after an unused word");

    // BAND STEP
    // A retune replaces the word and keeps the error history, so the next step carries no
    // proportional kick. A preset in its place would add alpha times the error.
    step(6, 1'b1);
    @(negedge clk);
    error       = 11'sd6;
    error_valid = 1'b1;
    retune      = 1'b1;
    retune_word = 16'd30000;
    @(posedge clk);
    #1;
    retune         = 1'b0;
    model_word     = 30000;
    model_previous = 6;
    compare("retune");
    step(6, 1'b1);
    compare("step after a retune");
    if (word > 16'd30100) begin
      $display("error proportional kick after a retune: %0d", word);
      failures++;
    end

    // PRIMED START
    // The first error only primes the history, so a step of 20 LSB moves the word by
    // rho e and not by alpha e, and the next error is taken as usual.
    load(16'd20480);
    prime = 1'b1;
    step(20, 1'b1);
    prime = 1'b0;
    compare("primed step");
    if (word > 16'd20480 + 16'($rtoi(RHO * 20.0 * 1024.0 + 1.0))) begin
      $display("error proportional step on a primed start: %0d", word);
      failures++;
    end
    step(10, 1'b1);
    compare("after the primed step");

    // OUTLIER SCREEN
    // A lone error beyond the limit leaves word and history alone, so the next ordinary
    // error steps the word as if it never came. Two in a row: the second only loads the
    // history, which the first error after a crossing also does whatever its size.
    load(16'd32768);
    screen = 1'b1;
    step(2, 1'b1);
    step(-16, 1'b1);
    compare("lone outlier");
    step(1, 1'b1);
    compare("after a lone outlier");
    step(-20, 1'b1);
    step(-20, 1'b1);
    compare("second outlier in a row");
    step(-20, 1'b1);
    compare("third outlier in a row");
    step(0, 1'b1);
    step(-20, 1'b0);
    step(-20, 1'b1);
    compare("outlier after an unusable word");
    step(3, 1'b1);
    compare("ordinary error after it");
    prime = 1'b1;
    step(30, 1'b1);
    prime = 1'b0;
    compare("outlier after a crossing");
    step(1, 1'b1);
    compare("after the crossing's outlier");
    screen = 1'b0;
    step(-16, 1'b1);
    compare("outlier taken unscreened");
    step(0, 1'b1);
    compare("after the unscreened outlier");

    // HOLD
    hold = 1'b1;
    step(100, 1'b1);
    compare("hold");
    hold = 1'b0;

    // SATURATION
    load(16'hff00);
    step(400, 1'b1);
    compare("top");
    if (word !== 16'hffff) begin
      $display("error no saturation at the top: %h", word);
      failures++;
    end
    load(16'd300);
    step(-400, 1'b1);
    compare("bottom");
    if (word !== 16'd0) begin
      $display("error no saturation at zero: %h", word);
      failures++;
    end

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
