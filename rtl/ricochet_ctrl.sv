// Control logic of the injection-locked ring: reference, pre1, clk_div and pclk domains.

`timescale 1ps/1ps

module ricochet_ctrl (
  input  logic        refb,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        pre1,
  input  logic [1:0]  spre,
  input  logic [7:0]  snap,

  // register port
  input  logic        pclk,
  input  logic        write,
  input  logic [2:0]  address,
  input  logic [20:0] write_data,
  output logic [20:0] read_data,

  // register reset values and bench controls
  input  logic [3:0]  ctrl_preset,      // soft reset, start self-test, manual, enable
  input  logic [20:0] fcw_preset,
  input  logic [7:0]  strength_preset,  // override on, interval, target
  input  logic [12:0] codes_preset,     // band, fine
  input  logic        track_enable,
  input  logic [2:0]  pointer_preset,

  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  str,
  output logic        inj_en,
  output logic [7:0]  seld,
  output logic        ref_en,
  output logic        clk_div,
  output logic        lock,
  output logic        lol,
  output logic        lor,
  output logic        freq_err,
  output logic        cal_fail,
  output logic        test_done,
  output logic        test_pass
);

  logic [3:0]         ctrl;
  logic [20:0]        fcw;
  logic [7:0]         strength;
  logic [12:0]        codes;
  logic               fcw_written;
  logic               soft_reset;
  logic               running;
  logic [4:0]         rise_gray;
  logic [4:0]         fall_gray;
  logic [2:0]         eighth;
  logic [9:0]         period_eighths;
  logic               period_valid;
  logic [1:0]         hold_sync;
  logic               hold;
  logic               pointer_run;
  logic [2:0]         pointer_start;
  logic [15:0]        frac;
  logic [2:0]         m;
  logic signed [2:0]  y;
  logic signed [14:0] residue;
  logic signed [1:0]  residue_sign;
  logic [2:0]         pointer;
  logic [2:0]         pointer_last;     // pointer of the pulse that the snapshot saw
  logic signed [14:0] residue_last;
  logic signed [1:0]  residue_sign_last;
  logic [7:0]         fine_command;
  logic [7:0]         fine_track;
  logic [13:0]        code;
  logic               tracking;
  logic               tracker_load;
  logic               judge;
  logic               loss;
  logic               force_error;
  logic               detune;
  logic [1:0]         force_error_sync;
  logic [1:0]         detune_sync;
  logic               lock_judged;
  logic               other_half;
  logic               relabel;
  logic [3:0]         table_reset;

  // REGISTERS
  reg_block registers (
    .pclk            (pclk),
    .refb            (refb),
    .rst_n           (rst_n),
    .write           (write),
    .address         (address),
    .write_data      (write_data),
    .read_data       (read_data),
    .ctrl_preset     (ctrl_preset),
    .fcw_preset      (fcw_preset),
    .strength_preset (strength_preset),
    .codes_preset    (codes_preset),
    .band            (band),
    .fine            (fine),
    .status          ({test_pass, test_done, cal_fail, freq_err, lor, lol, lock}),
    .ctrl            (ctrl),
    .fcw             (fcw),
    .strength        (strength),
    .codes           (codes),
    .fcw_written     (fcw_written),
    .soft_reset      (soft_reset)
  );

  assign running = enable && ctrl[0];

  // PRE1 DOMAIN
  pre_counter counter (
    .pre1      (pre1),
    .rst_n     (rst_n),
    .rise_gray (rise_gray),
    .fall_gray (fall_gray),
    .clk_div   (clk_div)
  );

  watchdog guard (
    .refb  (refb),
    .pre1  (pre1),
    .rst_n (rst_n),
    .flag  (lor)
  );

  // HOLD
  // Set at once by the watchdog's flag and released on the second falling edge of refb after
  // the flag clears. The flag sets the hold through the OR, because a flop with both an
  // asynchronous set and a reset does not pass read_slang.
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n)
      hold_sync <= '0;
    else
      hold_sync <= {hold_sync[0], lor};
  end

  assign hold = lor || hold_sync != 2'b00;

  // PHASE DETECTOR
  phase_detector detector (
    .refb           (refb),
    .rst_n          (rst_n),
    .hold           (hold),
    .rise_gray      (rise_gray),
    .fall_gray      (fall_gray),
    .spre           (spre),
    .snap           (snap),
    .eighth         (eighth),
    .period_eighths (period_eighths),
    .valid          (period_valid)
  );

  // SEQUENCER
  strength_table reset_lookup (.band (codes_preset[12:8]), .target (table_reset));

  sequencer control (
    .refb           (refb),
    .rst_n          (rst_n),
    .enable         (running),
    .manual         (ctrl[1]),
    .restart        (fcw_written || soft_reset),
    .hold           (hold),
    .fcw            (fcw),
    .manual_reset   (ctrl_preset[1]),
    .band_reset     (codes_preset[12:8]),
    .fine_reset     (codes_preset[7:0]),
    .str_reset      (strength_preset[7] ? strength_preset[3:0] : table_reset),
    .band_preset    (codes[12:8]),
    .fine_preset    (codes[7:0]),
    .str_preset     (strength[3:0]),
    .str_override   (strength[7]),
    .interval       (strength[6:4]),
    .track_enable   (track_enable),
    .pointer_preset (pointer_preset),
    .period_eighths (period_eighths),
    .period_valid   (period_valid),
    .eighth         (eighth),
    .locked         (lock),
    .loss           (loss),
    .detune         (detune_sync[1]),
    .fine_track     (fine_track),
    .band           (band),
    .fine           (fine),
    .str            (str),
    .inj_en         (inj_en),
    .pointer_run    (pointer_run),
    .pointer_start  (pointer_start),
    .fine_command   (fine_command),
    .tracking       (tracking),
    .tracker_load   (tracker_load),
    .judge          (judge),
    .cal_fail       (cal_fail)
  );

  // MASH AND POINTER
  // A word written in manual mode reaches the MASH while the pointer runs on.
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n)
      frac <= '0;
    else if (!pointer_run || fcw_written)
      frac <= fcw[15:0];
  end

  mash11 mash (
    .clk          (refb),
    .rst_n        (rst_n),
    .clear        (!pointer_run),
    .advance      (pointer_run),
    .frac         (frac),
    .m            (m),
    .y            (y),
    .residue      (residue),
    .residue_sign (residue_sign)
  );

  inj_pointer selector (
    .clk     (refb),
    .rst_n   (rst_n),
    .clear   (!pointer_run),
    .preset  (pointer_preset),
    .start   (pointer_start),
    .advance (pointer_run),
    .m       (m),
    .y       (y),
    .relabel (relabel),
    .pointer (pointer),
    .seld    (seld)
  );

  // SNAPSHOT ALIGNMENT
  // Between a rising edge of refb and the next tsam the snapshot holds the decision
  // of the previous pulse, which was taken on the pointer of one update earlier.
  always_ff @(posedge refb or negedge rst_n) begin
    if (!rst_n) begin
      pointer_last      <= '0;
      residue_last      <= '0;
      residue_sign_last <= '0;
    end else begin
      pointer_last      <= pointer;
      residue_last      <= residue;
      residue_sign_last <= residue_sign;
    end
  end

  // TRACKING FILTER
  // The tracker holds while the ring lies nearer the pair's other crossing, where its sign
  // bit would push against the injection.
  fll_track tracker (
    .clk          (refb),
    .rst_n        (rst_n),
    .load         (tracker_load),
    .preset       (fine_command),
    .track        (tracking && !other_half),
    .early        (snap[pointer_last]),
    .residue_sign (residue_sign_last),
    .code         (code),
    .fine         (fine_track)
  );

  // LOCK
  // The hold clears lock at once, because no refb edge follows a lost reference.
  lock_detect judge_lock (
    .refb       (refb),
    .rst_n      (rst_n),
    .run        (judge && !hold),
    .inject     (inj_en),
    .eighth     (eighth),
    .pointer    (pointer_last),
    .residue    (residue_last),
    .lock       (lock_judged),
    .loss       (loss),
    .other_half (other_half),
    .relabel    (relabel)
  );

  assign lock = lock_judged && !hold;

  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n)
      lol <= 1'b0;
    else if (loss)
      lol <= 1'b1;
    else if (lock || !running)
      lol <= 1'b0;
  end

  // FREQUENCY MONITOR
  freq_monitor monitor (
    .refb           (refb),
    .rst_n          (rst_n),
    .run            (running && !hold),
    .fcw            (fcw),
    .force_error    (force_error_sync[1]),
    .period_eighths (period_eighths),
    .valid          (period_valid),
    .error          (freq_err)
  );

  // SELF-TEST
  // Its requests cross from clk_div into the reference domain through two flops each.
  always_ff @(negedge refb or negedge rst_n) begin
    if (!rst_n) begin
      force_error_sync <= '0;
      detune_sync      <= '0;
    end else begin
      force_error_sync <= {force_error_sync[0], force_error};
      detune_sync      <= {detune_sync[0], detune};
    end
  end

  self_test tester (
    .clk_div     (clk_div),
    .refb        (refb),
    .rst_n       (rst_n),
    .start       (ctrl[2]),
    .cal_fail    (cal_fail),
    .lock        (lock),
    .lol         (lol),
    .lor         (lor),
    .freq_err    (freq_err),
    .force_error (force_error),
    .detune      (detune),
    .ref_en      (ref_en),
    .done        (test_done),
    .pass        (test_pass)
  );

endmodule
