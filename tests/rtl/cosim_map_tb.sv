`timescale 1ps/1ps

// Compiled with PRESET_BAND=8'd77, PRESET_FINE=16'h5a3c, P_SEL=2'd2 and S=1'b1.
module cosim_map_tb;

  logic [31:0] din;
  logic [1:0]  dout3;
  logic [31:0] dout2;
  logic [31:0] dout1;
  logic [31:0] dout0;
  logic [97:0] dout;
  int          failures = 0;
  localparam int SETPOINT = 15;   // tdc_decode's set point

  adpll_cosim dut (.*);

  assign dout = {dout3, dout2, dout1, dout0};

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  task automatic expect_error(input int value);
    if ($signed(dout[91:81]) !== 11'(value))
      fail($sformatf("phase error %0d, expected %0d", $signed(dout[91:81]), value));
  endtask

  // Drive one clk_dig period with the given TDC word.
  task automatic cycle(input int total, input logic fb_first);
    logic [7:0] low;
    int         position;
    position = total % 16;
    if (position <= 8) low = 8'((16'd1 << position) - 16'd1);
    else               low = 8'(8'hff << (position - 8));
    din[7:3]   = 5'(total / 16);
    din[31:27] = 5'((total + 4) / 16 + 9);  // stage 3 counter, nine turns apart
    din[23:8]  = {~low, low};
    din[24]    = fb_first;
    din[25]    = 1'b1;
    din[26]    = 1'b1;
    #2000 din[0] = 1'b1;
    #2000 din[0] = 1'b0;
  endtask

  // The d_cosim bridge starts every input at 0 and then applies the deck's values.
  initial begin
    #1 din = '0;
    #1 din[2] = 1'b1;
    #1;
    if (dout[7:0] !== 8'd77) fail($sformatf("band %0d at power-on", dout[7:0]));
    if (dout[71:8] !== {42'd0, {22{1'b1}}}) fail($sformatf("fine %h at power-on", dout[71:8]));
    if (dout[73:72] !== 2'd2 || dout[74] !== 1'b1) fail("divider setting at power-on");
    if (dout[75] !== 1'b0 || dout[77] !== 1'b1) fail("bias_en or gate_clr during por");
    if (dout[97:92] !== 6'd22) fail($sformatf("fine code %0d at power-on", dout[97:92]));
    #10 din[2] = 1'b0;
    #1;
    if (dout[75] !== 1'b1 || dout[77] !== 1'b1) fail("bias_en not set by reset, or gate_clr released early");
    #1000 din[1] = 1'b1;

    cycle(0, 1'b1);
    cycle(0, 1'b1);
    if (dout[77] !== 1'b0) fail("gate_clr not released after two clk_dig edges");
    cycle(0, 1'b1);
    if (dout[78] !== 1'b0) fail("lock before the preset load");
    cycle(0, 1'b1);
    if (dout[78] !== 1'b1) fail("lock bit not set");
    cycle(0, 1'b1);
    if (dout[76] !== 1'b1) fail("gate_en bit not set");
    expect_error(SETPOINT);
    cycle(25, 1'b0);
    expect_error(SETPOINT + 25);
    cycle(25 + 200, 1'b1);
    expect_error(SETPOINT - 200);
    if (dout[97:92] <= 6'd22) fail("fine code did not rise with positive errors");
    if (dout[71:8] !== (64'hffff_ffff_ffff_ffff >> (64 - dout[97:92]))) fail("fine and fine code disagree");
    if (dout[80:79] !== 2'b00) fail("hold or lor set");
    if (dout[7:0] !== 8'd77) fail("band moved");

    // errors of +12 and -12 LSB in turn, beyond the product's unlock limit of 8
    for (int k = 0; k < 3; k++) begin
      cycle(225 + 2 * SETPOINT * k + SETPOINT - 12, 1'b1);
      cycle(225 + 2 * SETPOINT * (k + 1), 1'b1);
    end
    // the last stop moved from 0 to 11, across both counters' edges, so it was skipped
    expect_error(0);
    cycle(225 + 6 * SETPOINT + SETPOINT - 12, 1'b1);
    expect_error(12);
    if (dout[78] !== 1'b1) fail("lock lost in the wrapper, whose unlock limit is at its top");

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d", failures);
    $finish;
  end

endmodule
