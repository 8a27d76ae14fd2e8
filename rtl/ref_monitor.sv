// Loss-of-reference flag from missing TDC conversions.
`timescale 1ps/1ps

module ref_monitor #(
  parameter logic [3:0] LOCKED = 4'd5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] state,
  input  logic       valid,
  input  logic       ready,
  output logic       lor,
  output logic       returned                // pulse, reference back for RETURN_COUNT words
);

  localparam logic [6:0] RETURN_COUNT = 7'd64;

  logic       missed;                        // previous conversion had valid low
  logic [6:0] good_words;

  // MISSING EDGES
  // Sampling valid directly, not the decoded word_invalid, raises the flag on the edge
  // that sees the second miss, 1.5 periods after the missing reference edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      missed     <= 1'b0;
      lor        <= 1'b0;
      returned   <= 1'b0;
      good_words <= 7'd0;
    end else begin
      missed   <= ~valid;
      returned <= 1'b0;

      if (!lor) begin
        good_words <= 7'd0;
        if (state == LOCKED && !valid && missed)
          lor <= 1'b1;
      end else if (!(valid && ready)) begin
        good_words <= 7'd0;
      end else if (good_words == RETURN_COUNT - 7'd1) begin
        good_words <= 7'd0;
        lor        <= 1'b0;
        returned   <= 1'b1;
      end else begin
        good_words <= good_words + 7'd1;
      end
    end
  end

endmodule
