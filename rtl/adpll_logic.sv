// Loop logic of the sampling-clock ADPLL on clk_dig, with its register bus on pclk.
`timescale 1ps/1ps

module adpll_logic #(
  parameter logic [7:0]  RESET_BAND         = 8'd128,
  parameter logic [15:0] RESET_FINE         = 16'h8000,   // fine 32.0
  parameter logic        RESET_PRESET_EN    = 1'b0,
  parameter logic [7:0]  RESET_PRESET_BAND  = 8'd128,
  parameter logic [15:0] RESET_PRESET_FINE  = 16'h8000,
  parameter logic [19:0] RESET_ALPHA        = 20'd72898,  // 1.1123
  parameter logic [19:0] RESET_RHO          = 20'd829,    // 0.01265
  parameter logic [4:0]  RESET_N            = 5'd16,
  parameter logic [15:0] RESET_GAIN_NOMINAL = 16'd3474,   // 0.0530
  parameter logic [15:0] RESET_LOCK_LIMITS  = 16'h0802
) (
  input  logic               clk_dig,
  input  logic               rst_n,
  input  logic               por,                 // power-on, active high

  // TDC
  input  logic        [4:0]  count,               // stage 7 counter
  input  logic        [4:0]  stage3_count,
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

  localparam logic [3:0] RESET       = 4'd0;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] GAIN_CAL    = 4'd3;
  localparam logic [3:0] ACQUIRE     = 4'd4;
  localparam logic [3:0] LOCKED      = 4'd5;
  localparam logic [3:0] HOLD        = 4'd6;
  localparam logic [3:0] NO_REF      = 4'd7;
  localparam logic [3:0] CAL_FAIL    = 4'd8;

  logic [1:0]  reset_sync;
  logic [1:0]  code_sync;
  logic [1:0]  bus_sync;
  logic        reset_n;                           // released two clk_dig edges after rst_n
  logic        code_reset;                        // asserted two clk_dig edges after rst_n falls
  logic        bus_reset_n;                       // released two pclk edges after rst_n

  // RESET SYNCHRONISERS
  always_ff @(posedge clk_dig or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) bus_sync <= 2'b00;
    else        bus_sync <= {bus_sync[0], 1'b1};
  end

  assign bus_reset_n = bus_sync[1];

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

  // REGISTERS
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
  logic        watchdog;
  logic [15:0] product;
  logic [15:0] factor;
  logic [15:0] ratio;
  logic [15:0] applied_word;
  logic        running;
  logic        relock_fail;

  regs #(
    .RESET_PRESET_EN    (RESET_PRESET_EN),
    .RESET_PRESET_BAND  (RESET_PRESET_BAND),
    .RESET_PRESET_FINE  (RESET_PRESET_FINE),
    .RESET_ALPHA        (RESET_ALPHA),
    .RESET_RHO          (RESET_RHO),
    .RESET_N            (RESET_N),
    .RESET_GAIN_NOMINAL (RESET_GAIN_NOMINAL),
    .RESET_LOCK_LIMITS  (RESET_LOCK_LIMITS)
  ) registers (
    .pclk          (pclk),
    .rst_n         (bus_reset_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .run           (run),
    .preset_en     (preset_en),
    .divide        (divide),
    .divide_toggle (divide_toggle),
    .preset_band   (preset_band),
    .preset_fine   (preset_fine),
    .alpha         (alpha),
    .rho           (rho),
    .gain_nominal  (gain_nominal),
    .lock_limits   (lock_limits),
    .state         (state),
    .running       (running),
    .relock_fail   (relock_fail),
    .lock          (lock),
    .lor           (lor),
    .hold          (hold),
    .watchdog      (watchdog),
    .code_band     (band),
    .code_word     (applied_word),
    .product       (product),
    .factor        (factor),
    .ratio         (ratio)
  );

  // TDC DECODE
  logic error_valid;
  logic word_skipped;
  logic word_invalid;

  tdc_decode decode (
    .clk          (clk_dig),
    .rst_n        (reset_n),
    .count        (count),
    .stage3_count (stage3_count),
    .phase        (phase),
    .early        (early),
    .valid        (valid),
    .ready        (ready),
    .error        (phase_error),
    .error_valid  (error_valid),
    .word_skipped (word_skipped),
    .word_invalid (word_invalid)
  );

  // SEQUENCER
  logic        start_preset;
  logic        acquiring;
  logic        recovering;
  logic        timeout_hold;
  logic        add_cycle;
  logic        added;
  logic        crossing;
  logic        cross_quiet;
  logic        failed;
  logic        zone;
  logic        search_cross;
  logic        filter_running;
  logic        retune;
  logic [7:0]  retune_band;
  logic [15:0] retune_word;
  logic        search_done;
  logic        search_fail;
  logic        gain_done;
  logic        gain_fail;
  logic        lock_gained;
  logic        lock_lost;
  logic        returned;
  logic        no_ref;
  logic        ref_back;
  logic        ref_stopped;
  logic [7:0]  band_live;
  logic [15:0] filter_word;

  sequencer #(
    .RESET_PRESET_EN (RESET_PRESET_EN),
    .RESET_N         (RESET_N)
  ) control (
    .clk           (clk_dig),
    .rst_n         (reset_n),
    .rst_async_n   (rst_n),
    .por           (por),
    .code_reset    (code_reset),
    .pclk          (pclk),
    .bus_rst_n     (bus_reset_n),
    .run           (run),
    .preset_en     (preset_en),
    .divide        (divide),
    .divide_toggle (divide_toggle),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .gain_done     (gain_done),
    .gain_fail     (gain_fail),
    .lock_gained   (lock_gained),
    .lock_lost     (lock_lost),
    .lor           (lor),
    .returned      (returned),
    .no_ref        (no_ref),
    .ref_back      (ref_back),
    .zone          (zone),
    .ref_stopped   (ref_stopped),
    .search_cross  (search_cross),
    .error         (phase_error),
    .error_valid   (error_valid),
    .valid         (valid),
    .ready         (ready),
    .filter_running (filter_running),
    .band          (band_live),
    .word          (filter_word),
    .ratio         (ratio),
    .state         (state),
    .lock          (lock),
    .failed        (failed),
    .relock_fail   (relock_fail),
    .start_preset  (start_preset),
    .acquiring     (acquiring),
    .recovering    (recovering),
    .timeout_hold  (timeout_hold),
    .add_cycle     (add_cycle),
    .added         (added),
    .crossing      (crossing),
    .cross_quiet   (cross_quiet),
    .retune        (retune),
    .retune_band   (retune_band),
    .retune_word   (retune_word),
    .p_sel         (p_sel),
    .s             (s),
    .gate_en       (gate_en),
    .watchdog      (watchdog)
  );

  assign cal_fail = failed || watchdog;

  // A flop, so the bus sees one clean bit for the write checks.
  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n) running <= 1'b0;
    else          running <= state != RESET && state != CAL_FAIL;
  end

  // CALIBRATION
  logic [7:0]  ref_count;
  logic        search_window;
  logic [7:0]  search_band;
  logic [7:0]  cal_band;
  logic [15:0] cal_word;

  // A search after two time-outs waits for the gate to close before it moves the code.
  logic searching;

  assign searching = state == BAND_SEARCH && !gate_en;

  band_search search (
    .clk           (clk_dig),
    .rst_n         (reset_n),
    .enable        (searching),
    .ref_count     (ref_count),
    .error         (phase_error),
    .error_valid   (error_valid),
    .word_skipped  (word_skipped),
    .crossing      (crossing),
    .band          (search_band),
    .window        (search_window),
    .cross_request (search_cross),
    .done          (search_done),
    .fail          (search_fail)
  );

  gain_cal normalise (
    .clk         (clk_dig),
    .rst_n       (reset_n),
    .enable      (state == GAIN_CAL),
    .found_band  (band_live),
    .error       (phase_error),
    .error_valid (error_valid),
    .word_skipped (word_skipped),
    .slip        (add_cycle),
    .nominal     (gain_nominal),
    .band        (cal_band),
    .word        (cal_word),
    .done        (gain_done),
    .fail        (gain_fail),
    .product     (product),
    .factor      (factor),
    .ratio       (ratio)
  );

  // LOCK AND REFERENCE MONITORS
  lock_monitor lock_check (
    .clk         (clk_dig),
    .rst_n       (reset_n),
    .acquiring   (acquiring),
    .locked      (state == LOCKED),
    .error       (phase_error),
    .error_valid (error_valid),
    .limits      (lock_limits),
    .saturated   (filter_word == 16'd0 || filter_word == 16'hffff),
    .gained      (lock_gained),
    .lost        (lock_lost)
  );

  ref_monitor monitor (
    .clk         (clk_dig),
    .rst_n       (reset_n),
    .ref_clk     (ref_clk),
    .ref_rst_n   (rst_n),
    .open        (state == LOCKED || state == HOLD || (state == ACQUIRE && recovering)),
    .holding     (state == HOLD),
    .calibrating (state == BAND_SEARCH || state == GAIN_CAL || (state == ACQUIRE && !recovering)),
    .waiting     (state == NO_REF),
    .zone_enable ((searching && !search_window) || state == GAIN_CAL ||
                  state == ACQUIRE || state == LOCKED || state == HOLD),
    .added       (added),
    .add_cycle   (add_cycle),
    .valid       (valid),
    .ready       (ready),
    .error       (phase_error),
    .error_valid (error_valid),
    .lor         (lor),
    .returned    (returned),
    .no_ref      (no_ref),
    .ref_back    (ref_back),
    .zone        (zone),
    .ref_count   (ref_count),
    .stopped     (ref_stopped)
  );

  // CODE LOADS
  // Reset, preset, calibration and the return from HOLD load band and word together.
  logic        code_load;
  logic [7:0]  band_load;
  logic [15:0] word_load;
  logic [23:0] applied_code;

  assign code_load = code_reset || start_preset || returned ||
                     searching || state == GAIN_CAL;

  always_comb
    if (code_reset) begin
      band_load = RESET_BAND;
      word_load = RESET_FINE;
    end else if (start_preset) begin
      band_load = preset_band;
      word_load = preset_fine;
    end else if (searching) begin
      band_load = search_band;
      word_load = 16'h8000;
    end else if (state == GAIN_CAL) begin
      band_load = cal_band;
      word_load = cal_word;
    end else begin
      band_load = applied_code[23:16];
      word_load = applied_code[15:0];
    end

  always_ff @(posedge clk_dig or posedge por) begin
    if (por)            band_live <= RESET_BAND;
    else if (code_load) band_live <= band_load;
    else if (retune)    band_live <= retune_band;
  end

  // LOOP GAINS
  // Normalisation scales both gains by the factor, 1.0 until a calibration sets it, so
  // the preset start runs on the written gains exactly.
  logic [23:0] alpha_scaled;
  logic [23:0] rho_scaled;
  logic [19:0] alpha_loop;
  logic [19:0] rho_loop;

  assign alpha_scaled = 24'((36'(alpha) * 36'(factor)) >> 12);
  assign rho_scaled   = 24'((36'(rho) * 36'(factor)) >> 12);
  assign alpha_loop   = |alpha_scaled[23:20] ? 20'hfffff : alpha_scaled[19:0];
  assign rho_loop     = |rho_scaled[23:20]   ? 20'hfffff : rho_scaled[19:0];

  // FILTER START
  // The phase left after the alignment in ACQUIRE can be a DCO period, which the
  // proportional gain would turn into a step of about 30 fine units. The first error of
  // each acquisition therefore only primes the filter's error history, and the integral
  // path pulls the phase in. The preset start goes straight to LOCKED and is not primed.
  logic prime;
  logic crossed;                                  // the filter was held for a crossing
  logic preset_run;                               // started from the preset, no search since

  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n)                              filter_running <= 1'b0;
    else if (!(state == LOCKED || acquiring))  filter_running <= 1'b0;
    else if (error_valid && !cross_quiet)      filter_running <= 1'b1;
  end

  // The cycles of a crossing really shift the phase, by about 16 LSB each, so the first
  // error after one only primes the history as well.
  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n)                                          crossed <= 1'b0;
    else if (!(state == LOCKED || acquiring))              crossed <= 1'b0;
    else if (cross_quiet)                                  crossed <= 1'b1;
    else if (error_valid)                                  crossed <= 1'b0;
  end

  assign prime = (acquiring && !filter_running) || crossed;

  // The preset start keeps the plain filter, without the outlier screen, because the
  // transistor loop run compares its words with the model's plain PI loop.
  always_ff @(posedge clk_dig or negedge reset_n) begin
    if (!reset_n)          preset_run <= 1'b0;
    else if (start_preset) preset_run <= 1'b1;
    else if (searching)    preset_run <= 1'b0;
  end

  // LOOP FILTER
  loop_filter #(.POWER_ON_WORD(RESET_FINE)) filter (
    .clk         (clk_dig),
    .rst_n       (reset_n),
    .por         (por),
    .error       (phase_error),
    .error_valid (error_valid),
    .alpha       (alpha_loop),
    .rho         (rho_loop),
    .hold        (!(state == LOCKED || acquiring) || cross_quiet),
    .prime       (prime),
    .screen      (state == LOCKED && !preset_run),
    .limit       (lock_limits[15:8]),
    .preset      (code_load),
    .preset_word (word_load),
    .retune      (retune),
    .retune_word (retune_word),
    .word        (filter_word)
  );

  assign fine_code = filter_word[15:10];

  // CODE HOLD
  code_hold keeper (
    .clk          (clk_dig),
    .por          (por),
    .load         (code_load),
    .load_code    ({band_load, word_load}),
    .code_in      ({band_live, filter_word}),
    .word_invalid (word_invalid),
    .lost         (lor),
    .lock_lost    (lock_lost),
    .timeout_hold (timeout_hold),
    .release_hold (returned),
    .settled      (lock_gained),
    .code_out     (applied_code),
    .holding      (hold)
  );

  assign band         = applied_code[23:16];
  assign applied_word = applied_code[15:0];

  // BIAS AND GATE CLEAR
  // A latch keeps the bias independent of clk_dig, which needs a running DCO.
  always_latch
    if (por || !rst_n) bias_en = !por;

  // The clear is held until the DCO has run for two clk_dig periods with the bias on, so the
  // gate's flops and latch power up cleared and are clocked before the enable can reach them.
  logic [1:0] clear_count;

  always_ff @(posedge clk_dig or posedge por) begin
    if (por)          clear_count <= 2'b00;
    else if (bias_en) clear_count <= {clear_count[0], 1'b1};
  end

  assign gate_clr = ~clear_count[1];

  // FINE THERMOMETER
  logic [5:0] applied_fine;

  assign applied_fine = applied_word[15:10];

  always_comb
    for (int i = 0; i < 64; i++) fine[i] = applied_fine > 6'(i);

endmodule
