`timescale 1ps/1ps

// d_cosim takes the inputs, then the outputs, in the order declared here, so the
// vectors of the deck's d_cosim instance must follow it.
module loop_logic (
  input  logic refb,
  input  logic rst_n,
  input  logic enable,
  input  logic pre1,
  input  logic spre0, spre1,
  input  logic snap0, snap1, snap2, snap3, snap4, snap5, snap6, snap7,
  output logic band0, band1, band2, band3, band4,
  output logic fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7,
  output logic str0, str1, str2, str3,
  output logic inj_en,
  output logic seld0, seld1, seld2, seld3, seld4, seld5, seld6, seld7,
  output logic ref_en,
  output logic clk_div,
  output logic lock,
  output logic lol,
  output logic lor,
  output logic freq_err,
  output logic cal_fail,
  output logic test_done,
  output logic test_pass
);

  logic [4:0]  band_preset = 5'd12;
  logic [7:0]  fine_preset = 8'd128;
  logic [3:0]  str_preset  = 4'd8;
  logic        str_from_table = 1'b1;
  logic [2:0]  pointer_preset = 3'd0;
  logic        manual = 1'b1;
  logic        track = 1'b1;
  logic        selftest = 1'b0;
  logic [20:0] fcw         = 21'd16 << 16;
  logic        boot_n      = 1'b1;
  logic [4:0]  band;
  logic [7:0]  fine;
  logic [3:0]  str;
  logic [7:0]  seld;
  logic        write;
  logic        write_on = 1'b0;
  logic [12:0] codes_written;
  logic [1:0]  falls = 2'd0;              // falling edges of refb since reset

  // PRESETS FROM PLUSARGS
  // +fcw= takes either a real word (16.015625) or the 21-bit integer (1049600).
  initial begin
    int    value;
    real   word;
    string text;

    if ($value$plusargs("band=%d", value)) band_preset = value[4:0];
    if ($value$plusargs("fine=%d", value)) fine_preset = value[7:0];
    if ($value$plusargs("str=%d", value) && value >= 0) begin
      str_preset     = value[3:0];
      str_from_table = 1'b0;
    end
    if ($value$plusargs("pointer=%d", value)) pointer_preset = value[2:0];
    if ($value$plusargs("manual=%d", value))  manual = (value != 0);
    if ($value$plusargs("track=%d", value))   track = (value != 0);
    if ($value$plusargs("selftest=%d", value)) selftest = (value != 0);
    if ($value$plusargs("write_band=%d", value)) begin
      codes_written = {value[4:0], fine_preset};
      write_on      = 1'b1;
    end
    if ($value$plusargs("fcw=%s", text)) begin
      if (text.len() > 0 && $sscanf(text, "%f", word) == 1 && word < 32.0)
        fcw = $rtoi(word * 65536.0 + 0.5);
      else if ($sscanf(text, "%d", value) == 1)
        fcw = value[20:0];
    end

    // ngspice sets the ports before any process runs, so the reset edge at time zero
    // is lost. This pulse, after every process has started, resets the logic instead, and
    // its codes show the presets from then on.
    #0 boot_n = 1'b0;
    #0 boot_n = 1'b1;
  end

  // CODES WRITE
  // With +write_band, a write is held from the first falling edge of refb after reset to the
  // second, so the register port, which runs on refb here, takes it on one rising edge. The
  // handshake then hands it to the reference domain on the third rising edge after that one.
  always_ff @(negedge refb)
    if (rst_n && boot_n && write_on && falls != 2'd2)
      falls <= falls + 2'd1;

  assign write = write_on && (falls == 2'd1);

  ricochet_ctrl ctrl (
    .refb            (refb),
    .rst_n           (rst_n && boot_n),
    .enable          (enable),
    .pre1            (pre1),
    .spre            ({spre1, spre0}),
    .snap            ({snap7, snap6, snap5, snap4, snap3, snap2, snap1, snap0}),
    .pclk            (refb),
    .write           (write),
    .address         (3'd3),
    .write_data      (21'(codes_written)),
    .read_data       (),
    .ctrl_preset     ({1'b0, selftest, manual, 1'b1}),
    .fcw_preset      (fcw),
    .strength_preset ({!str_from_table, 3'd3, str_preset}),
    .codes_preset    ({band_preset, fine_preset}),
    .track_enable    (track),
    .pointer_preset  (pointer_preset),
    .band            (band),
    .fine            (fine),
    .str             (str),
    .inj_en          (inj_en),
    .seld            (seld),
    .ref_en          (ref_en),
    .clk_div         (clk_div),
    .lock            (lock),
    .lol             (lol),
    .lor             (lor),
    .freq_err        (freq_err),
    .cal_fail        (cal_fail),
    .test_done       (test_done),
    .test_pass       (test_pass)
  );

  assign {band4, band3, band2, band1, band0} = band;
  assign {fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0} = fine;
  assign {str3, str2, str1, str0} = str;
  assign {seld7, seld6, seld5, seld4, seld3, seld2, seld1, seld0} = seld;

endmodule
