// Strength code that holds the injection's beta between 0.10 and 0.16 for each band.

`timescale 1ps/1ps

// Entries come from the kick bench on the reduced transistor deck, beta read as the chord
// of the kick curve 9 to 17 ps before tsam, with the doubled wire loads, one band higher than
// now: the low bits' larger switches moved every band at 4 GHz down by one (osc bench run
// SW2), and each entry moved with it. There band 2 (ss, 125 C) needed code 13 for 0.150
// (code 14 gave 0.165), band 5 (ss, -40 C) code 8 for 0.146, band 7 (tt, 125 C) code 5 for
// 0.125, band 10 (tt, 25 C) code 3 for 0.132, band 12 (tt, -40 C) code 1 for 0.145, band 16
// (ff, 125 C) code 1 for 0.141 and band 23 (ff, -40 C) code 1 for 0.152. Band 3 also served
// ss at 125 C, where the loop's grid error after a 23 ps step read 5.51, 5.30, 5.10 and 4.86
// ps on codes 11 to 14, because the saturated kick sets how fast the step is removed, so its
// entry takes code 14. After the move the beta bench (run B2) read model_beta 0.125 at tt
// (band 8, code 3), 0.133 at ss (band 1, code 13) and 0.135 at ff (band 22, code 1).
// Between those bands the code is interpolated, and outside them it is held. From band 11 up
// the pulse reaches the rail and beta hardly moves with the code, so code 1 serves; code 0
// turns injection off.
module strength_table (
  input  logic [4:0] band,
  output logic [3:0] target
);

  always_comb begin
    case (band)
      5'd0:             target = 4'd14;
      5'd1:             target = 4'd13;
      5'd2:             target = 4'd14;
      5'd3:             target = 4'd10;
      5'd4:             target = 4'd8;
      5'd5:             target = 4'd6;
      5'd6:             target = 4'd5;
      5'd7:             target = 4'd4;
      5'd8, 5'd9:       target = 4'd3;
      5'd10:            target = 4'd2;
      default:          target = 4'd1;
    endcase
  end

endmodule
