// Signals and tasks shared by the benches of adpll_logic.

  // PORTS
  // The bench declares rst_n, valid and ready itself, because their start values differ.
  logic               clk_dig = 1'b0;
  logic               por = 1'b0;
  logic        [4:0]  count = '0;
  logic        [4:0]  stage3_count = 5'd21;   // stage 3 counter, powered up turns away
  logic        [15:0] phase = 16'hff00;
  logic               early = 1'b1;
  logic               ref_clk = 1'b0;
  `include "apb_signals.svh"
  logic        [7:0]  band;
  logic        [63:0] fine;
  logic        [1:0]  p_sel;
  logic               s;
  logic               bias_en;
  logic               gate_en;
  logic               gate_clr;
  logic               lock;
  logic               lor;
  logic               hold;
  logic signed [10:0] phase_error;
  logic        [5:0]  fine_code;
  logic               cal_fail;
  logic        [3:0]  state;
  int                 failures = 0;
  int                 total = 0;                // TDC word, count and position
  localparam int      SETPOINT = 15;            // word at lock, as tdc_decode's set point

  task automatic fail(input string text);
    $display("error %s", text);
    failures++;
  endtask

  // TDC WORD
  function automatic logic [15:0] johnson(input int position);
    logic [7:0] low;
    if (position <= 8) low = 8'((16'd1 << position) - 16'd1);
    else               low = 8'(8'hff << (position - 8));
    return {~low, low};
  endfunction

  // One conversion per clk_dig period, held across the rising edge. A valid word that is not
  // ready is one whose reference edge came too near clk_dig.
  task automatic conversion(input int difference, input logic is_valid, input logic is_ready = 1'b1);
    @(negedge clk_dig);
    total = (total + difference) % 512;
    count = 5'(total / 16);
    stage3_count = 5'((total + 4) / 16 + 21);
    phase = johnson(total % 16);
    valid = is_valid;
    ready = is_valid && is_ready;
    @(posedge clk_dig);
    #1;
  endtask

  // REGISTER BUS
  task automatic bus_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge pclk);
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(negedge pclk) penable = 1'b1;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic bus_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge pclk);
    psel   = 1'b1;
    paddr  = address;
    @(negedge pclk) penable = 1'b1;
    #1 data = prdata;
    @(negedge pclk);
    psel    = 1'b0;
    penable = 1'b0;
  endtask
