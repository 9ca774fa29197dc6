// Tracking filter of the FLL that integrates the early or late sign into a dithered fine code.

`timescale 1ps/1ps

module fll_track (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic       [7:0]  preset,
  input  logic              track,
  input  logic              early,
  input  logic signed [1:0] residue_sign,
  output logic       [13:0] code,          // 8.6 format
  output logic       [7:0]  fine
);

  localparam logic [13:0] CodeMax = {8'd255, 6'd0};
  localparam logic [4:0]  PullIn  = 5'd16;   // periods of injection alone after a load

  logic signed [2:0]  error;
  logic signed [15:0] sum;
  logic        [13:0] code_next;
  logic        [5:0]  dither;
  logic        [6:0]  dither_sum;
  logic        [8:0]  fine_sum;
  logic        [4:0]  pulled;
  logic               primed;          // first edge since reset

  // CORRECTED SIGN
  // Removing the sign that the MASH alone would cause keeps the code on the mean phase.
  assign error = (early ? 3'sd1 : -3'sd1) - residue_sign;

  // INTEGRATOR
  // Two fraction LSBs a period, and only after the injection has pulled the phase in for
  // PullIn periods. Integrating from the first pulse wound the code up during the pull-in,
  // and at one LSB a period the phase still moved after 100 periods at tt, where the
  // sampler flips 5.5 ps after the kick's zero and the code must move by about one step.
  assign sum = $signed({2'b00, code}) + ($signed({{13{error[2]}}, error}) <<< 1);

  assign code_next = (sum < 0) ? '0
                   : (sum > $signed({2'b00, CodeMax})) ? CodeMax
                   : sum[13:0];

  // FIRST-ORDER DITHER
  assign dither_sum = {1'b0, dither} + {1'b0, code[5:0]};
  assign fine_sum   = {1'b0, code[13:6]} + dither_sum[6];

  // Code and output reset to mid-scale and take the preset on the first edge as under a load,
  // so a bench that starts in lock tracks from its own code at the first pulse. The preset is
  // a signal, which the kit's flop cannot load asynchronously.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed <= 1'b0;
      code   <= {8'd128, 6'd0};
      dither <= '0;
      fine   <= 8'd128;
      pulled <= '0;
    end else if (load || !primed) begin
      primed <= 1'b1;
      code   <= {preset, 6'd0};
      dither <= '0;
      fine   <= preset;
      pulled <= '0;
    end else begin
      if (track && pulled != PullIn)
        pulled <= pulled + 5'd1;
      if (track && pulled == PullIn)
        code <= code_next;
      dither <= dither_sum[5:0];
      fine   <= fine_sum[8] ? 8'd255 : fine_sum[7:0];
    end
  end

endmodule
