`timescale 1ps/1ps

// plusargs: +manual=1 +band=10 +fine=100 +pointer=3 +track=0 +fcw=16.0
// plusargs: +manual=1 +band=23 +fine=7 +str=5 +pointer=6 +track=1 +fcw=1049600
// plusargs: +manual=1 +band=3 +fine=250 +str=-1
module tb_loop_logic;

  localparam int Period = 4000;

  logic refb = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic pre1 = 1'b0;
  logic spre0 = 1'b0;
  logic spre1 = 1'b0;
  logic [7:0] snap = 8'hff;
  logic [4:0] band;
  logic [7:0] fine;
  logic [3:0] str;
  logic [7:0] seld;
  logic inj_en, ref_en, clk_div, lock, lol, lor, freq_err, cal_fail, test_done, test_pass;

  int errors = 0;

  loop_logic dut (
    .refb (refb), .rst_n (rst_n), .enable (enable), .pre1 (pre1), .spre0 (spre0), .spre1 (spre1),
    .snap0 (snap[0]), .snap1 (snap[1]), .snap2 (snap[2]), .snap3 (snap[3]),
    .snap4 (snap[4]), .snap5 (snap[5]), .snap6 (snap[6]), .snap7 (snap[7]),
    .band0 (band[0]), .band1 (band[1]), .band2 (band[2]), .band3 (band[3]), .band4 (band[4]),
    .fine0 (fine[0]), .fine1 (fine[1]), .fine2 (fine[2]), .fine3 (fine[3]),
    .fine4 (fine[4]), .fine5 (fine[5]), .fine6 (fine[6]), .fine7 (fine[7]),
    .str0 (str[0]), .str1 (str[1]), .str2 (str[2]), .str3 (str[3]),
    .inj_en (inj_en),
    .seld0 (seld[0]), .seld1 (seld[1]), .seld2 (seld[2]), .seld3 (seld[3]),
    .seld4 (seld[4]), .seld5 (seld[5]), .seld6 (seld[6]), .seld7 (seld[7]),
    .ref_en (ref_en), .clk_div (clk_div), .lock (lock), .lol (lol), .lor (lor),
    .freq_err (freq_err), .cal_fail (cal_fail), .test_done (test_done), .test_pass (test_pass)
  );

  always #(Period / 2) refb = ~refb;

  // Four pre1 cycles a reference period, as at word 16.
  always #500 pre1 = ~pre1;

  function automatic logic [3:0] table_entry(input int b);
    if (b <= 4)  return 4'd1;
    if (b <= 14) return 4'd2;
    return 4'd1;
  endfunction

  task automatic check(input logic condition, input string text);
    if (!condition) begin
      $display("ERROR: %s", text);
      errors++;
    end
  endtask

  initial begin
    int   band_arg = 12;
    int   fine_arg = 128;
    int   str_arg = -1;
    int   pointer_arg = 0;
    int   track_arg = 1;
    logic [3:0] str_expected;
    logic [7:0] fine_start;
    time  seen;

    void'($value$plusargs("band=%d", band_arg));
    void'($value$plusargs("fine=%d", fine_arg));
    void'($value$plusargs("str=%d", str_arg));
    void'($value$plusargs("pointer=%d", pointer_arg));
    void'($value$plusargs("track=%d", track_arg));
    str_expected = (str_arg < 0) ? table_entry(band_arg) : 4'(str_arg);

    // CODES FROM THE BOOT PULSE
    #1;
    check((^{band, fine, str, inj_en, seld, ref_en, clk_div, lock, lol, lor, freq_err,
             cal_fail, test_done, test_pass}) !== 1'bx, "unknown output after the boot pulse");
    check(band == band_arg && fine == fine_arg && str == str_expected,
          $sformatf("boot codes band %0d fine %0d str %0d", band, fine, str));
    check(seld == 8'd1 << pointer_arg, $sformatf("boot select %b", seld));
    check(!inj_en && ref_en && !lor && !cal_fail, "boot status");

    // INJECTION GATE
    #(3 * Period + 700);
    enable = 1'b1;
    seen = $time;
    @(posedge inj_en);
    check(refb == 1'b0 && $time - seen < Period, "inj_en did not rise on the next falling edge");
    fine_start = fine;

    // The snapshot reads early on every pair, so a tracking fine code must climb.
    repeat (200) @(posedge refb);
    if (track_arg != 0)
      check(fine > fine_start, $sformatf("fine did not track (%0d to %0d)", fine_start, fine));
    else
      check(fine == fine_start, $sformatf("fine moved with tracking off (%0d to %0d)", fine_start, fine));
    check(band == band_arg && str == str_expected, "band or strength moved in manual mode");
    check(!lor, "watchdog flag with the reference running");

    #700 enable = 1'b0;
    @(negedge inj_en);
    check(refb == 1'b0, "inj_en did not fall on a falling edge");

    if (errors == 0) $display("PASS tb_loop_logic");
    else $display("FAIL tb_loop_logic: %0d errors", errors);
    $finish;
  end

endmodule
