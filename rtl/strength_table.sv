// Strength code that holds the injection strength near mid-range for each band.

`timescale 1ps/1ps

// Entries come from the first transistor cut: beta of 0.06, 0.124 and 0.228 at codes
// 4, 8 and 12 at tt (band 10 near 4 GHz), 0.05 at code 8 at ss (band 3) and 0.176 at
// code 8 at ff (band 23). The slope of beta against code was interpolated linearly in
// band between those three points and held flat outside them, and each entry is the
// code that gives beta = 0.13, rounded and clipped to 15. Bands 0 to 5 therefore sit at code 15,
// which gives only about 0.09 at ss.
module strength_table (
  input  logic [4:0] band,
  output logic [3:0] target
);

  always_comb begin
    case (band)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4, 5'd5: target = 4'd15;
      5'd6:                               target = 4'd13;
      5'd7:                               target = 4'd11;
      5'd8:                               target = 4'd10;
      5'd9:                               target = 4'd9;
      5'd10, 5'd11, 5'd12, 5'd13:         target = 4'd8;
      5'd14, 5'd15, 5'd16, 5'd17, 5'd18,
      5'd19:                              target = 4'd7;
      default:                            target = 4'd6;
    endcase
  end

endmodule
