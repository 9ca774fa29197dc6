// MASH 1-1 that turns the word's fraction into injection pointer steps in eighths.

`timescale 1ps/1ps

module mash11 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               clear,
  input  logic               advance,
  input  logic        [15:0] frac,          // F, step 2^-16
  output logic        [2:0]  m,             // whole eighths of 8F
  output logic signed [2:0]  y,             // MASH output, -1 to 2
  output logic signed [14:0] residue,       // eighths, 13 fractional bits
  output logic signed [1:0]  residue_sign
);

  logic [12:0] x;
  logic [12:0] acc1;
  logic [12:0] acc2;
  logic        carry2;
  logic [13:0] sum1;
  logic [13:0] sum2;

  assign m = frac[15:13];
  assign x = frac[12:0];

  // STAGE SUMS
  assign sum1 = {1'b0, acc1} + {1'b0, x};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[12:0]};

  assign y = $signed({2'b00, sum1[13]}) + $signed({2'b00, sum2[13]})
           - $signed({2'b00, carry2});

  // ACCUMULATORS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1   <= '0;
      acc2   <= '0;
      carry2 <= 1'b0;
    end else if (clear) begin
      acc1   <= '0;
      acc2   <= '0;
      carry2 <= 1'b0;
    end else if (advance) begin
      acc1   <= sum1[12:0];
      acc2   <= sum2[12:0];
      carry2 <= sum2[13];
    end
  end

  // RESIDUE
  // The steps so far sum to n*x + c2 - a1 (a1 as a fraction, c2 the last second-stage
  // carry), so the ideal phase leads the pointer by a1 - c2 eighths. A ring at exactly
  // the right frequency therefore reads early on the selected pair when this is positive.
  assign residue = $signed({2'b00, acc1}) - $signed({1'b0, carry2, 13'd0});

  assign residue_sign = (residue > 0) ? 2'sd1 : (residue < 0) ? -2'sd1 : 2'sd0;

endmodule
