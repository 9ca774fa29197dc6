// Ring phase in eighths at each tsam, and its advance over the last reference period.

`timescale 1ps/1ps

module phase_detector (
  input  logic       refb,
  input  logic       rst_n,
  input  logic       hold,            // reference lost, the next advance spans the gap
  input  logic [4:0] rise_gray,
  input  logic [4:0] fall_gray,
  input  logic [1:0] spre,            // prescaler state at tsam
  input  logic [7:0] snap,
  output logic [2:0] eighth,          // phase at the last tsam within the ring period
  output logic [9:0] period_eighths,  // advance over the last period
  output logic       valid
);

  logic [4:0] rise_count;
  logic [4:0] fall_count;
  logic [6:0] edges;
  logic [9:0] phase_raw;
  logic [9:0] phase;
  logic [9:0] phase_last;
  logic [9:0] advance_last;
  logic signed [9:0] surprise;

  function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
    logic [4:0] binary;
    binary[4] = gray[4];
    for (int i = 3; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // COUNT CAPTURE
  // Both counts are taken on the rising edge, ahead of tsam. The prescaler state then
  // picks the count whose last step was at least two ring periods before tsam, so a
  // count caught in transition is never used as long as the delay from refb to tsam
  // plus the divider's delay stays below two ring periods. One period was not enough
  // at ss, where pre1 lags ph0 by up to 121 ps and refb leads tsam by up to 116 ps.
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n) begin
      rise_count <= '0;
      fall_count <= '0;
    end else begin
      rise_count <= gray_to_binary(rise_gray);
      fall_count <= gray_to_binary(fall_gray);
    end
  end

  // SNAPSHOT DECODE
  // Pair k reads early for the four eighths after its crossing, so the phase is the
  // last pair of the run of ones.
  always_comb begin
    eighth = 3'd0;
    for (int k = 7; k >= 0; k--)
      if (snap[k] && !snap[(k + 1) % 8])
        eighth = 3'(k);
  end

  // RING EDGES AT TSAM
  // pre1 rises on the 1 to 2 step of the prescaler and falls on the 3 to 0 step, so
  // states 0 and 1 read the rising count and states 2 and 3 the falling one.
  always_comb begin
    case (spre)
      2'd0, 2'd1: edges = {rise_count, 2'b00} + 7'(spre);
      default:    edges = {fall_count, 2'b00} + 7'(spre);
    endcase
  end

  assign phase_raw = {edges, eighth};

  // LOW BITS FROM THE SNAPSHOT
  // The prescaler state steps one divider delay after ph0, so a tsam in the first
  // eighth after a ph0 edge can read one ring cycle low (and a tsam in the last eighth
  // one high where the divider leads the crossing). The snapshot places such a tsam,
  // and an advance that differs from the last one by about a ring cycle is taken back
  // by one. Band steps are larger, so they are never mistaken for it.
  assign surprise = $signed(phase_raw - phase_last - advance_last);

  always_comb begin
    phase = phase_raw;
    if (eighth == 3'd0 && surprise >= -10'sd12 && surprise <= -10'sd4)
      phase = phase_raw + 10'd8;
    else if (eighth == 3'd7 && surprise >= 10'sd4 && surprise <= 10'sd12)
      phase = phase_raw - 10'd8;
  end

  // PERIOD ADVANCE
  // Snapshot and prescaler state are stable from tsam on, so the falling edge of refb
  // reads them directly.
  assign period_eighths = phase - phase_last;

  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      phase_last   <= '0;
      advance_last <= '0;
      valid        <= 1'b0;
    end else begin
      phase_last   <= phase;
      advance_last <= period_eighths;
      valid        <= !hold;
    end
  end

endmodule
