// plusargs: +word=1048576 +home=10 +error=40 +slope=4 +first=7526 +second=7212 +last=108
// plusargs: +word=1179648 +home=3 +error=-60 +slope=8 +first=8749 +second=8994 +last=143
// plusargs: +word=917504 +home=25 +error=26 +slope=2 +first=7248 +second=6835 +last=102
`timescale 1ps/1ps

module tb_sequencer_fll;

  // CASE
  // The ring's 32-period count is rate / 2, with rate in 1/64 of an eighth a period:
  // 2 (target - error) at the home band and fine 128, 128 counts a band and slope / 2
  // counts a fine code. Expected FLL states are in 1/64 of a fine code.
  int word = 32'h100000;
  int home = 10;
  int error0 = 40;
  int slope = 4;
  int first = 0;
  int second = 0;
  int last = 0;
  int errors = 0;

  // DUT PORTS
  logic        refb = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        manual = 1'b0;
  logic        restart = 1'b0;
  logic        hold = 1'b0;
  logic [20:0] fcw;
  logic        manual_reset = 1'b0;
  logic [4:0]  band_reset = 5'd16;
  logic [7:0]  fine_reset = 8'd128;
  logic [3:0]  str_reset = '0;
  logic [4:0]  band_preset = 5'd16;
  logic [7:0]  fine_preset = 8'd128;
  logic [3:0]  str_preset = '0;
  logic        str_override = 1'b0;
  logic [2:0]  interval = '0;
  logic        track_enable = 1'b0;
  logic [2:0]  pointer_preset = '0;
  logic [9:0]  period_eighths = '0;
  logic        period_valid = 1'b0;
  logic [2:0]  eighth = '0;
  logic        locked = 1'b0;
  logic        loss = 1'b0;
  logic        detune = 1'b0;
  logic [7:0]  fine_track = '0;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [3:0]  str;
  logic        inj_en;
  logic        pointer_run;
  logic [2:0]  pointer_start;
  logic [7:0]  fine_command;
  logic        tracking;
  logic        tracker_load;
  logic        judge;
  logic        cal_fail;

  sequencer dut (.*);

  // RING
  longint phase = 0;
  longint rate;

  always @(posedge refb) begin
    rate = 2 * ((word >>> 8) - error0) + 256 * (home - int'(band)) + slope * (128 - int'(fine));
    period_eighths <= 10'((phase + rate) / 64 - phase / 64);
    phase = phase + rate;
    period_valid <= rst_n;
  end

  always #2000 refb = ~refb;

  // FLL UPDATES
  int states[$];

  always @(negedge refb)
    if (dut.state == dut.Settle && dut.window_done) begin
      #1;
      states.push_back({fine_command, dut.fine_fraction});
    end

  task automatic expect_value(input string what, input int value, input int expected);
    if (value != expected) begin
      $display("ERROR: %s %0d (%.4f), expected %0d (%.4f)", what, value, value / 64.0, expected, expected / 64.0);
      errors++;
    end
  endtask

  initial begin
    void'($value$plusargs("word=%d", word));
    void'($value$plusargs("home=%d", home));
    void'($value$plusargs("error=%d", error0));
    void'($value$plusargs("slope=%d", slope));
    void'($value$plusargs("first=%d", first));
    void'($value$plusargs("second=%d", second));
    void'($value$plusargs("last=%d", last));
    fcw = 21'(word);

    #1000 rst_n = 1'b0;
    #8000 rst_n = 1'b1;
    enable = 1'b1;

    wait (dut.state == dut.Align || dut.state == dut.Fail);
    #100;
    $display("band %0d, %0d FLL updates", band, states.size());
    foreach (states[i])
      $display("update %0d: fine %.4f", i + 1, states[i] / 64.0);
    if (cal_fail) begin
      $display("ERROR: cal_fail rose");
      errors++;
    end
    expect_value("band", band, home);
    expect_value("updates", states.size(), 12);
    if (states.size() >= 2) begin
      expect_value("first update", states[0], first);
      expect_value("second update", states[1], second);
      expect_value("last code", states[$] >> 6, last);
    end

    if (errors == 0) $display("PASS tb_sequencer_fll");
    else $display("FAIL tb_sequencer_fll: %0d errors", errors);
    $finish;
  end

  initial begin
    #100e6;
    $display("FAIL tb_sequencer_fll: no FLL end within 100 us");
    $finish;
  end

endmodule
