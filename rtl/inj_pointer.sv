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
  input  logic              relabel,       // add four eighths with this advance
  output logic       [2:0]  pointer,
  output logic       [7:0]  seld
);

  logic [2:0] next;
  logic       primed;                  // first edge since reset
  logic [2:0] pointer_q;
  logic [7:0] seld_q;

  // The flops reset to pair 0, and the preset, a strap, stands in for them until the first edge.
  assign pointer = primed ? pointer_q : preset;
  assign seld    = primed ? seld_q : 8'b0000_0001 << preset;

  // Three-bit wrap gives the modulo 8 for the whole step range.
  assign next = pointer + m + y[2:0] + {relabel, 2'b00};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      primed    <= 1'b0;
      pointer_q <= '0;
      seld_q    <= 8'b0000_0001;
    end else begin
      primed <= 1'b1;
      if (clear) begin
        pointer_q <= start;
        seld_q    <= 8'b0000_0001 << start;
      end else if (advance) begin
        pointer_q <= next;
        seld_q    <= 8'b0000_0001 << next;
      end else if (!primed) begin
        pointer_q <= preset;
        seld_q    <= 8'b0000_0001 << preset;
      end
    end
  end

endmodule
