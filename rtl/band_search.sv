// Binary search of the DCO band at fine 32 against the reference.
`timescale 1ps/1ps

module band_search (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,         // BAND_SEARCH; low clears the search
  input  logic        [7:0]  ref_count,      // reference edges, synchronised
  input  logic signed [10:0] error,          // TDC LSB, lag = error - 16
  input  logic               error_valid,
  input  logic               word_skipped,   // live word that gave no error
  input  logic               crossing,       // the sequencer is adding cycles
  output logic        [7:0]  band,
  output logic               window,         // counting, no divider slip
  output logic               cross_request,  // pulse, a window formed no pair: cross the dead zone
  output logic               done,
  output logic               fail
);

  localparam logic [2:0]  SETTLE_CYCLES = 3'd4;
  localparam logic [5:0]  WINDOW_LAST   = 6'd63;
  localparam logic [7:0]  EXPECTED      = 8'd64;
  localparam logic [10:0] WRAP_LIMIT    = 11'd64;   // larger steps are a change of pairing
  localparam logic [1:0]  REPEATS       = 2'd3;     // windows without a pair before CAL_FAIL

  typedef enum logic [1:0] {SETTLE, COUNT, CROSS, FINISHED} step_t;

  step_t              step;
  logic [2:0]         bit_index;
  logic [7:0]         result;
  logic [2:0]         settle_count;
  logic [5:0]         window_count;
  logic [7:0]         count_start;
  logic [7:0]         edges;
  logic signed [10:0] error_previous;
  logic               paired;                       // error_previous is the last word's
  logic signed [10:0] difference;
  logic signed [15:0] drift;                        // sum of lag steps over the window, TDC LSB
  logic               any_pair;
  logic [1:0]         repeats;
  logic               empty;                        // no pair and a count of exactly 64
  logic               slow;
  logic               all_slow;
  logic               all_fast;

  assign band   = step == FINISHED ? result : result | (8'd1 << bit_index);
  assign window = enable && step == COUNT;

  // DECISION
  // The count decides unless it equals the expected 64. Then the sign of the phase drift
  // decides, and a feedback lag that grows means a slow DCO, so the bit is kept. A window
  // whose reference edge stayed in the dead zone formed no pair and decides nothing: the
  // sequencer carries the sample point across, and the bit is tried again.
  assign edges      = ref_count - count_start;
  assign slow       = edges > EXPECTED || (edges == EXPECTED && drift >= 0);
  assign empty      = edges == EXPECTED && !any_pair;
  assign difference = error - error_previous;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= SETTLE;
      bit_index      <= 3'd7;
      result         <= 8'd0;
      settle_count   <= 3'd0;
      window_count   <= 6'd0;
      count_start    <= 8'd0;
      error_previous <= 11'sd0;
      paired         <= 1'b0;
      drift          <= 16'sd0;
      any_pair       <= 1'b0;
      repeats        <= 2'd0;
      cross_request  <= 1'b0;
      all_slow       <= 1'b1;
      all_fast       <= 1'b1;
      done           <= 1'b0;
      fail           <= 1'b0;
    end else if (!enable) begin
      step         <= SETTLE;
      bit_index    <= 3'd7;
      result       <= 8'd0;
      settle_count <= 3'd0;
      repeats      <= 2'd0;
      cross_request <= 1'b0;
      all_slow     <= 1'b1;
      all_fast     <= 1'b1;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      cross_request <= 1'b0;
      case (step)
        // Added cycles would count in the window, so a crossing holds the settling, and
        // one that starts on the window's first edge restarts it.
        SETTLE: begin
          settle_count <= crossing ? 3'd0 : settle_count + 3'd1;
          if (!crossing && settle_count == SETTLE_CYCLES - 3'd1) begin
            settle_count <= 3'd0;
            step         <= COUNT;
            window_count <= 6'd0;
            count_start  <= ref_count;
            paired       <= 1'b0;
            drift        <= 16'sd0;
            any_pair     <= 1'b0;
          end
        end

        COUNT: if (crossing) begin
          settle_count <= 3'd0;
          step         <= SETTLE;
        end else begin
          window_count <= window_count + 6'd1;
          // A skipped word came from a live reference edge, so the pair is formed across it
          // and the drift still sums the lag change between the window's end words.
          paired       <= error_valid || (word_skipped && paired);
          if (error_valid) begin
            error_previous <= error;
            if (paired && difference <= $signed(WRAP_LIMIT) && difference >= -$signed(WRAP_LIMIT)) begin
              drift    <= drift + 16'(difference);
              any_pair <= 1'b1;
            end
          end

          if (window_count == WINDOW_LAST && empty) begin
            if (repeats == REPEATS) begin
              step <= FINISHED;
              fail <= 1'b1;
            end else begin
              repeats <= repeats + 2'd1;
              cross_request <= 1'b1;
              step    <= CROSS;
            end
          end else if (window_count == WINDOW_LAST) begin
            repeats  <= 2'd0;
            all_slow <= all_slow & slow;
            all_fast <= all_fast & ~slow;
            if (slow) result <= result | (8'd1 << bit_index);
            if (bit_index == 3'd0) begin
              step <= FINISHED;
              done <= !((all_slow & slow) || (all_fast & ~slow));
              fail <= (all_slow & slow) || (all_fast & ~slow);
            end else begin
              bit_index <= bit_index - 3'd1;
              step      <= SETTLE;
            end
          end
        end

        // The sequencer starts the crossing on the edge after the request. The settling
        // after it covers the words that still show its last cycles.
        CROSS:
          if (!cross_request && !crossing) step <= SETTLE;

        default: ;
      endcase
    end
  end

endmodule
