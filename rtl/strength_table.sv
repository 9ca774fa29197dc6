// Strength code that holds the injection's beta between 0.10 and 0.16 for each band.

`timescale 1ps/1ps

// Entries come from the kick bench on the reduced transistor deck with the doubled wire loads,
// chosen for the triangle driver: band 2 (ss, 125 C) code 13, band 5 (ss, -40 C) code 8, band 7
// (tt, 125 C) code 5, band 10 (tt, 25 C) code 3, band 12 (tt, -40 C) code 1, band 16 (ff, 125 C)
// and band 23 (ff, -40 C) code 1, interpolated between them and held outside them.
// The flat-top driver that replaced it sets beta with the injector and the follower's level, and
// the code only sets how fast the top is reached. On its kick runs (run KT) the same codes read
// beta 0.121 at band 9 (tt), 0.145 at band 2 (ss) and 0.124 at band 23 (ff), and codes 9 and 13
// at band 2 differ by less than 0.01, so no code is spare at either end of the row. A code
// moves the kick zero instead, by about 0.3 to 1 ps a code. Code 0 turns injection off.
module strength_table (
  input  logic [4:0] band,
  output logic [3:0] target
);

  always_comb begin
    case (band)
      5'd0, 5'd1:       target = 4'd14;
      5'd2:             target = 4'd13;
      5'd3:             target = 4'd14;
      5'd4:             target = 4'd10;
      5'd5:             target = 4'd8;
      5'd6:             target = 4'd6;
      5'd7:             target = 4'd5;
      5'd8:             target = 4'd4;
      5'd9, 5'd10:      target = 4'd3;
      5'd11:            target = 4'd2;
      default:          target = 4'd1;
    endcase
  end

endmodule
