// Open-loop measurement of the loop-gain product, the gain factor and the band-to-fine ratio.
`timescale 1ps/1ps

module gain_cal (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,         // GAIN_CAL; low clears the measurement
  input  logic        [7:0]  found_band,     // band from the search, read on the first cycle
  input  logic signed [10:0] error,          // TDC LSB, lag = error - 16
  input  logic               error_valid,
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
  localparam logic [15:0] UNITY         = 16'd4096;
  localparam logic [15:0] WORD_HIGH     = 16'hc000;  // fine 48
  localparam logic [15:0] WORD_LOW      = 16'h4000;  // fine 16
  localparam logic [15:0] WORD_MIDDLE   = 16'h8000;  // fine 32

  typedef enum logic [3:0] {
    IDLE, SETTLE, COUNT, DRIFT, PRODUCT, FACTOR, RATIO, FINISHED, FAILED
  } step_t;

  step_t              step;
  logic [1:0]         point;                 // 0 fine 48, 1 fine 16, 2 next band
  logic [7:0]         base_band;
  logic               band_down;             // third window below, at band 255
  logic [2:0]         settle_count;
  logic [5:0]         window_count;
  logic signed [10:0] error_previous;
  logic               paired;
  logic signed [10:0] difference;
  logic signed [15:0] drift_sum;             // TDC LSB over the window
  logic [5:0]         pairs;
  logic signed [31:0] drift [3];             // TDC LSB per cycle, 16 fractional bits
  logic signed [31:0] middle;                // drift at fine 32
  logic signed [31:0] product_full;
  logic signed [31:0] band_step;             // drift change of one band, toward faster
  logic        [15:0] sum_magnitude;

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
    if (step == SETTLE || step == COUNT)
      case (point)
        2'd0:    word = WORD_HIGH;
        2'd1:    word = WORD_LOW;
        default: band = band_down ? base_band - 8'd1 : base_band + 8'd1;
      endcase
    if (step == IDLE) word = WORD_HIGH;
  end

  // ARITHMETIC
  assign difference    = error - error_previous;
  assign sum_magnitude = drift_sum < 0 ? 16'(-drift_sum) : 16'(drift_sum);
  assign middle       = (drift[1] + drift[0]) >>> 1;
  assign product_full = (drift[1] - drift[0]) >>> 5;
  assign band_step    = band_down ? drift[2] - middle : middle - drift[2];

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
      default: ;
    endcase
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= IDLE;
      point          <= 2'd0;
      base_band      <= 8'd0;
      band_down      <= 1'b0;
      settle_count   <= 3'd0;
      window_count   <= 6'd0;
      error_previous <= 11'sd0;
      paired         <= 1'b0;
      drift_sum      <= 16'sd0;
      pairs          <= 6'd0;
      for (int j = 0; j < 3; j++) drift[j] <= 32'sd0;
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
          band_down    <= found_band == 8'd255;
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
            drift_sum    <= 16'sd0;
            pairs        <= 6'd0;
            step         <= COUNT;
          end
        end

        // Only consecutive usable words are paired, and a lag step beyond the limit is a
        // change of the reference edge that the feedback pairs with, so it is left out.
        COUNT: begin
          window_count <= window_count + 6'd1;
          paired       <= error_valid;
          if (error_valid) begin
            error_previous <= error;
            if (paired && difference <= $signed(WRAP_LIMIT) && difference >= -$signed(WRAP_LIMIT)) begin
              drift_sum <= drift_sum + 16'(difference);
              pairs     <= pairs + 6'd1;
            end
          end
          if (window_count == WINDOW_LAST) begin
            if (pairs < MIN_PAIRS) step <= FAILED;
            else                   step <= DRIFT;
          end
        end

        DRIFT: if (!dividing) begin
          drift[point] <= drift_sum < 0 ? -32'(quotient) : 32'(quotient);
          if (point == 2'd2)
            step <= PRODUCT;
          else begin
            point <= point + 2'd1;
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
          ratio <= quotient > 40'd65535 ? 16'hffff : 16'(quotient);
          done  <= quotient != 40'd0;
          fail  <= quotient == 40'd0;
          if (quotient == 40'd0) step <= FAILED;
          else                   step <= FINISHED;
        end

        FAILED: fail <= 1'b1;

        default: ;
      endcase
  end

endmodule
