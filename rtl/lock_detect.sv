// Lock, loss of lock and the other crossing, judged on the snapshot against the expected pair.

`timescale 1ps/1ps

module lock_detect (
  input  logic               refb,
  input  logic               rst_n,
  input  logic               run,
  input  logic               inject,        // injection on
  input  logic [2:0]         eighth,        // snapshot phase of the last pulse
  input  logic [2:0]         pointer,       // pair that the last pulse used
  input  logic signed [14:0] residue,       // MASH residue of that pulse
  output logic               lock,
  output logic               loss,          // one period wide
  output logic               other_half,    // ring nearer the pair's other crossing
  output logic               relabel        // one period wide
);

  localparam logic [2:0] HeldLast = 3'd7; // periods at the other crossing before relabel, less one

  logic signed [2:0] rounded;
  logic [2:0]        offset;
  logic              aligned;
  logic [6:0]        good;
  logic [2:0]        bad;
  logic              opposite;
  logic [2:0]        held;

  // EXPECTED PHASE
  // The residue is rounded to the nearest eighth, so at most half an eighth of known
  // error stays. The snapshot floors the phase, so a ring aligned one eighth of the
  // corrected pointer reads the pair itself or the one before.
  assign rounded = 3'((residue + 15'sd4096) >>> 13);
  assign offset  = eighth - pointer - rounded;
  assign aligned  = (offset == 3'd0) || (offset == 3'd7);

  // OTHER CROSSING
  // Pairs k and k + 4 short the same complementary pair, so injection also holds the ring half
  // a period from the pointer, where the pair's snapshot bit reads the opposite sign. Offsets 2
  // to 5 lie in that crossing's half of the period, and 3 and 4 within an eighth of it. A ring
  // held there for eight periods is re-labelled by four eighths, which moves the pulse to the
  // other device of the same pair and leaves the injection as it was. A locked ring that moves
  // there reports a loss of lock first, four periods out.
  assign other_half = offset[2] ^ offset[1];
  assign opposite   = (offset == 3'd3) || (offset == 3'd4);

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

  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      held    <= '0;
      relabel <= 1'b0;
    end else if (run && inject && opposite) begin
      held    <= (held == HeldLast) ? 3'd0 : held + 3'd1;
      relabel <= (held == HeldLast);
    end else begin
      held    <= '0;
      relabel <= 1'b0;
    end
  end

endmodule
