// Start-up and operating states, divider setting, gate enable and clock watchdog.
`timescale 1ps/1ps

module sequencer #(
  parameter logic        RESET_PRESET_EN = 1'b0,
  parameter logic [4:0]  RESET_N         = 5'd16
) (
  input  logic               clk,
  input  logic               rst_n,          // synchronised reset
  input  logic               rst_async_n,    // reset pin, for the watchdog echo only
  input  logic               por,
  input  logic               code_reset,
  input  logic               pclk,
  input  logic               bus_rst_n,

  // SETTINGS FROM THE REGISTERS
  input  logic               run,
  input  logic               preset_en,
  input  logic        [4:0]  divide,
  input  logic               divide_toggle,  // flips on every accepted write of N

  // EVENTS
  input  logic               search_done,
  input  logic               search_fail,
  input  logic               gain_done,
  input  logic               gain_fail,
  input  logic               lock_gained,
  input  logic               lock_lost,
  input  logic               lor,
  input  logic               returned,
  input  logic               no_ref,
  input  logic               ref_back,
  input  logic               slip,

  // LOOP
  input  logic signed [10:0] error,          // TDC LSB
  input  logic               error_valid,
  input  logic        [7:0]  band,           // band register
  input  logic        [15:0] word,           // filter word
  input  logic        [15:0] ratio,          // fine LSB per band step, 0 before a calibration

  output logic        [3:0]  state,
  output logic               start_preset,
  output logic               acquiring,      // ACQUIRE with the filter running
  output logic               reacquiring,    // ACQUIRE entered from HOLD
  output logic               retune,         // band step in LOCKED
  output logic        [7:0]  retune_band,
  output logic        [15:0] retune_word,
  output logic        [1:0]  p_sel,
  output logic               s,
  output logic               gate_en,
  output logic               watchdog
);

  localparam logic [3:0] RESET       = 4'd0;
  localparam logic [3:0] BIAS_WAIT   = 4'd1;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] GAIN_CAL    = 4'd3;
  localparam logic [3:0] ACQUIRE     = 4'd4;
  localparam logic [3:0] LOCKED      = 4'd5;
  localparam logic [3:0] HOLD        = 4'd6;
  localparam logic [3:0] NO_REF      = 4'd7;
  localparam logic [3:0] CAL_FAIL    = 4'd8;

  localparam logic [11:0] BIAS_CYCLES    = 12'd512;
  localparam logic [11:0] ACQUIRE_CYCLES = 12'd4095;
  localparam logic [1:0]  ALIGN_WAIT     = 2'd3;   // a cycle added shows in the word two edges later
  localparam logic [5:0]  STEP_QUIET     = 6'd63;
  localparam logic [15:0] WORD_FLOOR     = 16'h4000;  // fine 16.0
  localparam logic [15:0] WORD_CEILING   = 16'hbfff;  // fine 47.999

  logic [3:0]  next;
  logic [11:0] timer;                        // cycles in the present state
  logic [1:0]  run_sync;
  logic [1:0]  preset_sync;
  logic [2:0]  toggle_sync;
  logic        restart;
  logic        restarting;
  logic        from_hold;
  logic        aligning;
  logic [1:0]  align_wait;
  logic [4:0]  adds;
  logic        add_cycle;
  logic        gate_enable;
  logic [2:0]  base;                         // {p_sel, s} of the programmed N

  function automatic logic [2:0] divider_setting(input logic [4:0] n);
    return {2'(n / 5'd2 - 5'd6), n[0]};
  endfunction

  // SETTING SYNCHRONISERS
  // The settings themselves are quasi-static. Run and preset enable are levels, and a write
  // of N is an event carried by its toggle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_sync    <= 2'b11;
      preset_sync <= {2{RESET_PRESET_EN}};
      toggle_sync <= 3'b000;
    end else begin
      run_sync    <= {run_sync[0], run};
      preset_sync <= {preset_sync[0], preset_en};
      toggle_sync <= {toggle_sync[1:0], divide_toggle};
    end
  end

  assign restart = (toggle_sync[2] ^ toggle_sync[1]) && state != RESET;

  // NEXT STATE
  assign start_preset = state == RESET && timer != 12'd0 && !code_reset && run_sync[1] &&
                        preset_sync[1] && !restarting;

  always_comb begin
    next = state;
    case (state)
      RESET:
        if (timer != 12'd0 && !code_reset && run_sync[1])
          next = restarting     ? BAND_SEARCH :
                 preset_sync[1] ? LOCKED      : BIAS_WAIT;
      BIAS_WAIT:
        if (timer == BIAS_CYCLES - 12'd1) next = BAND_SEARCH;
      BAND_SEARCH:
        if (no_ref)           next = NO_REF;
        else if (search_fail) next = CAL_FAIL;
        else if (search_done) next = GAIN_CAL;
      GAIN_CAL:
        if (no_ref)         next = NO_REF;
        else if (gain_fail) next = CAL_FAIL;
        else if (gain_done) next = ACQUIRE;
      ACQUIRE:
        if (lock_gained)                  next = LOCKED;
        else if (from_hold && lor)        next = HOLD;
        else if (!from_hold && no_ref)    next = NO_REF;
        else if (timer == ACQUIRE_CYCLES) next = CAL_FAIL;
      LOCKED:
        if (lor)           next = HOLD;
        else if (lock_lost) next = ACQUIRE;
      HOLD:
        if (returned) next = ACQUIRE;
      NO_REF:
        if (ref_back) next = BAND_SEARCH;
      CAL_FAIL: ;
      default:
        next = RESET;
    endcase
    if (!run_sync[1] || restart) next = RESET;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= RESET;
      timer      <= 12'd0;
      restarting <= 1'b0;
      from_hold  <= 1'b0;
    end else begin
      state <= next;
      if (next != state)       timer <= 12'd0;
      else if (timer != 12'hfff) timer <= timer + 12'd1;

      if (restart)             restarting <= 1'b1;
      else if (state != RESET) restarting <= 1'b0;

      if (next == ACQUIRE && state != ACQUIRE) from_hold <= state == HOLD;
    end
  end

  assign reacquiring = state == ACQUIRE && from_hold;
  assign acquiring   = state == ACQUIRE && !aligning;

  // ALIGNMENT IN ACQUIRE
  // Adding one DCO cycle to single feedback periods walks the phase toward the set point
  // before the filter runs. The window of -16 to 32 LSB is wider than a DCO period at
  // every corner, so the walk never steps over it, and at most N - 1 cycles are added.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      aligning   <= 1'b1;
      align_wait <= 2'd0;
      adds       <= 5'd0;
      add_cycle  <= 1'b0;
    end else begin
      add_cycle <= 1'b0;
      if (state != ACQUIRE) begin
        aligning   <= 1'b1;
        align_wait <= 2'd0;
        adds       <= 5'd0;
      end else if (aligning) begin
        if (align_wait != 2'd0)
          align_wait <= align_wait - 2'd1;
        else if (error_valid) begin
          if ((error < -11'sd16 || error > 11'sd32) && adds < divide - 5'd1) begin
            add_cycle  <= 1'b1;
            adds       <= adds + 5'd1;
            align_wait <= ALIGN_WAIT;
          end else
            aligning <= 1'b0;
        end
      end
    end
  end

  // DIVIDER SETTING
  // The programmed N is taken only in RESET. Elsewhere a cycle is added to one feedback
  // period by the increment of {p_sel, s} for one clk_dig period.
  always_ff @(posedge clk or posedge por) begin
    if (por) begin
      base       <= divider_setting(RESET_N);
      {p_sel, s} <= divider_setting(RESET_N);
    end else if (state == RESET) begin
      base       <= divider_setting(divide);
      {p_sel, s} <= divider_setting(divide);
    end else
      {p_sel, s} <= (add_cycle || slip) ? base + 3'd1 : base;
  end

  // BAND STEP IN LOCKED
  // A fine code within 8 units of an end steps the band toward it and moves the word back
  // by the measured ratio, clamped to 16 to 47. A step back the other way waits 64 cycles,
  // so an inaccurate ratio cannot toggle the band.
  logic [5:0]         code;
  logic [5:0]         quiet;
  logic               last_up;
  logic               step_up;
  logic               step_down;
  logic signed [17:0] raised;
  logic signed [17:0] lowered;

  assign code      = word[15:10];
  assign step_down = state == LOCKED && !lor && ratio != 16'd0 && code < 6'd8 &&
                     band != 8'd0 && !(quiet != 6'd0 && last_up);
  assign step_up   = state == LOCKED && !lor && ratio != 16'd0 && code > 6'd55 &&
                     band != 8'd255 && !(quiet != 6'd0 && !last_up);
  assign retune    = step_up || step_down;
  assign raised    = $signed({2'b00, word}) + $signed({2'b00, ratio});
  assign lowered   = $signed({2'b00, word}) - $signed({2'b00, ratio});

  assign retune_band = step_up ? band + 8'd1 : band - 8'd1;
  assign retune_word = step_up ? (lowered < $signed({2'b00, WORD_FLOOR})  ? WORD_FLOOR   : 16'(lowered))
                               : (raised  > $signed({2'b00, WORD_CEILING}) ? WORD_CEILING : 16'(raised));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet   <= 6'd0;
      last_up <= 1'b0;
    end else if (retune) begin
      quiet   <= STEP_QUIET;
      last_up <= step_up;
    end else if (quiet != 6'd0)
      quiet <= quiet - 6'd1;
  end

  // GATE ENABLE
  // The gate opens on the lock flag and stays open through HOLD and a re-acquisition.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) gate_enable <= 1'b0;
    else        gate_enable <= state == LOCKED || (gate_enable && (state == HOLD || state == ACQUIRE));
  end

  // The gate takes its enable asynchronously, so the watchdog may drop it from pclk.
  assign gate_en = gate_enable & ~watchdog;

  // CLOCK WATCHDOG
  // A request toggle on pclk is echoed back through clk_dig. A round trip cannot alias
  // with the clock ratio, which a sampled clk_dig toggle could.
  logic       request;
  logic [1:0] echo;
  logic [1:0] answer;
  logic [5:0] idle;

  always_ff @(posedge clk or negedge rst_async_n) begin
    if (!rst_async_n) echo <= 2'b00;
    else              echo <= {echo[0], request};
  end

  always_ff @(posedge pclk or negedge bus_rst_n) begin
    if (!bus_rst_n) begin
      request  <= 1'b0;
      answer   <= 2'b00;
      idle     <= 6'd0;
      watchdog <= 1'b0;
    end else begin
      answer <= {answer[0], echo[1]};
      if (answer[1] == request) begin
        request  <= ~request;
        idle     <= 6'd0;
        watchdog <= 1'b0;
      end else if (idle != 6'd63)
        idle <= idle + 6'd1;
      else
        watchdog <= 1'b1;
    end
  end

endmodule
