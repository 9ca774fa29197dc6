// Strength code that holds the injection's beta between 0.10 and 0.16 for each band.

`timescale 1ps/1ps

// The injector's gate is driven to a rising top for the whole window, so the code only slows the
// follower's and the PMOS's rise and trims beta by about 0.003 a code. Entries come from the
// trial runs of run IJ on the reduced transistor deck with the doubled wire loads: band 1 (ss,
// 125 C) read model_beta 0.158 at code 2 and 0.164 at code 4, band 8 (tt, 25 C) 0.150 at code 2,
// and band 21 (ff, -40 C) 0.148 at code 1. Band 1 takes code 1 to keep below the row's ceiling.
// With this table the beta bench (run F2, commit 0f7f57d) read model_beta 0.148 at tt (band 8,
// code 2), 0.153 at ss (band 1, code 1) and 0.149 at ff (band 21, code 1). Bands between them
// were not run and take the code of the nearest measured band; code 0 turns injection off.
module strength_table (
  input  logic [4:0] band,
  output logic [3:0] target
);

  always_comb begin
    case (band)
      5'd0, 5'd1, 5'd2, 5'd3, 5'd4:            target = 4'd1;
      5'd5, 5'd6, 5'd7, 5'd8, 5'd9, 5'd10,
      5'd11, 5'd12, 5'd13, 5'd14:               target = 4'd2;
      default:                                  target = 4'd1;
    endcase
  end

endmodule
