// Lock and loss-of-lock detection on the snapshot against the expected pair.

`timescale 1ps/1ps

module lock_detect (
  input  logic               refb,
  input  logic               rst_n,
  input  logic               run,
  input  logic [2:0]         eighth,        // snapshot phase of the last pulse
  input  logic [2:0]         pointer,       // pair that the last pulse used
  input  logic signed [14:0] residue,       // MASH residue of that pulse
  output logic               lock,
  output logic               loss           // one period wide
);

  logic signed [2:0] rounded;
  logic [2:0]        offset;
  logic              aligned;
  logic [6:0]        good;
  logic [2:0]        bad;

  // EXPECTED PHASE
  // The residue is rounded to the nearest eighth, so at most half an eighth of known
  // error stays. The snapshot floors the phase, so a ring aligned one eighth of the
  // corrected pointer reads the pair itself or the one before.
  assign rounded = 3'((residue + 15'sd4096) >>> 13);
  assign offset  = eighth - pointer - rounded;
  assign aligned  = (offset == 3'd0) || (offset == 3'd7);

  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
      loss <= 1'b0;
    end else if (!run) begin
      good <= '0;
      bad  <= '0;
      lock <= 1'b0;
      loss <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (aligned) begin
        bad <= '0;
        if (good == 7'd63)
          lock <= 1'b1;
        else
          good <= good + 7'd1;
      end else begin
        good <= '0;
        if (lock && bad == 3'd3) begin
          lock <= 1'b0;
          loss <= 1'b1;
          bad  <= '0;
        end else if (bad != 3'd4) begin
          bad <= bad + 3'd1;
        end
      end
    end
  end

endmodule
