// Frequency monitor that compares the ring's advance over 256 periods with the word.

`timescale 1ps/1ps

module freq_monitor (
  input  logic        refb,
  input  logic        rst_n,
  input  logic        run,
  input  logic [20:0] fcw,
  input  logic        force_error,    // self-test raises the expected count by 2%
  input  logic [9:0]  period_eighths,
  input  logic        valid,
  output logic        error
);

  logic [7:0]  periods;
  logic [15:0] sum;
  logic [15:0] expected;
  logic signed [16:0] difference;
  logic [15:0] distance;
  logic [15:0] limit;

  // EXPECTED ADVANCE
  // 256 periods of FCW*8 eighths is fcw/32. The limit is 41/4096 of it, 1.001%.
  always_comb begin
    expected = 16'(fcw >> 5);
    if (force_error)
      expected = expected + 16'((expected * 21) >> 10);
    limit      = 16'((32'(expected) * 41) >> 12);
    difference = $signed({1'b0, sum}) - $signed({1'b0, expected});
    distance   = (difference < 0) ? 16'(-difference) : 16'(difference);
  end

  // WINDOW
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      periods <= '0;
      sum     <= '0;
      error   <= 1'b0;
    end else if (!run) begin
      periods <= '0;
      sum     <= '0;
      error   <= 1'b0;
    end else if (valid) begin
      periods <= periods + 8'd1;
      if (periods == 8'd255) begin
        error <= (distance > limit);
        sum   <= 16'(period_eighths);
      end else begin
        sum <= sum + 16'(period_eighths);
      end
    end
  end

endmodule
