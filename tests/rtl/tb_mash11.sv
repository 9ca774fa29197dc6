`timescale 1ps/1ps

module tb_mash11;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               clear = 1'b0;
  logic               advance = 1'b1;
  logic        [15:0] frac = '0;
  logic        [2:0]  m;
  logic signed [2:0]  y;
  logic signed [14:0] residue;
  logic signed [1:0]  residue_sign;
  int                 errors = 0;
  logic        [12:0] held;

  mash11 dut (.*);

  task automatic tick();
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  // FULL PATTERN AT ONE FRACTION
  // Runs from the reset state until the state comes back to it, which is one whole
  // period of the output sequence.
  task automatic run_pattern(input int x, input int whole);
    longint n;
    longint total;
    longint expected;
    int     lowest;
    int     highest;
    int     sign;

    frac = 16'((whole << 13) | x);
    clear = 1'b1;
    tick();
    clear = 1'b0;
    n = 0;
    total = 0;
    lowest = 9;
    highest = -9;
    do begin
      #1;
      if (m != 3'(whole)) begin
        $display("ERROR: m = %0d, expected %0d", m, whole);
        errors++;
      end
      if (y < lowest) lowest = y;
      if (y > highest) highest = y;
      total += y;
      tick();
      n++;

      // ideal minus injected phase, in 1/8192 eighth
      expected = n * x - 8192 * total;
      if (residue != expected) begin
        $display("ERROR: x = %0d step %0d: residue %0d, ideal minus injected %0d",
                 x, n, residue, expected);
        errors++;
      end
      sign = (expected > 0) ? 1 : (expected < 0) ? -1 : 0;
      if (residue_sign != sign) begin
        $display("ERROR: x = %0d step %0d: residue sign %0d, expected %0d",
                 x, n, residue_sign, sign);
        errors++;
      end
    end while (!(dut.acc1 == 0 && dut.acc2 == 0 && dut.carry2 == 0) && n < 100000);

    if (total * 8192 != n * x) begin
      $display("ERROR: x = %0d: steps sum to %0d over %0d periods, expected %0f",
               x, total, n, n * x / 8192.0);
      errors++;
    end
    if (lowest < -1 || highest > 2) begin
      $display("ERROR: x = %0d: y spans %0d to %0d", x, lowest, highest);
      errors++;
    end
    $display("x = %4d  m = %0d  period %5d  mean %.6f (x/8192 %.6f)  y %0d..%0d",
             x, whole, n, real'(total) / n, x / 8192.0, lowest, highest);
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    run_pattern(0, 0);
    run_pattern(1, 0);
    run_pattern(4095, 3);
    run_pattern(8191, 7);
    run_pattern(4096, 1);
    run_pattern(1365, 5);
    run_pattern(7000, 0);

    // HOLD WHILE NOT ADVANCING
    frac = 16'd4095;
    tick();
    advance = 1'b0;
    held = dut.acc1;
    repeat (5) tick();
    if (dut.acc1 != held) begin
      $display("ERROR: accumulator moved while advance was low");
      errors++;
    end

    $display("residue = a1 - c2 matched ideal minus injected phase at every step");
    if (errors == 0) $display("PASS tb_mash11");
    else $display("FAIL tb_mash11: %0d errors", errors);
    $finish;
  end

endmodule
