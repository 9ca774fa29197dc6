`timescale 1ps/1ps

module tb_inj_pointer;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic       [2:0]  start = 3'd0;
  logic       [2:0]  preset = 3'd0;
  logic              clear = 1'b0;
  logic              advance = 1'b0;
  logic       [2:0]  m = '0;
  logic signed [2:0] y = '0;
  logic              relabel = 1'b0;
  logic       [2:0]  pointer;
  logic       [7:0]  seld;
  int                errors = 0;
  int                expected;
  int                seed = 31;

  inj_pointer dut (.*);

  task automatic tick();
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  task automatic check(input string where);
    if (pointer != 3'(expected) || seld != (8'd1 << expected) || !$onehot(seld)) begin
      $display("ERROR: %s: pointer %0d seld %b, expected %0d", where, pointer, seld, expected);
      errors++;
    end
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #100;
    expected = 0;
    check("reset");
    rst_n = 1'b1;

    // INTEGER MODE
    advance = 1'b1;
    repeat (20) begin
      tick();
      check("integer mode");
    end

    // EVERY STEP FROM EVERY NODE
    for (int start = 0; start < 8; start++) begin
      for (int whole = 0; whole < 8; whole++) begin
        for (int step = -1; step <= 2; step++) begin
          clear = 1'b1;
          tick();
          clear = 1'b0;
          m = 3'(start);
          y = 3'sd0;
          tick();
          m = 3'(whole);
          y = 3'(step);
          tick();
          expected = ((start + whole + step) % 8 + 8) % 8;
          check($sformatf("start %0d m %0d y %0d", start, whole, step));
        end
      end
    end

    // HOLD AND CLEAR
    m = 3'd3;
    y = 3'sd1;
    advance = 1'b0;
    expected = pointer;
    repeat (4) tick();
    check("hold");
    clear = 1'b1;
    tick();
    expected = 0;
    check("clear");

    // RELABEL
    // Four eighths on top of the step, with the advance only.
    clear = 1'b0;
    advance = 1'b1;
    for (int whole = 0; whole < 8; whole++) begin
      m = 3'(whole);
      y = 3'sd2;
      relabel = 1'b1;
      expected = (pointer + whole + 2 + 4) % 8;
      tick();
      relabel = 1'b0;
      check($sformatf("relabel m %0d", whole));
    end
    advance = 1'b0;
    relabel = 1'b1;
    expected = pointer;
    tick();
    relabel = 1'b0;
    check("relabel without an advance");
    clear = 1'b1;
    tick();
    expected = 0;
    check("clear after relabel");

    // LONG WALK
    clear = 1'b0;
    advance = 1'b1;
    for (int i = 0; i < 500; i++) begin
      m = 3'($urandom(seed) % 8);
      y = 3'(int'($urandom(seed) % 4) - 1);
      expected = ((expected + m + int'(y)) % 8 + 8) % 8;
      tick();
      check("walk");
    end

    if (errors == 0) $display("PASS tb_inj_pointer");
    else $display("FAIL tb_inj_pointer: %0d errors", errors);
    $finish;
  end

endmodule
