// Wrapper of adpll_logic with one input and one output vector for ngspice d_cosim.
`timescale 1ps/1ps

`ifndef PRESET_EN
`define PRESET_EN 1'b1
`endif
`ifndef PRESET_BAND
`define PRESET_BAND 8'd128
`endif
`ifndef PRESET_FINE
`define PRESET_FINE 16'h8000
`endif
`ifndef ALPHA
`define ALPHA 20'd39322
`endif
`ifndef RHO
`define RHO 20'd446
`endif
`ifndef P_SEL
`define P_SEL 2'd1
`endif
`ifndef S
`define S 1'b0
`endif
// The transistor run starts up to 12 LSB off lock at ff, where the unlock limit of 8 LSB would
// send it to ACQUIRE. It measures the loop's response from that start, so the unlock limit is
// set to its top and loss of lock is left to the logic bench.
`ifndef LOCK_LIMITS
`define LOCK_LIMITS 16'hff02
`endif

// The Icarus bridge of d_cosim keeps one 32-bit word for each port, so the output
// vector is split into words of at most 32 bits. They are declared from the top bit
// down, and the bridge lists ports in order and each port from its top bit, so the
// d_cosim output nodes run from dout[97] to dout[0] as for a single vector.
module adpll_cosim (
  input  logic [31:0] din,    // 31:27 stage3_count, 26 ready, 25 valid, 24 early, 23:8 phase, 7:3 count,
                              // 2 por, 1 rst_n, 0 clk_dig
  output logic [1:0]  dout3,  // dout[97:96]
  output logic [31:0] dout2,  // dout[95:64]
  output logic [31:0] dout1,  // dout[63:32]
  output logic [31:0] dout0   // dout[31:0]
);

  // OUTPUT MAP
  // 97:92 fine_code, 91:81 phase_error, 80 hold, 79 lor, 78 lock, 77 gate_clr, 76 gate_en,
  // 75 bias_en, 74 s, 73:72 p_sel, 71:8 fine, 7:0 band
  logic [97:0] dout;

  assign {dout3, dout2, dout1, dout0} = dout;

  // In preset mode the reset code is the preset, so the DCO sees the preset from power-on.
  localparam logic [7:0]  START_BAND = `PRESET_EN ? `PRESET_BAND : 8'd128;
  localparam logic [15:0] START_FINE = `PRESET_EN ? `PRESET_FINE : 16'h8000;

  logic [7:0]  band;
  logic [63:0] fine;
  logic [1:0]  p_sel;
  logic        s;
  logic        bias_en;
  logic        gate_en;
  logic        gate_clr;
  logic        lock;
  logic        lor;
  logic        hold;
  logic [10:0] phase_error;
  logic [5:0]  fine_code;

  localparam logic [4:0] START_N = 5'd12 + 5'(`P_SEL) * 5'd2 + 5'(`S);

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        cal_fail;
  logic [3:0]  state;

  // The reference, the bus clock and the bus inputs are tied low. d_cosim advances the
  // logic only on input events, so no clock can run inside the wrapper, and the settings
  // come from the macros as reset values.
  adpll_logic #(
    .RESET_BAND        (START_BAND),
    .RESET_FINE        (START_FINE),
    .RESET_PRESET_EN   (`PRESET_EN),
    .RESET_PRESET_BAND (`PRESET_BAND),
    .RESET_PRESET_FINE (`PRESET_FINE),
    .RESET_ALPHA       (`ALPHA),
    .RESET_RHO         (`RHO),
    .RESET_N           (START_N),
    .RESET_LOCK_LIMITS (`LOCK_LIMITS)
  ) logic_core (
    .clk_dig     (din[0]),
    .rst_n       (din[1]),
    .por         (din[2]),
    .count       (din[7:3]),
    .stage3_count (din[31:27]),
    .phase       (din[23:8]),
    .early       (din[24]),
    .valid       (din[25]),
    .ready       (din[26]),
    .ref_clk     (1'b0),
    .pclk        (1'b0),
    .psel        (1'b0),
    .penable     (1'b0),
    .pwrite      (1'b0),
    .paddr       (8'd0),
    .pwdata      (32'd0),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .band        (band),
    .fine        (fine),
    .p_sel       (p_sel),
    .s           (s),
    .bias_en     (bias_en),
    .gate_en     (gate_en),
    .gate_clr    (gate_clr),
    .lock        (lock),
    .lor         (lor),
    .hold        (hold),
    .phase_error (phase_error),
    .fine_code   (fine_code),
    .cal_fail    (cal_fail),
    .state       (state)
  );

  logic unused;
  assign unused = ^{prdata, pready, pslverr, cal_fail, state};

  // Whole signals first keep Verilator's latch check working on the bias latch.
  assign dout = {fine_code, phase_error, hold, lor, lock, gate_clr, gate_en, bias_en, s, p_sel,
                 fine, band};

endmodule
