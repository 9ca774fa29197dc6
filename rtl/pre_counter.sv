// Gray counts of pre1 on both of its edges, with clk_div from the lowest Gray bit.

`timescale 1ps/1ps

module pre_counter (
  input  logic       pre1,
  input  logic       rst_n,
  output logic [4:0] rise_gray,     // steps on the prescaler's 1 to 2 transition
  output logic [4:0] fall_gray,     // copy of rise_gray taken on the 3 to 0 transition
  output logic       clk_div
);

  logic [4:0] count;
  logic [4:0] count_next;

  assign count_next = count + 5'd1;

  always_ff @(posedge pre1 or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      rise_gray <= '0;
    end else begin
      count     <= count_next;
      rise_gray <= count_next ^ (count_next >> 1);
    end
  end

  // The copy is taken half a pre1 cycle after the rising count moved, so it never
  // sees a count in transition, and the two always differ by the prescaler phase.
  always_ff @(negedge pre1 or negedge rst_n) begin
    if (!rst_n)
      fall_gray <= '0;
    else
      fall_gray <= rise_gray;
  end

  assign clk_div = rise_gray[0];

endmodule
