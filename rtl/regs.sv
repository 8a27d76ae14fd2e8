// Register bus on pclk: settings, status and read-back of the calibration.
`timescale 1ps/1ps

module regs #(
  parameter logic        RESET_PRESET_EN    = 1'b0,
  parameter logic [7:0]  RESET_PRESET_BAND  = 8'd128,
  parameter logic [15:0] RESET_PRESET_FINE  = 16'h8000,
  parameter logic [19:0] RESET_ALPHA        = 20'd72898,
  parameter logic [19:0] RESET_RHO          = 20'd829,
  parameter logic [4:0]  RESET_N            = 5'd16,
  parameter logic [15:0] RESET_GAIN_NOMINAL = 16'd3474,
  parameter logic [15:0] RESET_LOCK_LIMITS  = 16'h0802
) (
  input  logic        pclk,
  input  logic        rst_n,                 // synchronised to pclk
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // SETTINGS
  output logic        run,
  output logic        preset_en,
  output logic [4:0]  divide,
  output logic        divide_toggle,
  output logic [7:0]  preset_band,
  output logic [15:0] preset_fine,
  output logic [19:0] alpha,
  output logic [19:0] rho,
  output logic [15:0] gain_nominal,
  output logic [15:0] lock_limits,

  // STATUS, clk_dig unless noted
  input  logic [3:0]  state,
  input  logic        running,               // a flop: neither RESET nor CAL_FAIL
  input  logic        relock_fail,
  input  logic        lock,
  input  logic        lor,
  input  logic        hold,
  input  logic        watchdog,              // pclk
  input  logic [7:0]  code_band,
  input  logic [15:0] code_word,
  input  logic [15:0] product,
  input  logic [15:0] factor,
  input  logic [15:0] ratio
);

  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] STATUS       = 8'h04;
  localparam logic [7:0] DIVIDE       = 8'h08;
  localparam logic [7:0] PRESET_BAND  = 8'h0c;
  localparam logic [7:0] PRESET_FINE  = 8'h10;
  localparam logic [7:0] ALPHA        = 8'h14;
  localparam logic [7:0] RHO          = 8'h18;
  localparam logic [7:0] GAIN_NOMINAL = 8'h1c;
  localparam logic [7:0] LOCK_LIMITS  = 8'h20;
  localparam logic [7:0] CODE         = 8'h24;
  localparam logic [7:0] GAIN         = 8'h28;
  localparam logic [7:0] BAND_RATIO   = 8'h2c;

  localparam logic [3:0] STATE_CAL_FAIL = 4'd8;

  localparam int STATUS_BITS = 4 + 4 + 8 + 16 + 16 + 16 + 16;

  logic [STATUS_BITS-1:0] status_meta;
  logic [STATUS_BITS-1:0] status_sync;
  logic [3:0]             state_sync;
  logic                   lock_sync;
  logic                   lor_sync;
  logic                   hold_sync;
  logic                   relock_sync;
  logic [1:0]             running_sync;
  logic [7:0]             band_sync;
  logic [15:0]            word_sync;
  logic [15:0]            product_sync;
  logic [15:0]            factor_sync;
  logic [15:0]            ratio_sync;
  logic                   error;
  logic                   write;
  logic                   refused;

  // STATUS SYNCHRONISERS
  // Each bit is synchronised on its own. The code moves every cycle in the loop, so a read
  // of CODE while it moves can mix two cycles' values.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      status_meta <= '0;
      status_sync <= '0;
    end else begin
      status_meta <= {state, relock_fail, lock, lor, hold, code_band, code_word, product, factor, ratio};
      status_sync <= status_meta;
    end
  end

  assign {state_sync, relock_sync, lock_sync, lor_sync, hold_sync, band_sync, word_sync,
          product_sync, factor_sync, ratio_sync} = status_sync;

  // The write checks take the loop's state from this one bit, so a state change cannot
  // be read half-way.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) running_sync <= 2'b00;
    else        running_sync <= {running_sync[0], running};
  end

  // WRITE CHECKS
  assign write = psel && penable && pwrite;

  always_comb
    case (paddr)
      CONTROL:      refused = |pwdata[30:2];
      DIVIDE:       refused = |pwdata[31:5] || pwdata[4:0] < 5'd12 || pwdata[4:0] > 5'd16;
      PRESET_BAND:  refused = |pwdata[31:8] || running_sync[1];
      PRESET_FINE:  refused = |pwdata[31:16] || running_sync[1];
      ALPHA, RHO:   refused = |pwdata[31:20] || running_sync[1];
      GAIN_NOMINAL: refused = |pwdata[31:16] || pwdata[15:0] == 16'd0 || running_sync[1];
      LOCK_LIMITS:  refused = |pwdata[31:16] || running_sync[1];
      default:      refused = 1'b1;
    endcase

  assign pready  = 1'b1;
  assign pslverr = write && refused;

  // SETTINGS
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      run           <= 1'b1;
      preset_en     <= RESET_PRESET_EN;
      divide        <= RESET_N;
      divide_toggle <= 1'b0;
      preset_band   <= RESET_PRESET_BAND;
      preset_fine   <= RESET_PRESET_FINE;
      alpha         <= RESET_ALPHA;
      rho           <= RESET_RHO;
      gain_nominal  <= RESET_GAIN_NOMINAL;
      lock_limits   <= RESET_LOCK_LIMITS;
      error         <= 1'b0;
    end else if (write) begin
      if (refused)
        error <= 1'b1;
      else
        case (paddr)
          CONTROL: begin
            run       <= pwdata[0];
            preset_en <= pwdata[1];
            if (pwdata[31]) error <= 1'b0;
          end
          DIVIDE: begin
            divide        <= pwdata[4:0];
            divide_toggle <= ~divide_toggle;
          end
          PRESET_BAND:  preset_band  <= pwdata[7:0];
          PRESET_FINE:  preset_fine  <= pwdata[15:0];
          ALPHA:        alpha        <= pwdata[19:0];
          RHO:          rho          <= pwdata[19:0];
          GAIN_NOMINAL: gain_nominal <= pwdata[15:0];
          LOCK_LIMITS:  lock_limits  <= pwdata[15:0];
          default: ;
        endcase
    end
  end

  // READ
  always_comb
    case (paddr)
      CONTROL:      prdata = {30'd0, preset_en, run};
      STATUS:       prdata = {21'd0, relock_sync, error, watchdog, state_sync == STATE_CAL_FAIL || watchdog,
                              hold_sync, lor_sync, lock_sync, state_sync};
      DIVIDE:       prdata = {27'd0, divide};
      PRESET_BAND:  prdata = {24'd0, preset_band};
      PRESET_FINE:  prdata = {16'd0, preset_fine};
      ALPHA:        prdata = {12'd0, alpha};
      RHO:          prdata = {12'd0, rho};
      GAIN_NOMINAL: prdata = {16'd0, gain_nominal};
      LOCK_LIMITS:  prdata = {16'd0, lock_limits};
      CODE:         prdata = {word_sync, 8'd0, band_sync};
      GAIN:         prdata = {factor_sync, product_sync};
      BAND_RATIO:   prdata = {16'd0, ratio_sync};
      default:      prdata = 32'd0;
    endcase

endmodule
