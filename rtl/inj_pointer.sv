// Injection pointer that steps around the eight ring phases once per reference period.

`timescale 1ps/1ps

module inj_pointer (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              clear,
  input  logic       [2:0]  preset,        // pointer after reset
  input  logic       [2:0]  start,         // pointer after clear
  input  logic              advance,
  input  logic       [2:0]  m,
  input  logic signed [2:0] y,
  output logic       [2:0]  pointer,
  output logic       [7:0]  seld
);

  logic [2:0] next;

  // Three-bit wrap gives the modulo 8 for the whole step range of -1 to 9.
  assign next = pointer + m + y[2:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= preset;
      seld    <= 8'b0000_0001 << preset;
    end else if (clear) begin
      pointer <= start;
      seld    <= 8'b0000_0001 << start;
    end else if (advance) begin
      pointer <= next;
      seld    <= 8'b0000_0001 << next;
    end
  end

endmodule
