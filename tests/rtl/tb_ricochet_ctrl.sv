`timescale 1ps/1ps

module tb_ricochet_ctrl;

  localparam int Period = 4000;

  logic        refb = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        pre1 = 1'b0;
  logic [1:0]  spre = 2'd0;
  logic [7:0]  snap = '0;
  logic        pclk = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = 3'd0;
  logic [20:0] write_data = '0;
  logic [20:0] read_data;
  logic [3:0]  ctrl_preset = 4'b0011;
  logic [20:0] fcw_preset = 21'd16 << 16;
  logic [7:0]  strength_preset = {1'b1, 3'd3, 4'd8};
  logic [12:0] codes_preset = {5'd12, 8'd128};
  logic        track_enable = 1'b1;
  logic [2:0]  pointer_preset = 3'd0;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [3:0]  str;
  logic        inj_en;
  logic [7:0]  seld;
  logic        ref_en;
  logic        clk_div;
  logic        lock;
  logic        lol;
  logic        lor;
  logic        freq_err;
  logic        cal_fail;
  logic        test_done;
  logic        test_pass;
  logic [20:0] fcw = 21'd16 << 16;

  int errors = 0;

  ricochet_ctrl dut (.*);

  // REGISTER PORT
  always #5000 pclk = ~pclk;

  task automatic register_write(input logic [2:0] where, input logic [20:0] value);
    @(negedge pclk);
    address    = where;
    write_data = value;
    write      = 1'b1;
    @(negedge pclk);
    write = 1'b0;
  endtask

  // REFERENCE
  always #(Period / 2) refb = ~refb;

  // RETIME AND RING
  // The retime flops load seld on the falling edge of refb. The ring runs at exactly
  // FCW times the reference, with its phase at the first injected edge on ph0 plus
  // a fixed lead. Phases are in 1/8192 eighth, so one ring period is 65536.
  logic [7:0] sel = 8'd1;
  int         ring_phase = 0;
  int         lead_offset = 0;
  int         worst_lead = 0;
  int         pulses = 0;
  logic       tie = 1'b0;

  always @(negedge refb) sel <= seld;

  function automatic int wrap(input int phase);
    int folded;
    folded = ((phase % 65536) + 65536) % 65536;
    return (folded >= 32768) ? folded - 65536 : folded;
  endfunction

  always @(posedge refb) begin
    int lead;
    int selected;

    #30;
    if (inj_en) begin
      selected = -1;
      for (int k = 0; k < 8; k++) begin
        lead = wrap(ring_phase + lead_offset - k * 8192);
        if (lead == 0) begin
          snap[k] = tie;
          tie = ~tie;
        end else begin
          snap[k] = (lead > 0);
        end
        if (sel[k]) selected = k;
      end
      if (!$onehot(sel)) begin
        $display("ERROR: sel %b is not one-hot at %0t", sel, $time);
        errors++;
      end
      lead = wrap(ring_phase - selected * 8192);
      if (lead < 0) lead = -lead;
      if (lead > worst_lead) worst_lead = lead;
      pulses++;
      ring_phase = wrap(ring_phase + int'(fcw[15:0]));
    end
  end

  // CODE TIMING
  always @(band or fine or str or inj_en)
    if (rst_n && refb) begin
      $display("ERROR: a code or inj_en moved while refb was high at %0t", $time);
      errors++;
    end

  task automatic check_known(input string where);
    // A reduction XOR is unknown when any bit is, whatever the width.
    if ((^{band, fine, str, inj_en, seld, ref_en, lock, lol, lor, cal_fail,
           test_done, test_pass}) === 1'bx) begin
      $display("ERROR: %s: unknown output %b %b %b %b %b %b %b %b %b %b %b %b",
               where, band, fine, str, inj_en, seld, ref_en, lock, lol, lor, cal_fail, test_done, test_pass);
      errors++;
    end
  endtask

  // ONE WORD
  // Starts from disabled, enables injection and tracks for the given number of
  // periods. Returns the lowest and highest code seen after the first tracking edge.
  task automatic run_word(input int word, input int offset, input int periods,
                          output int low, output int high);
    enable = 1'b0;
    @(posedge refb);
    @(posedge refb);
    fcw = 21'(word);
    register_write(3'd1, fcw);
    repeat (20) @(posedge refb);
    lead_offset = offset;
    ring_phase = 0;
    worst_lead = 0;
    pulses = 0;
    @(posedge refb);
    #700 enable = 1'b1;
    @(posedge inj_en);
    @(posedge refb);
    #1;
    low = dut.code;
    high = dut.code;
    repeat (periods) begin
      @(posedge refb);
      #1;
      if (dut.code < low) low = dut.code;
      if (dut.code > high) high = dut.code;
      if (!$onehot(seld)) begin
        $display("ERROR: seld %b is not one-hot", seld);
        errors++;
      end
    end
  endtask

  initial begin
    int  low;
    int  high;
    time seen;
    time risen;
    int  code_before;

    // RESET
    #10 rst_n = 1'b0;
    #1;
    check_known("under reset");
    if (band != 5'd12 || fine != 8'd128 || str != 4'd8 || inj_en || seld != 8'd1
        || lock || lol || lor || cal_fail || !ref_en) begin
      $display("ERROR: reset gave band %0d fine %0d str %0d inj_en %b seld %b",
               band, fine, str, inj_en, seld);
      errors++;
    end
    #(3 * Period) rst_n = 1'b1;

    // CODES FROM THE REGISTER PORT
    register_write(3'd3, {5'd7, 8'd40});
    register_write(3'd2, {1'b1, 3'd3, 4'd3});
    repeat (20) @(posedge refb);
    @(negedge refb);
    #1;
    if (band != 5'd7 || fine != 8'd40 || str != 4'd3) begin
      $display("ERROR: register codes did not reach the outputs");
      errors++;
    end
    register_write(3'd3, {5'd12, 8'd128});
    register_write(3'd2, {1'b1, 3'd3, 4'd8});
    repeat (20) @(posedge refb);
    if (band != 5'd12 || str != 4'd8) begin
      $display("ERROR: codes did not follow the register");
      errors++;
    end

    // READ-BACK
    @(negedge pclk);
    address = 3'd3;
    #1;
    if (read_data != {8'd0, 5'd12, 8'd128}) begin
      $display("ERROR: CODES read back %h", read_data);
      errors++;
    end
    address = 3'd1;
    #1;
    if (read_data != fcw_preset) begin
      $display("ERROR: FCW read back %h", read_data);
      errors++;
    end
    address = 3'd4;
    #1;
    if (read_data != 21'd0) begin
      $display("ERROR: STATUS read back %b with nothing flagged", read_data[6:0]);
      errors++;
    end
    @(posedge refb);

    // INJECTION ENABLE TIMING
    #300 enable = 1'b1;
    seen = $time;
    @(posedge inj_en);
    risen = $time;
    if (risen != seen + Period / 2 - 300) begin
      $display("ERROR: inj_en rose %0t after enable, expected %0t",
               risen - seen, Period / 2 - 300);
      errors++;
    end
    @(posedge refb);
    #300 enable = 1'b0;
    seen = $time;
    @(negedge inj_en);
    if ($time != seen + Period / 2 - 300) begin
      $display("ERROR: inj_en fell %0t after enable went low", $time - seen);
      errors++;
    end
    check_known("after enable");
    $display("inj_en follows enable on the next falling edge of refb");

    // INTEGER MODE, RING EARLY
    run_word(16 << 16, 2000, 40, low, high);
    // 16 periods of pull-in, then two fraction LSBs a period
    if (low != 128 * 64 || high != 128 * 64 + 2 * (40 - 16)) begin
      $display("ERROR: integer mode, ring early: code %.4f to %.4f, expected 128 to %.4f",
               low / 64.0, high / 64.0, 128 + 2 * (40 - 16) / 64.0);
      errors++;
    end
    if (seld != 8'd1) begin
      $display("ERROR: integer mode moved the pointer (seld %b)", seld);
      errors++;
    end
    $display("integer mode, ring early: code %.4f to %.4f over 40 periods", low / 64.0, high / 64.0);

    // INTEGER MODE, RING LATE
    run_word(16 << 16, -2000, 40, low, high);
    if (low != 128 * 64 - 2 * (40 - 16) || high != 128 * 64) begin
      $display("ERROR: integer mode, ring late: code %.4f to %.4f", low / 64.0, high / 64.0);
      errors++;
    end

    // FRACTIONAL WORDS, EXACT RING
    // The corrected sign is zero at every edge, so the code must stay put. A pointer
    // or snapshot one period out of step would read the wrong pair and drift.
    for (int i = 0; i < 5; i++) begin
      int word;
      int periods;
      case (i)
        0: begin word = (16 << 16) + 1;     periods = 16400; end
        1: begin word = (16 << 16) + 1024;  periods = 2000;  end
        2: begin word = (16 << 16) + 32768; periods = 200;   end
        3: begin word = (14 << 16) + 43690; periods = 4000;  end
        default: begin word = (17 << 16) + 65535; periods = 4000; end
      endcase
      run_word(word, 0, periods, low, high);
      $display("word %.6f, exact ring: code %.4f to %.4f, pulse within %.3f eighth of the ideal",
               word / 65536.0, low / 64.0, high / 64.0, worst_lead / 8192.0);
      // one integrator step, two fraction LSBs, either way
      if (low < 128 * 64 - 2 || high > 128 * 64 + 2) begin
        $display("ERROR: code wandered at word %.6f", word / 65536.0);
        errors++;
      end
      if (worst_lead >= 8192) begin
        $display("ERROR: pulse landed a whole eighth or more from the ideal phase");
        errors++;
      end
    end

    // TRACKING STOPS WITH ENABLE
    enable = 1'b0;
    @(posedge refb);
    @(posedge refb);
    #1;
    code_before = dut.code;
    if (fine != 8'd128 || code_before != 128 * 64 || inj_en) begin
      $display("ERROR: disable did not reload the preset");
      errors++;
    end

    if (errors == 0) $display("PASS tb_ricochet_ctrl");
    else $display("FAIL tb_ricochet_ctrl: %0d errors", errors);
    $finish;
  end

endmodule
