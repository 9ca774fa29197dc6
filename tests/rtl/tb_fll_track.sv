`timescale 1ps/1ps

module tb_fll_track;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              load = 1'b0;
  logic       [7:0]  preset = 8'd128;
  logic              track = 1'b0;
  logic              early = 1'b0;
  logic signed [1:0] residue_sign = 2'sd0;
  logic       [13:0] code;
  logic       [7:0]  fine;

  // second tracker that never sees the residue
  logic       [13:0] plain_code;
  logic       [7:0]  plain_fine;

  // MASH at word 16 + 2^-16
  logic               mash_advance = 1'b0;
  logic               mash_clear = 1'b0;
  logic        [2:0]  m;
  logic signed [2:0]  y;
  logic signed [14:0] residue;
  logic signed [1:0]  mash_sign;

  int errors = 0;

  fll_track dut (.*);

  fll_track plain (
    .clk (clk), .rst_n (rst_n), .load (load), .preset (preset), .track (track),
    .early (early), .residue_sign (2'sd0), .code (plain_code), .fine (plain_fine)
  );

  mash11 mash (
    .clk (clk), .rst_n (rst_n), .clear (mash_clear), .advance (mash_advance),
    .frac (16'd1), .m (m), .y (y), .residue (residue), .residue_sign (mash_sign)
  );

  task automatic tick();
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  endtask

  task automatic expect_code(input int value, input string where);
    if (code != 14'(value)) begin
      $display("ERROR: %s: code %0d (%.4f), expected %0d (%.4f)",
               where, code, code / 64.0, value, value / 64.0);
      errors++;
    end
  endtask

  task automatic preset_to(input int value);
    preset = 8'(value);
    load = 1'b1;
    tick();
    load = 1'b0;
  endtask

  initial begin
    int     sum;
    int     start;
    int     low;
    int     high;
    int     plain_low;
    int     plain_high;
    longint phase;
    longint steps;
    longint lead;

    // RESET AND PRESET LOAD
    #10 rst_n = 1'b0;
    #10;
    if (fine !== 8'd128) begin
      $display("ERROR: fine %0d after reset, expected 128", fine);
      errors++;
    end
    #100 rst_n = 1'b1;
    preset_to(100);
    expect_code(100 * 64, "preset load");
    if (fine != 8'd100) begin
      $display("ERROR: fine %0d after preset load, expected 100", fine);
      errors++;
    end

    // PULL-IN, DIRECTION AND STEP SIZE
    track = 1'b1;
    early = 1'b1;
    for (int i = 1; i <= 16; i++) begin
      tick();
      expect_code(100 * 64, "pull-in");
    end
    for (int i = 1; i <= 32; i++) begin
      tick();
      expect_code(100 * 64 + 2 * i, "early step");
    end
    early = 1'b0;
    for (int i = 1; i <= 64; i++) begin
      tick();
      expect_code(101 * 64 - 2 * i, "late step");
    end
    $display("the code holds for 16 periods, then early raises and late lowers it by 2/64 per period");

    // HOLD WHEN NOT TRACKING
    track = 1'b0;
    repeat (10) tick();
    expect_code(99 * 64, "hold");

    // PULL-IN RESTARTS ON A LOAD
    preset_to(100);
    track = 1'b1;
    for (int i = 1; i <= 17; i++) begin
      tick();
      expect_code(i <= 16 ? 100 * 64 : 100 * 64 - 2, "pull-in after a load");
    end
    track = 1'b0;

    // DITHER MEAN
    for (int fraction = 2; fraction < 64; fraction += 6) begin
      preset_to(100);
      track = 1'b1;
      early = 1'b1;
      repeat (16 + fraction / 2) tick();
      track = 1'b0;
      sum = 0;
      tick();
      for (int i = 0; i < 64; i++) begin
        sum += fine;
        if (fine != 8'd100 && fine != 8'd101) begin
          $display("ERROR: dither gave fine %0d around 100 + %0d/64", fine, fraction);
          errors++;
        end
        tick();
      end
      if (sum != 64 * 100 + fraction) begin
        $display("ERROR: dither mean %.5f, expected %.5f", sum / 64.0, 100 + fraction / 64.0);
        errors++;
      end
    end
    $display("dither mean equals the code over 64 periods for every fraction tried");

    // SATURATION
    preset_to(255);
    track = 1'b1;
    early = 1'b1;
    repeat (200) begin
      tick();
      if (fine != 8'd255 || code != 14'(255 * 64)) begin
        $display("ERROR: top saturation: code %0d fine %0d", code, fine);
        errors++;
      end
    end
    preset_to(0);
    early = 1'b0;
    repeat (200) begin
      tick();
      if (fine != 8'd0 || code != 14'd0) begin
        $display("ERROR: bottom saturation: code %0d fine %0d", code, fine);
        errors++;
      end
    end
    $display("code saturates at 0 and 255");

    // RESIDUE CORRECTION AT 16 + 2^-16
    // The early or late sign comes from a ring at exactly the right frequency: its
    // lead on the selected pair is the ideal phase minus the sum of the steps. Both
    // trackers integrate the same sign for one whole pattern (16384 periods).
    preset_to(128);
    mash_clear = 1'b1;
    tick();
    mash_clear = 1'b0;
    mash_advance = 1'b1;
    track = 1'b0;
    phase = 0;
    steps = 0;
    start = 128 * 64;
    low = start;
    high = start;
    plain_low = start;
    plain_high = start;
    for (int n = 1; n <= 16384 + 64; n++) begin
      #1;
      steps += y;
      tick();
      phase += 1;
      lead = phase - 8192 * steps;
      if (lead > 0) early = 1'b1;
      else if (lead < 0) early = 1'b0;
      else early = ~early;
      residue_sign = mash_sign;
      track = 1'b1;
      if (n > 1) begin
        if (code < low) low = code;
        if (code > high) high = code;
        if (plain_code < plain_low) plain_low = plain_code;
        if (plain_code > plain_high) plain_high = plain_code;
      end
    end
    $display("corrected tracker: code %.4f to %.4f (start 128)", low / 64.0, high / 64.0);
    $display("uncorrected tracker: code %.4f to %.4f (start 128)", plain_low / 64.0, plain_high / 64.0);
    // one period's largest step, a corrected sign of 2 at two LSBs, either way
    if (low < start - 4 || high > start + 4) begin
      $display("ERROR: corrected tracker wandered from 128");
      errors++;
    end

    if (errors == 0) $display("PASS tb_fll_track");
    else $display("FAIL tb_fll_track: %0d errors", errors);
    $finish;
  end

endmodule
