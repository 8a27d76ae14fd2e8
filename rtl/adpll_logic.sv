// Loop logic of the sampling-clock ADPLL on clk_dig.
`timescale 1ps/1ps

module adpll_logic #(
  parameter logic [7:0]  RESET_BAND         = 8'd128,
  parameter logic [15:0] RESET_FINE         = 16'h8000,   // fine 32.0
  parameter logic        RESET_PRESET_EN    = 1'b0,
  parameter logic [7:0]  RESET_PRESET_BAND  = 8'd128,
  parameter logic [15:0] RESET_PRESET_FINE  = 16'h8000,
  parameter logic [19:0] RESET_ALPHA        = 20'd39322,  // 0.6
  parameter logic [19:0] RESET_RHO          = 20'd446,    // 0.0068
  parameter logic [4:0]  RESET_N            = 5'd16,
  parameter logic [15:0] RESET_GAIN_NOMINAL = 16'd3473,   // 0.053
  parameter logic [15:0] RESET_LOCK_LIMITS  = 16'h0802
) (
  input  logic               clk_dig,
  input  logic               rst_n,
  input  logic               por,                 // power-on, active high

  // TDC
  input  logic        [4:0]  count,
  input  logic        [15:0] phase,
  input  logic               early,
  input  logic               valid,
  input  logic               ready,

  // REFERENCE
  input  logic               ref_clk,             // reference clock; ref is a keyword

  // REGISTER BUS
  input  logic               pclk,
  input  logic               psel,
  input  logic               penable,
  input  logic               pwrite,
  input  logic        [7:0]  paddr,
  input  logic        [31:0] pwdata,
  output logic        [31:0] prdata,
  output logic               pready,
  output logic               pslverr,

  // DCO, DIVIDER, BIAS AND GATE
  output logic        [7:0]  band,
  output logic        [63:0] fine,                // thermometer
  output logic        [1:0]  p_sel,
  output logic               s,
  output logic               bias_en,
  output logic               gate_en,
  output logic               gate_clr,

  // STATUS
  output logic               lock,
  output logic               lor,
  output logic               hold,
  output logic signed [10:0] phase_error,         // TDC LSB
  output logic        [5:0]  fine_code,           // filter integer code
  output logic               cal_fail,
  output logic        [3:0]  state
);

  typedef enum logic [3:0] {
    RESET       = 4'd0,
    BIAS_WAIT   = 4'd1,
    BAND_SEARCH = 4'd2,
    GAIN_CAL    = 4'd3,
    ACQUIRE     = 4'd4,
    LOCKED      = 4'd5,
    HOLD        = 4'd6,
    NO_REF      = 4'd7,
    CAL_FAIL    = 4'd8
  } state_t;

  state_t      current;
  logic        preset_en;
  logic [7:0]  preset_band;
  logic [15:0] preset_fine;
  logic [19:0] alpha;
  logic [19:0] rho;
  logic [1:0]  n_p_sel;
  logic        n_s;
  logic [1:0]  reset_sync;
  logic [1:0]  code_sync;
  logic        reset_n;                           // released two clk_dig edges after rst_n
  logic        code_reset;                        // asserted two clk_dig edges after rst_n falls
  logic        start_preset;
  logic        returned;
  logic        filter_load;
  logic [15:0] filter_load_word;
  logic [15:0] filter_word;
  logic [15:0] applied_word;
  logic        error_valid;
  logic        word_invalid;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // CODE RESET SYNCHRONISER
  // Reset reaches the code registers only through these two flops, so the code moves at
  // the third edge after rst_n falls, when gate_en has been low for two periods and the
  // gate has closed. They take reset_sync[0] rather than rst_n to keep the asynchronous
  // reset net off flop inputs.
  always_ff @(posedge clk_dig or posedge por) begin
    if (por) code_sync <= 2'b11;
    else     code_sync <= {code_sync[0], ~reset_sync[0]};
  end

  assign code_reset = code_sync[1];

  // STATE
  assign start_preset = current == RESET && preset_en && !code_reset;

  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n)
      current <= RESET;
    else
      case (current)
        RESET:   if (start_preset) current <= LOCKED;
        LOCKED:  if (lor) current <= HOLD;
        HOLD:    if (returned) current <= LOCKED;
        default: current <= RESET;
      endcase
  end

  assign lock     = current == LOCKED;
  assign state    = current;
  assign cal_fail = current == CAL_FAIL;

  // REGISTERS
  // Placeholder until the register block is in: settings at their reset values.
  assign preset_en   = RESET_PRESET_EN;
  assign preset_band = RESET_PRESET_BAND;
  assign preset_fine = RESET_PRESET_FINE;
  assign alpha       = RESET_ALPHA;
  assign rho         = RESET_RHO;
  assign n_p_sel     = 2'(RESET_N / 5'd2 - 5'd6);
  assign n_s         = RESET_N[0];
  assign prdata      = '0;
  assign pready      = 1'b1;
  assign pslverr     = 1'b0;

  logic unused_bus;
  assign unused_bus = ^{ref_clk, pclk, psel, penable, pwrite, paddr, pwdata, RESET_GAIN_NOMINAL,
                        RESET_LOCK_LIMITS};

  // GATE AND BIAS
  // The gate opens one edge after the preset code is loaded.
  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n) gate_en <= 1'b0;
    else          gate_en <= current == LOCKED || current == HOLD;
  end

  // A latch keeps the bias independent of clk_dig, which needs a running DCO.
  always_latch
    if (por || !rst_n) bias_en = !por;

  // The gate's flops and latch are dynamic, so the clear is held until the DCO has run for
  // two clk_dig periods with the bias on and has written every storage node of the gate.
  logic [1:0] clear_count;

  always_ff @(posedge clk_dig or posedge por) begin
    if (por)          clear_count <= 2'b00;
    else if (bias_en) clear_count <= {clear_count[0], 1'b1};
  end

  assign gate_clr = ~clear_count[1];

  // DIVIDER SETTING
  always_ff @(posedge clk_dig or posedge por) begin
    if (por) begin
      p_sel <= 2'(RESET_N / 5'd2 - 5'd6);
      s     <= RESET_N[0];
    end else begin
      p_sel <= n_p_sel;
      s     <= n_s;
    end
  end

  // TDC DECODE
  tdc_decode decode (
    .clk          (clk_dig),
    .rst_n        (reset_n),
    .count        (count),
    .phase        (phase),
    .early        (early),
    .valid        (valid),
    .ready        (ready),
    .error        (phase_error),
    .error_valid  (error_valid),
    .word_invalid (word_invalid)
  );

  // LOOP FILTER
  assign filter_load      = code_reset || start_preset || returned;
  assign filter_load_word = code_reset   ? RESET_FINE  :
                            start_preset ? preset_fine : applied_word;

  loop_filter #(.POWER_ON_WORD(RESET_FINE)) filter (
    .clk         (clk_dig),
    .rst_n       (reset_n),
    .por         (por),
    .error       (phase_error),
    .error_valid (error_valid),
    .alpha       (alpha),
    .rho         (rho),
    .hold        (current != LOCKED),
    .preset      (filter_load),
    .preset_word (filter_load_word),
    .word        (filter_word)
  );

  assign fine_code = filter_word[15:10];

  // REFERENCE MONITOR AND HOLD
  ref_monitor #(.LOCKED(LOCKED)) monitor (
    .clk      (clk_dig),
    .rst_n    (reset_n),
    .state    (current),
    .valid    (valid),
    .ready    (ready),
    .lor      (lor),
    .returned (returned)
  );

  code_hold keeper (
    .clk          (clk_dig),
    .rst_n        (reset_n),
    .load         (filter_load),
    .load_word    (filter_load_word),
    .word_in      (filter_word),
    .word_invalid (word_invalid),
    .lost         (lor),
    .release_hold (returned),
    .word_out     (applied_word),
    .holding      (hold)
  );

  // BAND
  always_ff @(posedge clk_dig or posedge por) begin
    if (por)               band <= RESET_BAND;
    else if (code_reset)   band <= RESET_BAND;
    else if (start_preset) band <= preset_band;
  end

  // FINE THERMOMETER
  logic [5:0] applied_code;

  assign applied_code = applied_word[15:10];

  always_comb
    for (int i = 0; i < 64; i++) fine[i] = applied_code > 6'(i);

endmodule
