`timescale 1ps/1ps

module tb_logic;

  localparam real RefPeriod = 4000.0;     // ps
  localparam real TsamDelay = 60.0;       // refb to tsam
  localparam real DividerDelay = 20.0;    // ph0 to prescaler state

  // CASE
  string case_name = "lock";
  string corner = "tt";
  real   word = 16.0;
  real   speed = 1.0;
  real   beta_scale = 1.0;
  int    errors = 0;

  // DUT PORTS
  logic        refb;
  logic        rst_n = 1'b1;
  logic        enable = 1'b0;
  logic        pre1 = 1'b0;
  logic [1:0]  spre = 2'd0;
  logic [7:0]  snap = '0;
  logic        pclk = 1'b0;
  logic        write = 1'b0;
  logic [2:0]  address = '0;
  logic [20:0] write_data = '0;
  logic [20:0] read_data;
  logic [3:0]  ctrl_preset = 4'b0001;
  logic [20:0] fcw_preset = 21'd16 << 16;
  logic [7:0]  strength_preset = {1'b0, 3'd3, 4'd0};
  logic [12:0] codes_preset = {5'd0, 8'd0};  // the watchdog's arming count assumes these
  logic        track_enable = 1'b1;
  logic [2:0]  pointer_preset = '0;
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

  ricochet_ctrl dut (.*);

  function automatic void fail(input string text);
    $display("ERROR: %s at %0.3f us", text, $realtime / 1e6);
    errors++;
  endfunction

  // RING MODEL
  // Period linear in the codes, base + band step * band + fine step * fine, as in the
  // loop model that the model bench fits to the transistor ring at each corner (ps).
  // At tt that is 1.92 GHz at band 31 fine 255 and 1.29 MHz per fine code near 4 GHz.
  // Phase is in ring cycles.
  real theta_base = 0.0;
  real time_base = 0.0;
  real frequency = 0.0;                   // cycles per ps
  real detune = 1.0;
  real period_base = 119.115;
  real band_step = 12.297;
  real fine_step = 0.080548;

  function automatic real ring_frequency(input int b, input int f);
    return speed * detune / (period_base + band_step * b + fine_step * f);
  endfunction

  function automatic real theta_at(input real t);
    return theta_base + frequency * (t - time_base);
  endfunction

  task automatic retune();
    theta_base = theta_at($realtime);
    time_base  = $realtime;
    frequency  = ring_frequency(band, fine);
  endtask

  always @(band or fine) retune();

  // Drift of the ring's speed, for a ring that nothing can hold. It moves faster than
  // the tracker slews (about 5 MHz/us), so without injection the loop never locks.
  real drift_per_us = 0.0;

  initial forever begin
    #(100e3);
    if (drift_per_us != 0.0) begin
      detune = detune + drift_per_us * 0.1;
      retune();
    end
  end

  // Beta against strength from the kick bench on transistors, read as the chord 9 to 17 ps
  // before tsam: ss at 125 C on band 3, tt at 125 C on band 7, ff at -40 C on band 23.
  function automatic real beta_of(input int code);
    real ss_beta [16] = '{0.0, 0.037, 0.046, 0.050, 0.058, 0.062, 0.069, 0.074,
                          0.086, 0.094, 0.106, 0.116, 0.131, 0.141, 0.153, 0.159};
    real tt_beta [16] = '{0.0, 0.094, 0.107, 0.114, 0.125, 0.130, 0.140, 0.144,
                          0.155, 0.158, 0.164, 0.166, 0.172, 0.176, 0.181, 0.178};
    real ff_beta [16] = '{0.0, 0.148, 0.150, 0.150, 0.151, 0.150, 0.150, 0.149,
                          0.149, 0.148, 0.148, 0.147, 0.147, 0.146, 0.147, 0.146};
    if (code <= 0 || code > 15)
      return 0.0;
    if (corner == "ss")
      return beta_scale * ss_beta[code];
    if (corner == "ff")
      return beta_scale * ff_beta[code];
    return beta_scale * tt_beta[code];
  endfunction

  // KICK TABLE
  // The saturated kick in ps against the error at the loop bench's preset, from the lock point
  // out to the unstable zero on each side, as distances and kicks on the early and late sides.
  // tt is the design review's measured kick at tt (X2, X3): early peak 2.5 ps, late 1.60 ps at
  // 19 ps, 1.37 at 29 and 0.93 at 40, zeros 67 ps early and 59 ps late. ss takes the review's
  // ss kicks (3.0 ps early, 1.86, 1.70 and 1.15 late) on the same zeros, which X2 measured at tt
  // and ss. Run LF (commit 7b07347) gives the early kick at 30 ps: 1.28, 1.59 and 1.57 ps at tt,
  // ss and ff. ff has no late curve, no early peak and no zeros of its own, so it takes tt's
  // late side and zeros and 1.57 ps early. Each peak is held from the zero out to 19 ps.
  localparam real TablePeriod = 250.0;    // ps, ring period of the measurement (word 16)

  function automatic real kick_table(input real error_ps);
    real early_at [4] = '{0.0, 19.0, 30.0, 67.0};
    real late_at  [5] = '{0.0, 19.0, 29.0, 40.0, 59.0};
    real early [4];
    real late [5];
    real distance;
    if (corner == "ss") begin
      early = '{3.00, 3.00, 1.59, 0.0};
      late  = '{1.86, 1.86, 1.70, 1.15, 0.0};
    end else if (corner == "ff") begin
      early = '{1.57, 1.57, 1.57, 0.0};
      late  = '{1.60, 1.60, 1.37, 0.93, 0.0};
    end else begin
      early = '{2.50, 2.50, 1.28, 0.0};
      late  = '{1.60, 1.60, 1.37, 0.93, 0.0};
    end
    distance = (error_ps < 0.0) ? -error_ps : error_ps;
    if (error_ps >= 0.0) begin
      for (int i = 1; i < 4; i++)
        if (distance <= early_at[i])
          return early[i - 1] + (early[i] - early[i - 1]) * (distance - early_at[i - 1])
                 / (early_at[i] - early_at[i - 1]);
      return 0.0;
    end
    for (int i = 1; i < 5; i++)
      if (distance <= late_at[i])
        return late[i - 1] + (late[i] - late[i - 1]) * (distance - late_at[i - 1])
               / (late_at[i] - late_at[i - 1]);
    return 0.0;
  endfunction

  // HALF-PERIOD KICK
  // The kick is beta times the error up to the table's saturated kick. Pairs k and k + 4 short
  // the same complementary pair, so the kick repeats every half period: past either unstable
  // zero it pushes the ring on to the pair's other crossing. The error is folded into the half
  // period that starts at the late zero. The window is a fixed fraction of the ring period, so
  // other words read the table at the same fraction of their own period. Phases are in cycles,
  // positive when the ring is early.
  localparam real LateZero = -59.0 / TablePeriod;

  function automatic real fold(input real x);
    return x - 0.5 * $floor((x - LateZero) / 0.5);
  endfunction

  function automatic real kick_of(input real x, input int code);
    real folded;
    real kick;
    real limit;
    folded = fold(x);
    kick = -beta_of(code) * folded;
    limit = kick_table(folded * TablePeriod) / TablePeriod;
    if (kick > limit) kick = limit;
    if (kick < -limit) kick = -limit;
    return kick;
  endfunction

  function automatic real wrap(input real x);
    real folded;
    folded = x - $floor(x);
    return (folded > 0.5) ? folded - 1.0 : folded;
  endfunction

  // DIVIDER
  // pre1 follows the count of ph0 rising edges (integer crossings of the phase) one
  // divider delay late: high for counts 2 and 3 modulo 4.
  initial begin
    real th;
    real target;
    real wait_ps;
    forever begin
      th = theta_at($realtime);
      target = 2.0 * ($floor(th / 2.0) + 1.0);
      wait_ps = (target - th) / frequency;
      if (wait_ps < 1.0) wait_ps = 1.0;
      #(wait_ps);
      th = theta_at($realtime);
      if (th >= target - 1e-9)
        pre1 <= #(DividerDelay) ((int'($floor(th + 1e-9)) % 4) >= 2);
    end
  end

  // REFERENCE
  logic ref_clock = 1'b0;
  logic ref_running = 1'b1;
  real  last_ref_rise = 0.0;

  assign refb = ref_clock & ref_en;

  initial begin
    #(RefPeriod);
    forever begin
      wait (ref_running);
      ref_clock = 1'b1;
      last_ref_rise = $realtime;
      #(RefPeriod / 2);
      ref_clock = 1'b0;
      #(RefPeriod / 2);
    end
  end

  always #5000 pclk = ~pclk;

  // RETIME, SAMPLER AND INJECTION
  logic [7:0] sel = 8'd1;
  int         pulses = 0;
  logic       checking = 1'b0;            // from the end of reset
  logic       first_pulse = 1'b1;
  real        align_worst = 0.0;          // cycles, first pulse after injection starts
  real        last_error = 0.0;           // cycles, positive when early
  real        ideal = 0.0;
  real        deviation_low = 0.0;
  real        deviation_high = 0.0;
  real        measure_theta = 0.0;
  int         measure_periods = 0;
  logic       measuring = 1'b0;

  always @(negedge refb) sel <= seld;

  // DISPLACEMENT
  // Once armed, the ring is moved on the first falling edge of refb with injection on, so that
  // the next pulse finds it displace_ps late of its pair's crossing. The falling edge lies half a
  // period from every count and sample, so the logic reads the move as a phase step.
  real  displace_ps = 0.0;
  logic displace_armed = 1'b0;
  logic displaced_pulse = 1'b0;
  real  displaced_at = -1.0;
  logic last_other = 1'b0;                // the last pulse kicked from past an unstable zero

  always @(negedge refb) begin
    real th_next;
    int  pair;
    #1;
    if (displace_armed && inj_en) begin
      pair = -1;
      for (int k = 0; k < 8; k++)
        if (seld[k]) pair = k;
      th_next = theta_at(last_ref_rise + RefPeriod + TsamDelay);
      $display("NOTE: ring moved from %0.1f ps to %0.1f ps of pair %0d", wrap(th_next - pair / 8.0) / frequency,
               -displace_ps, pair);
      theta_base = theta_base + wrap(pair / 8.0 - displace_ps * frequency - th_next);
      displace_armed = 1'b0;
      displaced_pulse = 1'b1;
      displaced_at = $realtime;
    end
  end

  // TRACKER AGAINST INJECTION
  // Updates of the tracker's integrator on the sign of a pulse that kicked the ring from past
  // an unstable zero, where its sign pushes against the kick.
  int  against = 0;
  int  relabels = 0;
  real relabel_first = -1.0;

  always @(posedge refb)
    if (dut.tracker.primed && !dut.tracker.load && dut.tracker.track
        && dut.tracker.pulled == dut.tracker.PullIn && last_other)
      against++;

  always @(posedge dut.relabel) begin
    relabels++;
    if (relabel_first < 0.0) relabel_first = $realtime;
  end

  // PHASE DETECTOR CHECK
  // The advance that the logic reads must equal the model's own, in whole eighths,
  // once the band is chosen. During the band search a ring cycle more or less at a
  // band step moves a 32-period count by 0.2%, far below a band step. The three advances
  // after a displacement are left out. The phase detector takes a step of about half a
  // cycle that lands in the last eighth for a count read one cycle high, reads the next
  // advance a cycle low and the one after a cycle high, and the two cancel.
  int tsam_eighths = 0;
  int tsam_eighths_last = 0;
  int count_slips = 0;
  int count_checks = 0;

  always @(negedge refb) begin
    if (checking && dut.period_valid && !lor
        && !(displaced_at >= 0.0 && $realtime - displaced_at < 3.5 * RefPeriod)
        && (dut.control.state == dut.control.Settle && dut.control.updates >= 4'd2
            || dut.control.state >= dut.control.Align && dut.control.state <= dut.control.Track)) begin
      count_checks++;
      if (int'(dut.period_eighths) != ((tsam_eighths - tsam_eighths_last) % 1024 + 1024) % 1024) begin
        count_slips++;
        if (count_slips <= 5)
          $display("NOTE: advance read %0d, model %0d, eighth %0d", dut.period_eighths,
                   tsam_eighths - tsam_eighths_last, dut.eighth);
      end
    end
  end

  always @(posedge refb) begin
    real th;
    real x;
    real kick;
    int  pair;
    logic pulse;
    pulse = inj_en;
    #(TsamDelay);
    th = theta_at($realtime);
    for (int k = 0; k < 8; k++) begin
      x = th - k / 8.0;
      snap[k] = ((x - $floor(x)) > 0.0) && ((x - $floor(x)) < 0.5);
    end
    spre = 2'(int'($floor(theta_at($realtime - DividerDelay))) % 4);
    tsam_eighths_last = tsam_eighths;
    tsam_eighths = $rtoi($floor(8.0 * th));

    if (measuring) begin
      x = th - ideal;
      if (measure_periods == 0) begin
        measure_theta = th;
        deviation_low = 0.0;
        deviation_high = 0.0;
        ideal = th;
      end else begin
        if (th - ideal < deviation_low) deviation_low = th - ideal;
        if (th - ideal > deviation_high) deviation_high = th - ideal;
      end
      ideal = ideal + word;
      measure_periods++;
    end

    if (!pulse) first_pulse = 1'b1;
    last_other = 1'b0;
    if (pulse) begin
      pair = -1;
      for (int k = 0; k < 8; k++)
        if (sel[k]) pair = k;
      if (!$onehot(sel)) fail("select is not one-hot");
      x = wrap(th - pair / 8.0);
      last_error = x;
      last_other = fold(x) != x && beta_of(str) > 0.0;
      if (first_pulse && !dut.ctrl[1] && !displaced_pulse) begin
        if ((x < 0 ? -x : x) > align_worst) align_worst = (x < 0 ? -x : x);
      end
      first_pulse = 1'b0;
      displaced_pulse = 1'b0;
      kick = kick_of(x, str);
      theta_base = th + kick;
      time_base = $realtime;
      pulses++;
    end
  end

  // CODE TIMING AND UNKNOWNS
  // Codes move only while refb is low. inj_en may also fall at once on loss of reference.
  int code_moves_high = 0;
  int unknown_outputs = 0;

  always @(band or fine or str)
    if (checking && refb === 1'b1) code_moves_high++;

  always @(posedge inj_en)
    if (checking && refb === 1'b1) code_moves_high++;

  always @(negedge inj_en)
    if (checking && refb === 1'b1 && !lor) code_moves_high++;

  function automatic int unknown_count();
    logic [37:0] outputs;
    int count;
    outputs = {band, fine, str, inj_en, seld, ref_en, clk_div, lock, lol, lor,
               freq_err, cal_fail, test_done, test_pass};
    count = 0;
    for (int i = 0; i < 38; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    return count;
  endfunction

  always @(negedge ref_clock)
    if (checking && unknown_count() != 0) unknown_outputs++;

  // HOLD CHECKS
  // While the watchdog flag is up there must be no injection and no code change.
  int  lor_flags = 0;
  real lor_rise = 0.0;
  real lor_fall = 0.0;
  logic [16:0] held_codes;
  int  hold_breaks = 0;

  always @(posedge lor) begin
    lor_flags++;
    lor_rise = $realtime;
    held_codes = {band, fine, str};
    #1;
    if (inj_en) fail("inj_en still high 1 ps after the watchdog flag");
    if (lock) fail("lock still high 1 ps after the watchdog flag");
  end

  real lock_fall = -1.0;
  int  cal_fail_rises = 0;

  always @(negedge lock) lock_fall = $realtime;
  always @(posedge cal_fail) cal_fail_rises++;

  // REFERENCE GATE AND CLK_DIV
  // ref_en may fall only while the reference is low, so no high phase is cut short. The
  // distance between clk_div edges and refb's falling edges is kept for the self-test cases.
  real refb_fall = -1e9;
  real clk_div_edge = -1e9;
  real edge_nearest = 1e9;
  int  restores_high = 0;

  always @(negedge refb) begin
    refb_fall = $realtime;
    if ($realtime - clk_div_edge < edge_nearest) edge_nearest = $realtime - clk_div_edge;
  end

  always @(clk_div) begin
    clk_div_edge = $realtime;
    if ($realtime - refb_fall < edge_nearest) edge_nearest = $realtime - refb_fall;
  end

  always @(negedge ref_en)
    if (checking && ref_clock === 1'b1) fail("ref_en fell while the reference was high");

  always @(posedge ref_en)
    if (checking && ref_clock === 1'b1) restores_high++;

  always @(negedge lor) lor_fall = $realtime;

  always @(band or fine or str or inj_en)
    if (lor === 1'b1 && ({band, fine, str} !== held_codes || inj_en)) hold_breaks++;

  // REGISTER WRITES
  task automatic register_write(input logic [2:0] where, input logic [20:0] value);
    @(negedge pclk);
    address    = where;
    write_data = value;
    write      = 1'b1;
    @(negedge pclk);
    write = 1'b0;
  endtask

  function automatic logic [20:0] word_code(input real w);
    return 21'($rtoi(w * 65536.0 + 0.5));
  endfunction

  // WAITS
  task automatic wait_for_lock(input real limit_us, output real took_us);
    real start;
    start = $realtime;
    fork : waiting
      begin
        wait (lock === 1'b1);
        disable waiting;
      end
      begin
        #(limit_us * 1e6);
        disable waiting;
      end
    join
    took_us = ($realtime - start) / 1e6;
  endtask

  task automatic run_periods(input int count);
    repeat (count) @(posedge ref_clock);
  endtask

  // Phase held against the reference grid over a number of periods.
  task automatic check_held(input int periods, input string where);
    real span;
    real drift_ppm;
    measure_periods = 0;
    measuring = 1'b1;
    run_periods(periods);
    measuring = 1'b0;
    span = deviation_high - deviation_low;
    $display("RESULT %s_phase_span_cycles %0.4f", where, span);
    if (span > 0.35) fail($sformatf("%s: phase moved %0.3f cycles against the reference", where, span));
    if (!lock) fail($sformatf("%s: lock dropped", where));
  endtask

  // FLL BANDWIDTH
  // The logic's gain in fine codes a count is read from its own step on the update with
  // the largest count error, away from the rails. The step is kept to 1/64 of a code,
  // so even an error of one count reads the gain within 9%. The loop gain multiplies it
  // by the model's count change a code at the final codes, and one update takes 34
  // reference periods.
  real fll_codes_per_count = 0.0;
  int  fll_largest_error = 0;

  always @(negedge refb) begin
    int   count_error;
    int   size;
    int   previous;
    logic railed;
    if (dut.control.state == dut.control.Settle && dut.control.window_done) begin
      count_error = dut.control.error;
      previous = {dut.control.fine_command, dut.control.fine_fraction};
      railed = dut.control.fine_low || dut.control.fine_high;
      #1;
      size = (count_error < 0) ? -count_error : count_error;
      if (!railed && size > fll_largest_error) begin
        fll_codes_per_count = (previous - int'({dut.control.fine_command, dut.control.fine_fraction}))
                              / 64.0 / count_error;
        fll_largest_error = size;
      end
    end
  end

  task automatic report_fll();
    real gain;
    real eighths_per_code;
    real bandwidth;
    if (fll_largest_error == 0) begin
      fail("no FLL update with a count error");
      return;
    end
    eighths_per_code = 32.0 * 8.0 * (ring_frequency(band, fine) - ring_frequency(band, fine + 1))
                       * 1e12 / 250e6;
    gain = eighths_per_code * fll_codes_per_count;
    bandwidth = -$ln(1.0 - gain) * 250.0 / 34.0 / (2.0 * 3.14159265);
    $display("RESULT fll_codes_per_count %0.4f", fll_codes_per_count);
    $display("RESULT fll_loop_gain %0.3f", gain);
    $display("RESULT fll_bandwidth_mhz %0.3f", bandwidth);
    if (gain <= 0.0 || gain >= 1.0) fail($sformatf("FLL loop gain %0.3f", gain));
    else if (bandwidth > 1.0) fail($sformatf("FLL bandwidth %0.2f MHz", bandwidth));
  endtask

  // RESET
  // Outputs are counted unknown 1 ps into reset and at the first falling edge of the
  // reference after it.
  // With +vcd= the first reset also dumps every variable of the logic under reset and at the
  // first falling edge after it, which the runner reads for unknown bits.
  real   release_phase = -1.0;           // of a period after a rising edge, or at once
  real   released_at = 0.0;
  int    reset_unknown_bits = 0;
  string vcd_path = "";

  task automatic reset_dut();
    int unknown_bits;
    checking = 1'b0;
    #1 rst_n = 1'b0;
    #1;
    unknown_bits = unknown_count();
    if (unknown_bits != 0)
      $display("NOTE: outputs under reset %b %b %b %b %b %b %b %b %b %b %b %b %b %b", band, fine, str,
               inj_en, seld, ref_en, clk_div, lock, lol, lor, freq_err, cal_fail, test_done, test_pass);
    if (vcd_path != "") begin
      $dumpfile(vcd_path);
      $dumpvars(0, dut);
    end
    #(3 * RefPeriod);
    if (release_phase >= 0.0) begin
      @(posedge ref_clock);
      #(release_phase * RefPeriod);
    end
    rst_n = 1'b1;
    released_at = $realtime;
    checking = 1'b1;
    if (ref_running) @(negedge ref_clock);
    else #(RefPeriod / 2);
    unknown_bits += unknown_count();
    reset_unknown_bits += unknown_bits;
    if (vcd_path != "") begin
      $dumpall;
      $dumpoff;
      vcd_path = "";
    end
  endtask

  // Band and fine for a ring frequency, by the model itself, for manual starts.
  task automatic model_codes(input real target, output int band_found, output int fine_found);
    real best;
    real f;
    int  fine_code;
    best = 1e9;
    band_found = 0;
    fine_found = 128;
    for (int b = 0; b < 32; b++) begin
      f = (speed * detune / target - period_base - band_step * b) / fine_step;
      fine_code = $rtoi(f + 0.5);
      if (fine_code >= 0 && fine_code <= 255 && (f - 128.0) * (f - 128.0) < best) begin
        best = (f - 128.0) * (f - 128.0);
        band_found = b;
        fine_found = fine_code;
      end
    end
  endtask

  // CASES
  task automatic case_lock();
    real took;
    reset_dut();
    enable = 1'b1;
    wait_for_lock(8.0, took);
    if (!lock) begin
      fail($sformatf("no lock at word %0.6f", word));
      return;
    end
    $display("RESULT lock_time_us %0.3f", took);
    report_fll();
    $display("RESULT band %0d", band);
    $display("RESULT strength %0d", str);
    if (took > 5.0) fail("lock took longer than 5 us");
    check_held(600, "lock");
    if (freq_err) fail("frequency monitor flags a locked ring");
    if (lol) fail("loss of lock flagged in lock");
    if (cal_fail) fail("cal_fail in lock");
    if (lor_flags != 0) fail("watchdog flagged with the reference running");
  endtask

  task automatic case_cal_fail(input real earliest_us, input real latest_us);
    real took;
    reset_dut();
    enable = 1'b1;
    fork : waiting
      begin
        wait (cal_fail === 1'b1);
        disable waiting;
      end
      begin
        #(8e6);
        disable waiting;
      end
    join
    took = $realtime / 1e6;
    $display("RESULT cal_fail_time_us %0.3f", took);
    $display("RESULT band %0d", band);
    $display("RESULT fine %0d", fine);
    if (!cal_fail) fail("cal_fail did not rise");
    else if (took < earliest_us || took > latest_us)
      fail($sformatf("cal_fail rose at %0.3f us, outside %0.1f to %0.1f us", took, earliest_us, latest_us));
    run_periods(20);
    if (inj_en) fail("injection on after cal_fail");
    if (lock) fail("lock with cal_fail");
  endtask

  task automatic case_word_change();
    real took;
    real written;
    reset_dut();
    enable = 1'b1;
    wait_for_lock(8.0, took);
    if (!lock) begin
      fail("no lock at word 16.0");
      return;
    end
    run_periods(100);
    for (int step = 0; step < 2; step++) begin
      word = (step == 0) ? 16.9 : 16.0;
      written = $realtime;
      register_write(3'd1, word_code(word));
      fork : dropping
        begin
          wait (inj_en === 1'b0);
          disable dropping;
        end
        begin
          #(40 * RefPeriod);
          disable dropping;
        end
      join
      if (inj_en) fail($sformatf("injection still on after the write of %0.1f", word));
      $display("RESULT word_change_drop_periods_%0d %0.1f", step, ($realtime - written) / RefPeriod);
      wait (lock === 1'b0);
      wait_for_lock(8.0, took);
      if (!lock) begin
        fail($sformatf("no relock at word %0.1f", word));
        return;
      end
      $display("RESULT relock_time_us_%0d %0.3f", step, took);
      if (took > 5.0) fail("relock took longer than 5 us");
      check_held(300, $sformatf("change%0d", step));
    end

    // A soft reset through CTRL reruns the acquisition as well.
    register_write(3'd0, 21'b1001);
    wait (lock === 1'b0);
    if (inj_en) fail("injection on straight after the soft reset");
    wait_for_lock(8.0, took);
    if (!lock) fail("no relock after the soft reset");
    $display("RESULT soft_reset_relock_us %0.3f", took);
  endtask

  // Loss of reference: the reference stops after a rising edge and comes back after
  // a gap, a quarter period off its old grid.
  task automatic cut_reference(input int gap_periods, input real detune_step);
    real flag_periods;
    real back;
    @(negedge ref_clock);
    ref_running = 1'b0;
    fork : flagging
      begin
        wait (lor === 1'b1);
        disable flagging;
      end
      begin
        #(gap_periods * RefPeriod);
        disable flagging;
      end
    join
    flag_periods = lor ? (lor_rise - last_ref_rise) / RefPeriod : 99.0;
    $display("RESULT lor_flag_periods %0.2f", flag_periods);
    if (flag_periods > 4.0) fail($sformatf("watchdog flagged %0.2f periods after the last edge", flag_periods));
    detune = detune * (1.0 + detune_step);
    retune();
    back = last_ref_rise + (gap_periods + 0.25) * RefPeriod;
    if (back > $realtime) #(back - $realtime);
    ref_running = 1'b1;
    wait (lor === 1'b0);
    $display("RESULT lor_release_periods %0.2f", (lor_fall - back) / RefPeriod);
    if ((lor_fall - back) / RefPeriod < 15.0)
      fail("watchdog released before 16 reference periods");
    @(negedge ref_clock);
    if (inj_en) fail("injection on straight after release");
  endtask

  task automatic case_lor(input string variant);
    real took;
    reset_dut();
    enable = 1'b1;
    if (variant == "search") begin
      run_periods(150);
      if (lock || inj_en) fail("search case: already locked");
      cut_reference(12, 0.0);
    end else if (variant == "long") begin
      // An outage longer than the calibration timeout, from inside the FLL's settling.
      run_periods(400);
      if (lock || inj_en) fail("long case: already locked");
      cut_reference(1500, 0.0);
    end else begin
      wait_for_lock(8.0, took);
      if (!lock) begin
        fail("no lock before the reference cut");
        return;
      end
      run_periods(50);
      cut_reference(12, (variant == "detuned") ? 0.02 : 0.0);
    end
    wait_for_lock(8.0, took);
    if (!lock) begin
      fail($sformatf("no relock after the reference returned (%s)", variant));
      return;
    end
    $display("RESULT relock_time_us %0.3f", took);
    if (variant == "long" && took > 5.0) fail($sformatf("relock %0.3f us after the outage", took));
    if (cal_fail_rises != 0) fail("cal_fail after the reference returned");
    check_held(300, "relock");
    if (hold_breaks != 0) fail($sformatf("%0d code or injection moves under the watchdog flag", hold_breaks));
  endtask

  task automatic case_lor_manual();
    int  band_code;
    int  fine_code;
    real took;
    model_codes(word * 250e6 * 1e-12, band_code, fine_code);
    ctrl_preset  = 4'b0011;
    codes_preset = {5'(band_code), 8'(fine_code)};
    reset_dut();
    if (band != band_code || fine != fine_code) fail("manual codes not applied from reset");
    enable = 1'b1;
    run_periods(400);
    $display("NOTE: manual start, error %0.4f cycles, fine %0d", last_error, fine);
    if (!lock) fail("manual mode did not lock");
    cut_reference(8, 0.0);
    if (hold_breaks != 0) fail($sformatf("%0d code or injection moves under the watchdog flag", hold_breaks));
  endtask

  // OTHER CROSSING
  // Injection starts with the ring past the kick's late unstable zero, from a cold start or from
  // manual codes, or a locked ring is moved there. The ring must lock at its own pair's crossing
  // within 5 us of the release or of the move, or flag the loss of lock and relock within 5 us.
  task automatic case_other_crossing(input string variant);
    int  band_code;
    int  fine_code;
    real took;
    real moved;
    if (variant == "manual") begin
      model_codes(word * 250e6 * 1e-12, band_code, fine_code);
      ctrl_preset  = 4'b0011;
      codes_preset = {5'(band_code), 8'(fine_code)};
    end
    reset_dut();
    if (variant != "hit") displace_armed = 1'b1;
    enable = 1'b1;
    if (variant == "hit") begin
      wait_for_lock(8.0, took);
      if (!lock) begin
        fail("no lock before the move");
        return;
      end
      run_periods(100);
      displace_armed = 1'b1;
      wait (displaced_at >= 0.0);
      fork : judging
        begin
          wait (lol === 1'b1);
          disable judging;
        end
        begin
          run_periods(200);
          disable judging;
        end
      join
      $display("RESULT other_lol %0d", lol);
      if (lol) begin
        $display("RESULT other_lol_periods %0.2f", ($realtime - displaced_at) / RefPeriod);
        wait_for_lock(8.0, took);
      end
    end else begin
      wait_for_lock(8.0, took);
    end
    moved = (variant == "hit") ? displaced_at : released_at;
    took = ($realtime - moved) / 1e6;
    if (displaced_at < 0.0) fail("the ring was never moved");
    if (!lock) begin
      fail($sformatf("no lock after the move to %0.1f ps (%s)", displace_ps, variant));
      return;
    end
    $display("RESULT other_lock_us %0.3f", took);
    $display("RESULT relabels %0d", relabels);
    if (relabel_first >= 0.0)
      $display("RESULT relabel_periods %0.2f", (relabel_first - displaced_at) / RefPeriod);
    if (took > 5.0) fail($sformatf("lock %0.3f us after the move", took));
    run_periods(2);
    $display("RESULT lock_error_cycles %0.4f", last_error);
    if ((last_error < 0 ? -last_error : last_error) > 0.125)
      fail($sformatf("locked %0.3f cycles from its pair's crossing", last_error));
    check_held(600, "other");
    if (cal_fail_rises != 0) fail("cal_fail with the ring at the other crossing");
    if (lor_flags != 0) fail("watchdog flagged with the reference running");
  endtask

  // Free-running ring in manual mode with no injection, 2% and then 0.5% off the word.
  task automatic case_monitor();
    int band_code;
    int fine_code;
    model_codes(word * 1.02 * 250e6 * 1e-12, band_code, fine_code);
    ctrl_preset     = 4'b0011;
    codes_preset    = {5'(band_code), 8'(fine_code)};
    strength_preset = {1'b1, 3'd3, 4'd0};
    track_enable    = 1'b0;
    beta_scale      = 0.0;
    reset_dut();
    enable = 1'b1;
    run_periods(600);
    if (!freq_err) fail("frequency monitor missed a ring 2% off the word");
    model_codes(word * 1.005 * 250e6 * 1e-12, band_code, fine_code);
    register_write(3'd3, {5'(band_code), 8'(fine_code)});
    run_periods(600);
    if (freq_err) fail("frequency monitor flagged a ring 0.5% off the word");
  endtask

  task automatic case_self_test();
    ctrl_preset = 4'b0101;
    reset_dut();
    enable = 1'b1;
    fork : testing
      begin
        wait (test_done === 1'b1);
        disable testing;
      end
      begin
        #(60e6);
        disable testing;
      end
    join
    $display("RESULT selftest_time_us %0.3f", $realtime / 1e6);
    if (!test_done) fail("self-test did not finish");
    else if (!test_pass) fail($sformatf("self-test failed, items %b", dut.tester.items));
    $display("RESULT selftest_items %0d", $countones(dut.tester.items));
  endtask

  // LOSS OF REFERENCE FROM RESET
  // The reference is missing from power-up, or gives a few edges after the reset and stops.
  // The flag must come within 4 periods of the release, or of the last edge. A run given a
  // known miss lists a later flag up to that time in place of failing it.
  int  edges = 0;
  real known_miss = 0.0;                  // periods of a listed late flag, or none

  task automatic case_no_reference();
    real since;
    real flag_periods;
    ref_running = 1'b0;
    reset_dut();
    enable = 1'b1;
    since = released_at;
    if (edges > 0) begin
      #(RefPeriod / 3);
      ref_running = 1'b1;
      repeat (edges) @(negedge ref_clock);
      ref_running = 1'b0;
      since = last_ref_rise;
    end
    fork : flagging
      begin
        wait (lor === 1'b1);
        disable flagging;
      end
      begin
        #(8 * RefPeriod);
        disable flagging;
      end
    join
    flag_periods = lor ? (lor_rise - since) / RefPeriod : 99.0;
    $display("RESULT lor_flag_periods %0.2f", flag_periods);
    if (!lor)
      fail("no flag with the reference missing");
    else if (flag_periods > 4.0 && flag_periods < known_miss + 0.005)
      $display("RESULT known_miss_periods %0.2f", flag_periods);
    else if (flag_periods > 4.0)
      fail($sformatf("flagged %0.2f periods after the last edge", flag_periods));
    run_periods_missing(4);
    if (inj_en || lock) fail("injection or lock with no reference");
  endtask

  // Periods of the reference as it would have run, for waits while it is missing.
  task automatic run_periods_missing(input int count);
    #(count * RefPeriod);
  endtask

  // The reference arrives 2 us after the reset release. The flag must come first, and the
  // acquisition after it must lock with no calibration failure.
  task automatic case_late_reference();
    real arrival;
    real took;
    ref_running = 1'b0;
    reset_dut();
    enable = 1'b1;
    arrival = released_at + 2e6;
    #(arrival - $realtime);
    $display("RESULT lor_flag_periods %0.2f", lor ? (lor_rise - released_at) / RefPeriod : 99.0);
    if (!lor) fail("no flag before the reference arrived");
    else if ((lor_rise - released_at) / RefPeriod > 4.0)
      fail($sformatf("flagged %0.2f periods after the release", (lor_rise - released_at) / RefPeriod));
    ref_running = 1'b1;
    wait_for_lock(8.0, took);
    $display("RESULT late_lock_us %0.3f", took);
    if (!lock) fail("no lock after the late reference");
    else if (took > 5.0) fail($sformatf("lock %0.3f us after the late reference", took));
    else check_held(200, "late");
    if (cal_fail_rises != 0) fail("cal_fail with a late reference");
  endtask

  // Reset released at sixteen phases of a running reference, each followed by the first band
  // step of the search, and then a whole cold start. None may raise the flag.
  task automatic case_reset_phases();
    real took;
    for (int k = 0; k < 16; k++) begin
      enable = 1'b0;
      release_phase = (k + 0.3) / 16.0;
      reset_dut();
      enable = 1'b1;
      run_periods(40);
      if (lor_flags != 0) begin
        fail($sformatf("flag after a reset released %0.3f of a period after the edge", release_phase));
        return;
      end
    end
    wait_for_lock(8.0, took);
    $display("RESULT lock_time_us %0.3f", took);
    if (!lock) fail("no lock after the reset phases");
    else if (took > 5.0) fail("lock took longer than 5 us");
    run_periods(100);
    if (lor_flags != 0) fail("flag in a cold start");
  endtask

  // Lock must fall with the flag itself, not at a later edge of refb.
  task automatic case_lock_clear();
    real took;
    reset_dut();
    enable = 1'b1;
    wait_for_lock(8.0, took);
    if (!lock) begin
      fail("no lock before the reference cut");
      return;
    end
    run_periods(20);
    @(negedge ref_clock);
    ref_running = 1'b0;
    wait (lor === 1'b1);
    #1;
    $display("RESULT lock_clear_ps %0.1f", lock_fall - lor_rise);
    if (lock_fall != lor_rise) fail($sformatf("lock fell %0.1f ps after the flag", lock_fall - lor_rise));
  endtask

  // A word written in manual mode reaches the MASH: three eighths step the pointer by three
  // every period.
  task automatic case_manual_word();
    int   band_code;
    int   fine_code;
    logic [20:0] written;
    logic [2:0]  pointer_before;
    model_codes(word * 250e6 * 1e-12, band_code, fine_code);
    ctrl_preset  = 4'b0011;
    codes_preset = {5'(band_code), 8'(fine_code)};
    reset_dut();
    enable = 1'b1;
    run_periods(400);
    if (!lock) fail("manual mode did not lock");
    written = word_code(word + 0.375);
    register_write(3'd1, written);
    fork : loading
      begin
        wait (dut.frac === written[15:0]);
        disable loading;
      end
      begin
        #(20 * RefPeriod);
        disable loading;
      end
    join
    if (dut.frac !== written[15:0]) begin
      fail("the word written in manual mode did not reach the MASH");
      return;
    end
    @(posedge ref_clock);
    #1 pointer_before = dut.pointer;
    for (int k = 1; k <= 8; k++) begin
      @(posedge ref_clock);
      #1;
      if (dut.pointer !== 3'(pointer_before + 3 * k))
        fail($sformatf("pointer %0d, %0d periods after %0d at three eighths a period", dut.pointer, k,
                       pointer_before));
    end
    if (!inj_en) fail("the word write dropped injection in manual mode");
  endtask

  // Self-test at a word whose clk_div slides against the reference, so that its edges pass
  // refb's falling edge while the requests cross and while the reference is cut.
  task automatic case_self_test_edges();
    ctrl_preset = 4'b0101;
    reset_dut();
    edge_nearest = 1e9;
    enable = 1'b1;
    fork : testing
      begin
        wait (test_done === 1'b1);
        disable testing;
      end
      begin
        #(60e6);
        disable testing;
      end
    join
    $display("RESULT selftest_time_us %0.3f", $realtime / 1e6);
    $display("RESULT clk_div_nearest_ps %0.1f", edge_nearest);
    $display("RESULT restores_in_high_phase %0d", restores_high);
    if (!test_done) fail("self-test did not finish");
    else if (!test_pass) fail($sformatf("self-test failed, items %b", dut.tester.items));
    if (edge_nearest > 10.0) fail($sformatf("clk_div came no nearer than %0.1f ps to refb's fall", edge_nearest));
    if (!ref_en) fail("ref_en not restored");
  endtask

  initial begin
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("vcd=%s", vcd_path));
    void'($value$plusargs("corner=%s", corner));
    void'($value$plusargs("word=%f", word));
    void'($value$plusargs("edges=%d", edges));
    void'($value$plusargs("known_miss=%f", known_miss));
    void'($value$plusargs("displace_ps=%f", displace_ps));
    // Corner models take the fitted ring and beta table of their own corner. Icarus
    // does not take a string as a case expression, hence the if chains.
    if (corner == "ss") begin
      period_base = 174.614;
      band_step   = 20.846;
      fine_step   = 0.142123;
    end else if (corner == "ff") begin
      period_base = 85.152;
      band_step   = 6.845;
      fine_step   = 0.043244;
    end else if (corner != "tt") begin
      fail($sformatf("unknown corner %s", corner));
    end
    // A ring model of another speed puts the word at the ends of the band range. Sped up, it
    // runs faster at the reset codes than any corner (17 GHz at tt and speed 2.06), beyond
    // the watchdog's arming count, so it starts from band 16 at mid-scale.
    void'($value$plusargs("speed=%f", speed));
    if (speed > 1.0) codes_preset = {5'd16, 8'd128};

    // Rings that cannot lock: too slow for the word at band 0, too fast at band 31 by
    // more than the fine code reaches, and one with no injection at all. The second is
    // 2.5% fast at fine 128, inside the 3% that the band search lets through, so the
    // FLL runs onto its rail.
    if (case_name == "cal_fail_band") speed = 0.45;
    if (case_name == "cal_fail_rail") speed = 1.833;
    if (case_name == "cal_fail_timeout") begin
      beta_scale = 0.0;
      drift_per_us = 0.005;
    end
    fcw_preset = word_code(word);
    frequency = ring_frequency(codes_preset[12:8], codes_preset[7:0]);

    if (case_name == "lock")             case_lock();
    else if (case_name == "cal_fail_band")    case_cal_fail(0.0, 2.0);
    else if (case_name == "cal_fail_rail")    case_cal_fail(1.5, 4.0);
    else if (case_name == "cal_fail_timeout") case_cal_fail(4.9, 5.6);
    else if (case_name == "monitor")     case_monitor();
    else if (case_name == "word_change") case_word_change();
    else if (case_name == "lor_quarter") case_lor("quarter");
    else if (case_name == "lor_search")  case_lor("search");
    else if (case_name == "lor_detuned") case_lor("detuned");
    else if (case_name == "lor_long")    case_lor("long");
    else if (case_name == "other_start")  case_other_crossing("start");
    else if (case_name == "other_manual") case_other_crossing("manual");
    else if (case_name == "other_hit")    case_other_crossing("hit");
    else if (case_name == "lor_manual")  case_lor_manual();
    else if (case_name == "self_test")   case_self_test();
    else if (case_name == "self_test_edges") case_self_test_edges();
    else if (case_name == "reset")       reset_dut();
    else if (case_name == "no_reference")  case_no_reference();
    else if (case_name == "late_reference") case_late_reference();
    else if (case_name == "reset_phases")  case_reset_phases();
    else if (case_name == "lock_clear")    case_lock_clear();
    else if (case_name == "manual_word")   case_manual_word();
    else fail($sformatf("unknown case %s", case_name));

    if (code_moves_high != 0) fail($sformatf("%0d code or inj_en moves while refb was high", code_moves_high));
    if (unknown_outputs != 0) fail($sformatf("unknown outputs at %0d edges after reset", unknown_outputs));
    $display("RESULT align_error_cycles %0.4f", align_worst);
    if (align_worst > 0.135) fail($sformatf("first pulse %0.3f cycles from its pair", align_worst));
    $display("RESULT tracker_against %0d", against);
    if (against != 0) fail($sformatf("%0d tracker updates against the injection", against));
    $display("RESULT count_slips %0d of %0d", count_slips, count_checks);
    if (count_slips != 0) fail($sformatf("%0d period advances read wrong after the band search", count_slips));
    $display("RESULT reset_unknowns %0d", reset_unknown_bits);
    $display("RESULT errors %0d", errors);
    $display("RESULT sim_time_us %0.3f", $realtime / 1e6);
    $display("DONE");
    $finish;
  end

endmodule
