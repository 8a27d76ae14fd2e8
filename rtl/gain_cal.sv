// Open-loop measurement of the loop-gain product, the gain factor and the band-to-fine ratio.
`timescale 1ps/1ps

module gain_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,         // GAIN_CAL; low clears the measurement
  input  logic        [7:0]  found_band,     // band from the search, read on the first cycle
  input  logic signed [10:0] error,          // TDC LSB, lag = error - 16
  input  logic               error_valid,
  input  logic               word_skipped,   // live word that gave no error
  input  logic               slip,           // a DCO cycle is added to one feedback period
  input  logic        [15:0] nominal,        // TDC LSB per cycle per fine LSB, 16 fractional bits
  output logic        [7:0]  band,
  output logic        [15:0] word,           // 6 integer and 10 fractional bits
  output logic               done,
  output logic               fail,
  output logic        [15:0] product,        // measured, 16 fractional bits
  output logic        [15:0] factor,         // nominal / product, 4 integer and 12 fractional bits
  output logic        [15:0] ratio           // fine LSB per band step, 6 integer and 10 fractional bits
);

  localparam logic [2:0]  SETTLE_CYCLES = 3'd4;
  localparam logic [5:0]  WINDOW_LAST   = 6'd63;
  localparam logic [10:0] WRAP_LIMIT    = 11'd64;   // larger steps are a change of pairing
  localparam logic [5:0]  MIN_PAIRS     = 6'd16;
  localparam logic [1:0]  SLIP_QUIET    = 2'd3;     // edges without a pair after a slip
  localparam logic [1:0]  REPEATS       = 2'd3;     // windows short of pairs before CAL_FAIL
  localparam logic [15:0] UNITY         = 16'd4096;
  localparam logic [15:0] WORD_HIGH     = 16'hc000;  // fine 48
  localparam logic [15:0] WORD_LOW      = 16'h4000;  // fine 16
  localparam logic [15:0] WORD_MIDDLE   = 16'h8000;  // fine 32
  localparam logic [15:0] START_FLOOR   = 16'h0400;  // fine 1
  localparam logic [15:0] START_CEILING = 16'hfc00;  // fine 63

  typedef enum logic [3:0] {
    IDLE, SETTLE, COUNT, DRIFT, PRODUCT, FACTOR, RATIO, OFFSET, FINISHED, FAILED
  } step_t;

  step_t              step;
  logic [1:0]         point;                 // 0 fine 48, 1 fine 16, 2 band above, 3 band below
  logic [7:0]         base_band;
  logic               has_above;             // base band below 255
  logic               has_below;             // base band above 0
  logic [1:0]         repeats;
  logic [2:0]         settle_count;
  logic [5:0]         window_count;
  logic signed [10:0] error_previous;
  logic               paired;
  logic               bridged;               // the pair spans a skipped word, two cycles
  logic signed [10:0] difference;
  logic signed [15:0] drift_sum;             // TDC LSB over the window
  logic [5:0]         pairs;
  logic [1:0]         quiet;                 // edges left without a pair after a slip
  logic signed [31:0] drift [4];             // TDC LSB per cycle, 16 fractional bits
  logic signed [31:0] middle;                // drift at fine 32
  logic signed [31:0] product_full;
  logic signed [31:0] band_step;             // drift change of one band, toward faster
  logic        [15:0] sum_magnitude;
  logic        [31:0] middle_magnitude;
  logic        [31:0] above_magnitude;
  logic        [31:0] below_magnitude;
  logic               above_nearest;
  logic               below_nearest;
  logic signed [31:0] kept;                  // drift at fine 32 in the kept band
  logic        [31:0] kept_magnitude;
  logic        [15:0] offset;                // kept drift over the product, word units
  logic        [16:0] start_raw;
  logic        [7:0]  start_band;
  logic        [15:0] start_word;

  // DIVIDER
  // Restoring division, one quotient bit a cycle, on magnitudes.
  logic        divide_start;
  logic [39:0] dividend;
  logic [23:0] divisor;
  logic [23:0] divisor_held;
  logic [39:0] quotient;
  logic [23:0] remainder;
  logic [5:0]  divide_count;
  logic        dividing;
  logic [24:0] trial;

  assign trial = {remainder, quotient[39]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quotient     <= 40'd0;
      remainder    <= 24'd0;
      divisor_held <= 24'd1;
      divide_count <= 6'd0;
      dividing     <= 1'b0;
    end else if (divide_start) begin
      quotient     <= dividend;
      divisor_held <= divisor;
      remainder    <= 24'd0;
      divide_count <= 6'd40;
      dividing     <= 1'b1;
    end else if (dividing) begin
      if (trial >= {1'b0, divisor_held}) begin
        remainder <= 24'(trial - {1'b0, divisor_held});
        quotient  <= {quotient[38:0], 1'b1};
      end else begin
        remainder <= trial[23:0];
        quotient  <= {quotient[38:0], 1'b0};
      end
      divide_count <= divide_count - 6'd1;
      dividing     <= divide_count != 6'd1;
    end
  end

  // OUTPUT CODE
  always_comb begin
    band = step == IDLE ? found_band : base_band;
    word = WORD_MIDDLE;
    if (step == FINISHED) begin
      band = start_band;
      word = start_word;
    end
    if (step == SETTLE || step == COUNT)
      case (point)
        2'd0:    word = WORD_HIGH;
        2'd1:    word = WORD_LOW;
        2'd2:    band = base_band + 8'd1;
        default: band = base_band - 8'd1;
      endcase
    if (step == IDLE) word = WORD_HIGH;
  end

  // ARITHMETIC
  assign difference    = error - error_previous;
  assign sum_magnitude = drift_sum < 0 ? 16'(-drift_sum) : 16'(drift_sum);
  assign middle       = (drift[1] + drift[0]) >>> 1;
  assign product_full = (drift[1] - drift[0]) >>> 5;
  assign band_step    = !has_above ? drift[3] - middle :
                        !has_below ? middle - drift[2] : (drift[3] - drift[2]) >>> 1;

  // BAND AND START WORD
  // Of the found band and the bands on either side of it, the one with the smallest drift
  // at fine 32 is kept, so a search that ended one band off is put right and the target
  // lies within half a band step of fine 32. The word starts where the drift falls to zero
  // on the measured product.
  assign middle_magnitude = middle < 0 ? 32'(-middle) : 32'(middle);
  assign above_magnitude  = drift[2] < 0 ? 32'(-drift[2]) : 32'(drift[2]);
  assign below_magnitude  = drift[3] < 0 ? 32'(-drift[3]) : 32'(drift[3]);
  assign above_nearest    = has_above && above_magnitude < middle_magnitude &&
                            !(has_below && below_magnitude < above_magnitude);
  assign below_nearest    = has_below && !above_nearest && below_magnitude < middle_magnitude;
  assign kept             = above_nearest ? drift[2] : below_nearest ? drift[3] : middle;
  assign kept_magnitude   = kept < 0 ? 32'(-kept) : 32'(kept);
  assign offset         = quotient > 40'd32767 ? 16'd32767 : 16'(quotient);
  assign start_raw      = kept < 0 ? 17'(WORD_MIDDLE) - 17'(offset) : 17'(WORD_MIDDLE) + 17'(offset);

  always_comb begin
    divide_start = 1'b0;
    dividend     = 40'd0;
    divisor      = 24'd1;
    case (step)
      COUNT: if (window_count == WINDOW_LAST) begin
        divide_start = 1'b1;
        dividend     = {8'd0, sum_magnitude, 16'd0};
        divisor      = 24'(pairs);
      end
      PRODUCT: begin
        divide_start = 1'b1;
        dividend     = 40'(nominal) << 12;
        divisor      = 24'(product_full);
      end
      FACTOR: if (!dividing) begin
        divide_start = 1'b1;
        dividend     = 40'(band_step) << 10;
        divisor      = 24'(product_full);
      end
      RATIO: if (!dividing) begin
        divide_start = 1'b1;
        dividend     = 40'(kept_magnitude) << 10;
        divisor      = 24'(product_full);
      end
      default: ;
    endcase
  end

  // SLIP QUIET
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                quiet <= 2'd0;
    else if (slip)             quiet <= SLIP_QUIET;
    else if (quiet != 2'd0)    quiet <= quiet - 2'd1;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= IDLE;
      point          <= 2'd0;
      base_band      <= 8'd0;
      has_above      <= 1'b1;
      has_below      <= 1'b1;
      repeats        <= 2'd0;
      settle_count   <= 3'd0;
      window_count   <= 6'd0;
      error_previous <= 11'sd0;
      paired         <= 1'b0;
      bridged        <= 1'b0;
      drift_sum      <= 16'sd0;
      pairs          <= 6'd0;
      for (int j = 0; j < 4; j++) drift[j] <= 32'sd0;
      start_band     <= 8'd0;
      start_word     <= WORD_MIDDLE;
      product        <= 16'd0;
      factor         <= UNITY;
      ratio          <= 16'd0;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!enable) begin
      step  <= IDLE;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else
      case (step)
        IDLE: begin
          base_band    <= found_band;
          has_above    <= found_band != 8'd255;
          has_below    <= found_band != 8'd0;
          repeats      <= 2'd0;
          point        <= 2'd0;
          settle_count <= 3'd0;
          step         <= SETTLE;
        end

        SETTLE: begin
          settle_count <= settle_count + 3'd1;
          if (settle_count == SETTLE_CYCLES - 3'd1) begin
            settle_count <= 3'd0;
            window_count <= 6'd0;
            paired       <= 1'b0;
            bridged      <= 1'b0;
            drift_sum    <= 16'sd0;
            pairs        <= 6'd0;
            step         <= COUNT;
          end
        end

        // Only consecutive usable words are paired, and a lag step beyond the limit is a
        // change of the reference edge that the feedback pairs with, so it is left out. A
        // slip moves the lag by one DCO period, well inside the limit, so no pair spans one.
        // A pair is bridged across one skipped word and counts as the two cycles it spans.
        COUNT: begin
          window_count <= window_count + 6'd1;
          if (word_skipped) begin
            paired  <= paired && !bridged && !slip && quiet == 2'd0;
            bridged <= 1'b1;
          end else begin
            paired  <= error_valid && !slip && quiet == 2'd0;
            bridged <= 1'b0;
          end
          if (error_valid) begin
            error_previous <= error;
            if (paired && difference <= $signed(WRAP_LIMIT) && difference >= -$signed(WRAP_LIMIT)) begin
              drift_sum <= drift_sum + 16'(difference);
              pairs     <= pairs + (bridged ? 6'd2 : 6'd1);
            end
          end
          // A window short of pairs saw the dead zone, which a slip has crossed by now,
          // so the same point runs again.
          if (window_count == WINDOW_LAST) begin
            if (pairs >= MIN_PAIRS) begin
              repeats <= 2'd0;
              step    <= DRIFT;
            end else if (repeats == REPEATS)
              step <= FAILED;
            else begin
              repeats <= repeats + 2'd1;
              step    <= SETTLE;
            end
          end
        end

        DRIFT: if (!dividing) begin
          drift[point] <= drift_sum < 0 ? 32'sd0 - 32'(quotient) : 32'(quotient);
          if (point == 2'd3 || (point == 2'd2 && !has_below))
            step <= PRODUCT;
          else begin
            point <= point == 2'd1 && !has_above ? 2'd3 : point + 2'd1;
            step  <= SETTLE;
          end
        end

        // A product that is not positive, or outside 0.25 to 4 times the nominal, ends the
        // calibration. A reversed fine bank gives a negative product.
        PRODUCT: begin
          product <= product_full > 32'sd65535 ? 16'hffff :
                     product_full < 0          ? 16'd0    : 16'(product_full);
          if (product_full <= 0 || product_full < $signed({18'd0, nominal[15:2]}) ||
              product_full > $signed({14'd0, nominal, 2'd0}))
            step <= FAILED;
          else
            step <= FACTOR;
        end

        FACTOR: if (!dividing) begin
          factor <= quotient > 40'd65535 ? 16'hffff : 16'(quotient);
          if (band_step <= 0) step <= FAILED;
          else                step <= RATIO;
        end

        RATIO: if (!dividing) begin
          ratio      <= quotient > 40'd65535 ? 16'hffff : 16'(quotient);
          start_band <= above_nearest ? base_band + 8'd1 :
                        below_nearest ? base_band - 8'd1 : base_band;
          if (quotient == 40'd0) step <= FAILED;
          else                   step <= OFFSET;
        end

        OFFSET: if (!dividing) begin
          start_word <= start_raw < 17'(START_FLOOR)   ? START_FLOOR   :
                        start_raw > 17'(START_CEILING) ? START_CEILING : start_raw[15:0];
          done       <= 1'b1;
          step       <= FINISHED;
        end

        FAILED: fail <= 1'b1;

        default: ;
      endcase
  end

endmodule
