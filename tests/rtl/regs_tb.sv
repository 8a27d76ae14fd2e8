`timescale 1ps/1ps

module regs_tb;

  logic        rst_n = 1'b1;
  `include "apb_signals.svh"
  logic        run;
  logic        preset_en;
  logic [4:0]  divide;
  logic        divide_toggle;
  logic [7:0]  preset_band;
  logic [15:0] preset_fine;
  logic [19:0] alpha;
  logic [19:0] rho;
  logic [15:0] gain_nominal;
  logic [15:0] lock_limits;
  logic [3:0]  state = 4'd0;
  logic        running = 1'b0;
  logic        relock_fail = 1'b0;
  logic        lock = 1'b0;
  logic        lor = 1'b0;
  logic        hold = 1'b0;
  logic        watchdog = 1'b0;
  logic [7:0]  code_band = 8'h5a;
  logic [15:0] code_word = 16'hc3e1;
  logic [15:0] product = 16'h0d91;
  logic [15:0] factor = 16'h1234;
  logic [15:0] ratio = 16'h6200;
  int          failures = 0;
  logic        error_seen;

  regs #(.RESET_PRESET_EN(1'b1), .RESET_PRESET_BAND(8'd99), .RESET_PRESET_FINE(16'h7777),
         .RESET_ALPHA(20'd40000), .RESET_RHO(20'd500), .RESET_N(5'd14),
         .RESET_GAIN_NOMINAL(16'd3000), .RESET_LOCK_LIMITS(16'h0903)) dut (.*);

  always #5000 pclk = ~pclk;

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  // APB write; returns pslverr as seen in the access phase.
  task automatic write(input logic [7:0] address, input logic [31:0] data, output logic refused);
    @(negedge pclk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    #1 refused = pslverr;
    if (!pready) fail("pready low");
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic read(input logic [7:0] address, output logic [31:0] data);
    @(negedge pclk);
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(negedge pclk);
    penable = 1'b1;
    #1 data = prdata;
    if (pslverr) fail($sformatf("pslverr on a read of %h", address));
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic expect_read(input logic [7:0] address, input logic [31:0] expected, input string label);
    logic [31:0] data;
    read(address, data);
    if (data !== expected) fail($sformatf("%s: read %h from %h, expected %h", label, data, address, expected));
  endtask

  task automatic accepted(input logic [7:0] address, input logic [31:0] data, input string label);
    logic refused;
    write(address, data, refused);
    if (refused) fail($sformatf("%s: write of %h to %h refused", label, data, address));
    expect_read(address, data, label);
  endtask

  // A refused write changes nothing and sets the sticky error flag, which a write of
  // CONTROL bit 31 clears.
  task automatic refused_write(input logic [7:0] address, input logic [31:0] data, input string label);
    logic        refused;
    logic [31:0] previous;
    logic [31:0] updated;
    logic [31:0] status;
    logic        toggle;
    read(address, previous);
    toggle = divide_toggle;
    write(address, data, refused);
    if (!refused) fail($sformatf("%s: write of %h to %h not refused", label, data, address));
    read(address, updated);
    if (address == 8'h04) updated[9] = previous[9];
    if (updated !== previous) fail($sformatf("%s: register changed from %h to %h", label, previous, updated));
    if (divide_toggle !== toggle) fail($sformatf("%s: restart toggle moved", label));
    read(8'h04, status);
    if (!status[9]) fail($sformatf("%s: error flag not set", label));
    write(8'h00, 32'h8000_0001 | {30'd0, preset_en, 1'b0}, refused);
    read(8'h04, status);
    if (status[9]) fail($sformatf("%s: error flag not cleared", label));
  endtask

  initial begin
    logic [31:0] data;
    logic        refused;
    logic        toggle;

    #1 rst_n = 1'b0;
    repeat (2) @(posedge pclk);
    rst_n = 1'b1;

    // RESET VALUES
    expect_read(8'h00, 32'h3, "CONTROL at reset");
    expect_read(8'h08, 32'd14, "DIVIDE at reset");
    expect_read(8'h0c, 32'd99, "PRESET_BAND at reset");
    expect_read(8'h10, 32'h7777, "PRESET_FINE at reset");
    expect_read(8'h14, 32'd40000, "ALPHA at reset");
    expect_read(8'h18, 32'd500, "RHO at reset");
    expect_read(8'h1c, 32'd3000, "GAIN_NOMINAL at reset");
    expect_read(8'h20, 32'h0903, "LOCK_LIMITS at reset");
    if (!run || !preset_en || divide !== 5'd14 || preset_band !== 8'd99 || preset_fine !== 16'h7777 ||
        alpha !== 20'd40000 || rho !== 20'd500 || gain_nominal !== 16'd3000 || lock_limits !== 16'h0903)
      fail("settings outputs differ from the reset values");

    // WRITES IN RESET
    accepted(8'h00, 32'h0, "CONTROL run low");
    if (run || preset_en) fail("run or preset_en not cleared");
    accepted(8'h00, 32'h1, "CONTROL run");
    accepted(8'h0c, 32'd255, "PRESET_BAND");
    accepted(8'h10, 32'hffff, "PRESET_FINE");
    accepted(8'h14, 32'hfffff, "ALPHA");
    accepted(8'h18, 32'h12345, "RHO");
    accepted(8'h1c, 32'd1, "GAIN_NOMINAL");
    accepted(8'h20, 32'h1004, "LOCK_LIMITS");
    if (preset_band !== 8'd255 || preset_fine !== 16'hffff || alpha !== 20'hfffff ||
        rho !== 20'h12345 || gain_nominal !== 16'd1 || lock_limits !== 16'h1004)
      fail("settings outputs do not follow the writes");
    for (int n = 12; n <= 16; n++) begin
      toggle = divide_toggle;
      accepted(8'h08, 32'(n), $sformatf("N = %0d", n));
      if (divide !== 5'(n) || divide_toggle === toggle) fail($sformatf("N = %0d not passed with its toggle", n));
    end

    // REFUSED WRITES
    refused_write(8'h08, 32'd11, "N = 11");
    refused_write(8'h08, 32'd17, "N = 17");
    refused_write(8'h08, 32'd44, "N = 12 with bit 5 set");
    refused_write(8'h0c, 32'd256, "PRESET_BAND 256");
    refused_write(8'h10, 32'h10000, "PRESET_FINE over 16 bits");
    refused_write(8'h14, 32'h100000, "ALPHA over 20 bits");
    refused_write(8'h18, 32'h100000, "RHO over 20 bits");
    refused_write(8'h1c, 32'h10000, "GAIN_NOMINAL over 16 bits");
    refused_write(8'h1c, 32'h0, "GAIN_NOMINAL of zero");
    refused_write(8'h20, 32'h10000, "LOCK_LIMITS over 16 bits");
    refused_write(8'h00, 32'h4, "CONTROL bit 2");
    refused_write(8'h04, 32'h0, "STATUS, read-only");
    refused_write(8'h24, 32'h0, "CODE, read-only");
    refused_write(8'h28, 32'h0, "GAIN, read-only");
    refused_write(8'h2c, 32'h0, "BAND_RATIO, read-only");
    refused_write(8'h30, 32'h0, "unknown address");
    refused_write(8'h09, 32'd12, "unaligned address");

    // WRITES WHILE THE LOOP RUNS
    state   = 4'd5;
    running = 1'b1;
    repeat (3) @(posedge pclk);
    refused_write(8'h0c, 32'd10, "PRESET_BAND while LOCKED");
    refused_write(8'h10, 32'h1000, "PRESET_FINE while LOCKED");
    refused_write(8'h14, 32'd10, "ALPHA while LOCKED");
    refused_write(8'h18, 32'd10, "RHO while LOCKED");
    refused_write(8'h1c, 32'd10, "GAIN_NOMINAL while LOCKED");
    refused_write(8'h20, 32'h0802, "LOCK_LIMITS while LOCKED");
    toggle = divide_toggle;
    accepted(8'h08, 32'd13, "N while LOCKED");
    if (divide_toggle === toggle) fail("N written while LOCKED gives no restart toggle");
    accepted(8'h00, 32'h1, "CONTROL while LOCKED");
    state   = 4'd8;
    running = 1'b0;
    repeat (3) @(posedge pclk);
    accepted(8'h0c, 32'd10, "PRESET_BAND in CAL_FAIL");
    state   = 4'd2;
    running = 1'b1;
    repeat (3) @(posedge pclk);
    refused_write(8'h0c, 32'd11, "PRESET_BAND in BAND_SEARCH");

    // RUNNING BIT
    // The write checks follow the synchronised running bit alone, never the state bits.
    state   = 4'd0;
    running = 1'b1;
    repeat (3) @(posedge pclk);
    refused_write(8'h14, 32'd11, "ALPHA with running set and the state reading RESET");
    state   = 4'd5;
    running = 1'b0;
    repeat (3) @(posedge pclk);
    accepted(8'h14, 32'd12, "ALPHA with running low and the state reading LOCKED");

    // The access phase of a write comes one pclk edge after its setup.
    @(posedge pclk) #1 running = 1'b1;
    write(8'h18, 32'd13, refused);
    if (refused) fail("RHO refused one pclk edge after running rose");
    expect_read(8'h18, 32'd13, "RHO one pclk edge after running rose");
    refused_write(8'h18, 32'd14, "RHO with running synchronised");
    @(posedge pclk) #1 running = 1'b0;
    write(8'h18, 32'd15, refused);
    if (!refused) fail("RHO accepted one pclk edge after running fell");
    write(8'h00, 32'h8000_0001 | {30'd0, preset_en, 1'b0}, refused);
    repeat (2) @(posedge pclk);
    accepted(8'h18, 32'd16, "RHO with running low synchronised");
    state = 4'd2;

    // STATUS
    state = 4'd6;
    lock  = 1'b0;
    lor   = 1'b1;
    hold  = 1'b1;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h066, "STATUS in HOLD");
    state = 4'd5;
    lock  = 1'b1;
    lor   = 1'b0;
    hold  = 1'b0;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h015, "STATUS in LOCKED");
    state = 4'd8;
    lock  = 1'b0;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h088, "STATUS in CAL_FAIL");
    state    = 4'd2;
    watchdog = 1'b1;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h182, "STATUS with the watchdog");
    watchdog = 1'b0;
    relock_fail = 1'b1;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h402, "STATUS with relock_fail");
    relock_fail = 1'b0;
    repeat (3) @(posedge pclk);
    expect_read(8'h04, 32'h002, "STATUS with relock_fail cleared");
    write(8'h30, 32'h0, refused);
    expect_read(8'h04, 32'h202, "STATUS after a refused write");
    write(8'h00, 32'h8000_0001, refused);
    expect_read(8'h00, 32'h1, "CONTROL bit 31 reads 0");
    expect_read(8'h04, 32'h002, "STATUS after the clear");

    // READ-BACK
    expect_read(8'h24, 32'hc3e1_005a, "CODE");
    expect_read(8'h28, 32'h1234_0d91, "GAIN");
    expect_read(8'h2c, 32'h0000_6200, "BAND_RATIO");
    expect_read(8'h34, 32'h0, "unknown address");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
