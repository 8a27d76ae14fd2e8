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
  input  logic               zone,           // pulse, the sample point has entered the dead zone
  input  logic               ref_stopped,    // the Gray reference count has stopped
  input  logic               search_cross,   // pulse, a band-search window formed no pair

  // LOOP
  input  logic signed [10:0] error,          // TDC LSB
  input  logic               error_valid,
  input  logic               valid,
  input  logic               ready,
  input  logic               filter_running,
  input  logic        [7:0]  band,           // band register
  input  logic        [15:0] word,           // filter word
  input  logic        [15:0] ratio,          // fine LSB per band step, 0 before a calibration

  output logic        [3:0]  state,
  output logic               lock,
  output logic               failed,         // CAL_FAIL
  output logic               relock_fail,    // two time-outs in a row sent the IP back to the search
  output logic               start_preset,
  output logic               acquiring,      // ACQUIRE with the filter running
  output logic               recovering,     // ACQUIRE entered from HOLD or LOCKED
  output logic               timeout_hold,   // a recovering ACQUIRE times out into HOLD
  output logic               add_cycle,      // one DCO cycle added to the next feedback period
  output logic               added,          // a cycle added in the last three edges
  output logic               crossing,
  output logic               cross_quiet,    // filter held: a crossing and three edges after it
  output logic               retune,         // band step in LOCKED or ACQUIRE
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
  localparam logic [4:0]  WALK_TARGET    = 5'd8;   // middle of the walk's window, TDC LSB
  localparam logic [4:0]  ZONE_CYCLES    = 5'd4;   // DCO cycles that cover the dead zone, with margin
  localparam logic [5:0]  STEP_QUIET     = 6'd63;
  localparam logic [7:0]  BAND_REACH     = 8'd2;   // band steps either way of the held band
  localparam logic [15:0] WORD_FLOOR     = 16'h4000;  // fine 16.0
  localparam logic [15:0] WORD_CEILING   = 16'hbfff;  // fine 47.999

  logic [3:0]  next;
  logic [11:0] timer;                        // cycles in the present state
  logic [1:0]  run_sync;
  logic [1:0]  preset_sync;
  logic [2:0]  toggle_sync;
  logic        restart;
  logic        restarting;
  logic        timed_out;                    // the last recovering ACQUIRE timed out
  logic        timeout;
  logic        aligning;
  logic [1:0]  align_wait;
  logic [4:0]  adds;
  logic        walk_add;
  logic        cross_add;
  logic [2:0]  add_history;
  logic        gate_enable;
  logic [2:0]  base;                         // {p_sel, s} of the programmed N
  logic [2:0]  setting;
  logic [7:0]  held_band;

  // N = 2 (6 + p_sel) + s
  assign setting = {2'(divide / 5'd2 - 5'd6), divide[0]};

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
  // A recovering ACQUIRE that times out holds its code again with the gate open, since a
  // held clock is better than none. A second time-out in a row searches the band anew.
  assign start_preset = state == RESET && timer != 12'd0 && !code_reset && run_sync[1] &&
                        preset_sync[1] && !restarting;
  assign timeout      = state == ACQUIRE && timer == ACQUIRE_CYCLES && !lock_gained;
  assign timeout_hold = timeout && recovering && !lor && !timed_out;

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
        if (lock_gained)              next = LOCKED;
        else if (recovering && lor)   next = HOLD;
        else if (!recovering && no_ref) next = NO_REF;
        else if (timeout)             next = !recovering ? CAL_FAIL :
                                             timed_out   ? BAND_SEARCH : HOLD;
      LOCKED:
        if (lor)            next = HOLD;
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
  // lock and failed are decoded from the next state into flops, so no state change can
  // glitch them.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      lock        <= 1'b0;
      failed      <= 1'b0;
      timer       <= 12'd0;
      restarting  <= 1'b0;
      recovering  <= 1'b0;
      timed_out   <= 1'b0;
      relock_fail <= 1'b0;
    end else begin
      state  <= next;
      lock   <= next == LOCKED;
      failed <= next == CAL_FAIL;
      if (next != state)         timer <= 12'd0;
      else if (timer != 12'hfff) timer <= timer + 12'd1;

      if (restart)             restarting <= 1'b1;
      else if (state != RESET) restarting <= 1'b0;

      if (next == ACQUIRE && state != ACQUIRE) recovering <= state == HOLD || state == LOCKED;

      if (lock_gained || lor || next == BAND_SEARCH || state == RESET) timed_out <= 1'b0;
      else if (timeout_hold)                                             timed_out <= 1'b1;

      if (!run_sync[1])                               relock_fail <= 1'b0;
      else if (timeout && recovering && timed_out && !lor) relock_fail <= 1'b1;
    end
  end

  assign acquiring = state == ACQUIRE && !aligning;

  // DEAD-ZONE CROSSING
  // Added cycles only ever delay the feedback. A phase that drifted into the zone from the
  // feedback-first side (last usable error negative) with the loop open is carried round the
  // period to the far side of the zone, so that the drift takes it away. Every other
  // crossing adds cycles until a usable word comes, which takes a closing loop toward the
  // set point. A crossing ends once the Gray count has stopped, since with no reference
  // there is no zone to cross and each added cycle would only shift the held phase.
  logic       open_loop;
  logic       error_low;                     // last usable error below zero
  logic       cross_long;
  logic [4:0] cross_left;
  logic [1:0] quiet_edges;

  assign open_loop = state == HOLD || state == GAIN_CAL || state == BAND_SEARCH;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_low   <= 1'b0;
      crossing    <= 1'b0;
      cross_long  <= 1'b0;
      cross_left  <= 5'd0;
      cross_add   <= 1'b0;
      quiet_edges <= 2'd0;
    end else begin
      cross_add <= 1'b0;
      if (error_valid) error_low <= error < 11'sd0;

      if (state == RESET || state == BIAS_WAIT || state == NO_REF || state == CAL_FAIL) begin
        crossing <= 1'b0;
      end else if (!crossing) begin
        if ((zone || search_cross) && !ref_stopped) begin
          crossing   <= 1'b1;
          cross_long <= zone && open_loop && error_low;
          cross_left <= zone && open_loop && error_low ? divide - 5'd1 - ZONE_CYCLES : divide - 5'd1;
        end
      end else if (cross_left == 5'd0 || (!cross_long && valid && ready) || ref_stopped) begin
        crossing <= 1'b0;
      end else begin
        cross_add  <= 1'b1;
        cross_left <= cross_left - 5'd1;
      end

      if (crossing || cross_add) quiet_edges <= ALIGN_WAIT;
      else if (quiet_edges != 2'd0) quiet_edges <= quiet_edges - 2'd1;
    end
  end

  assign cross_quiet = crossing || cross_add || quiet_edges != 2'd0;

  // ALIGNMENT IN ACQUIRE
  // Adding one DCO cycle to single feedback periods walks the phase toward the set point
  // before the filter runs. The window of -16 to 32 LSB is wider than a DCO period at
  // every corner, so the walk never steps over it. A first add is made alone, and the
  // words around it measure the step of one add and the drift. From the word that shows
  // the add the walk works out how many adds bring the phase to the middle of the window
  // and makes them on consecutive feedback periods before it reads the error again,
  // because a DCO that drifted in HOLD takes back one period of drift for every period the
  // walk waits. At most 2N - 1 cycles are added. A crossing under way finishes first, and
  // its cycles count as the walk's.
  logic signed [10:0] error_last [3];        // errors of the three edges before
  logic        [2:0]  error_last_valid;
  logic               stepped;               // this read is the first to show a lone add
  logic               running_walk;          // adds on consecutive periods
  logic signed [12:0] distance;              // TDC LSB still to walk
  logic        [5:0]  step;
  logic signed [11:0] measured;              // TDC LSB of one add, net of one period of drift
  logic signed [11:0] drift;                 // TDC LSB the phase fell over two periods
  logic signed [12:0] turn;                  // one reference period in TDC LSB
  logic signed [12:0] span;
  logic               measurable;
  logic               walk_room;

  // Neither the TDC LSB nor the DCO period is known to the logic, so both come from the
  // words: the word that first shows the lone add less the word before is one DCO period
  // less one period of drift, which is what each consecutive add nets, and the two words
  // before the add give the drift. A reference period is N DCO periods and one of drift.
  assign measured   = 12'(error) - 12'(error_last[0]);
  assign drift      = 12'(error_last[2]) - 12'(error_last[0]);
  assign measurable = stepped && &error_last_valid && measured >= 12'sd4 && measured <= 12'sd63 &&
                      drift >= -12'sd31 && drift <= 12'sd31;
  assign turn       = $signed(13'(divide) * 13'(measured)) +
                      ($signed(13'({1'b0, divide} + 6'd1) * 13'(drift)) >>> 1);
  assign span       = (error > 11'sd32 ? turn : 13'sd0) + $signed(13'(WALK_TARGET)) - 13'(error);
  assign walk_room  = {1'b0, adds} < {divide, 1'b0} - 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_last[0]    <= 11'sd0;
      error_last[1]    <= 11'sd0;
      error_last[2]    <= 11'sd0;
      error_last_valid <= 3'b000;
    end else begin
      error_last[0]    <= error;
      error_last[1]    <= error_last[0];
      error_last[2]    <= error_last[1];
      error_last_valid <= {error_last_valid[1:0], error_valid};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      aligning     <= 1'b1;
      align_wait   <= 2'd0;
      adds         <= 5'd0;
      walk_add     <= 1'b0;
      stepped      <= 1'b0;
      running_walk <= 1'b0;
      distance     <= 13'sd0;
      step         <= 6'd0;
    end else begin
      walk_add <= 1'b0;
      if (state != ACQUIRE) begin
        aligning     <= 1'b1;
        align_wait   <= 2'd0;
        adds         <= 5'd0;
        stepped      <= 1'b0;
        running_walk <= 1'b0;
      end else if (aligning) begin
        if (crossing || cross_add) begin
          align_wait   <= ALIGN_WAIT;
          stepped      <= 1'b0;
          running_walk <= 1'b0;
          if (cross_add && adds != 5'd31) adds <= adds + 5'd1;
        end else if (running_walk) begin
          // the read after a run comes as late after its last add as after a lone one
          if (distance > $signed({8'd0, step[5:1]}) && walk_room) begin
            walk_add <= 1'b1;
            adds     <= adds + 5'd1;
            distance <= distance - $signed({7'd0, step});
          end else begin
            running_walk <= 1'b0;
            align_wait   <= ALIGN_WAIT - 2'd1;
          end
        end else if (align_wait != 2'd0)
          align_wait <= align_wait - 2'd1;
        else if (error_valid) begin
          if ((error < -11'sd16 || error > 11'sd32) && walk_room) begin
            walk_add <= 1'b1;
            adds     <= adds + 5'd1;
            stepped  <= !measurable;
            if (measurable) begin
              running_walk <= 1'b1;
              step         <= measured[5:0];
              distance     <= span - $signed({7'd0, measured[5:0]});
            end else
              align_wait <= ALIGN_WAIT;
          end else
            aligning <= 1'b0;
        end
      end
    end
  end

  assign add_cycle = walk_add || cross_add;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) add_history <= 3'd0;
    else        add_history <= {add_history[1:0], add_cycle};
  end

  assign added = add_cycle || |add_history;

  // DIVIDER SETTING
  // The programmed N is taken only in RESET. Elsewhere a cycle is added to one feedback
  // period by the increment of {p_sel, s} for one clk_dig period. A walk add is dropped on
  // a conversion with valid low, since the reference may have gone and each added cycle
  // would delay the loss flag by 1/N of a period. A crossing's adds are all made on such
  // conversions.
  always_ff @(posedge clk or posedge por) begin
    if (por) begin
      base       <= {2'(RESET_N / 5'd2 - 5'd6), RESET_N[0]};
      {p_sel, s} <= {2'(RESET_N / 5'd2 - 5'd6), RESET_N[0]};
    end else if (state == RESET) begin
      base       <= setting;
      {p_sel, s} <= setting;
    end else
      {p_sel, s} <= add_cycle && (cross_add || valid) ? base + 3'd1 : base;
  end

  // BAND STEP
  // A fine code within 8 units of an end steps the band toward it and moves the word back
  // by the measured ratio, clamped to 16 to 47. A step back the other way waits 64 cycles,
  // so an inaccurate ratio cannot toggle the band. A recovering ACQUIRE stays within two
  // bands of the band it started from.
  logic [5:0]         code;
  logic [5:0]         quiet;
  logic               last_up;
  logic               stepping;
  logic               step_up;
  logic               step_down;
  logic               reach_up;
  logic               reach_down;
  logic signed [17:0] raised;
  logic signed [17:0] lowered;

  // The band register has taken the held code on the first cycle of ACQUIRE.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                             held_band <= 8'd0;
    else if (state == ACQUIRE && timer == 12'd0) held_band <= band;
  end

  assign code       = word[15:10];
  assign stepping   = (state == LOCKED || (state == ACQUIRE && filter_running && !aligning)) &&
                      !lor && !cross_quiet && ratio != 16'd0;
  assign reach_up   = !(state == ACQUIRE && recovering) || {1'b0, band} < {1'b0, held_band} + {1'b0, BAND_REACH};
  assign reach_down = !(state == ACQUIRE && recovering) || {1'b0, band} + {1'b0, BAND_REACH} > {1'b0, held_band};
  assign step_down  = stepping && code < 6'd8 && band != 8'd0 && reach_down && !(quiet != 6'd0 && last_up);
  assign step_up    = stepping && code > 6'd55 && band != 8'd255 && reach_up && !(quiet != 6'd0 && !last_up);
  assign retune     = step_up || step_down;
  assign raised     = $signed({2'b00, word}) + $signed({2'b00, ratio});
  assign lowered    = $signed({2'b00, word}) - $signed({2'b00, ratio});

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
