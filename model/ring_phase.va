`include "disciplines.vams"
`include "constants.vams"

module ring_phase(tdelta, window, run, inj_en,
                  sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7,
                  band0, band1, band2, band3, band4,
                  fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7,
                  str0, str1, str2, str3, vsense,
                  pre1, spre0, spre1,
                  snap0, snap1, snap2, snap3, snap4, snap5, snap6, snap7,
                  inj_error, lead);

  input tdelta, window, run, inj_en;
  input sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
  input band0, band1, band2, band3, band4;
  input fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7;
  input str0, str1, str2, str3, vsense;
  output pre1, spre0, spre1;
  output snap0, snap1, snap2, snap3, snap4, snap5, snap6, snap7;
  output inj_error;
  inout lead;

  electrical tdelta, window, run, inj_en;
  electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7;
  electrical band0, band1, band2, band3, band4;
  electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7;
  electrical str0, str1, str2, str3, vsense;
  electrical pre1, spre0, spre1;
  electrical snap0, snap1, snap2, snap3, snap4, snap5, snap6, snap7;
  electrical inj_error, lead;
  electrical hold_cos, hold_sin, sample_cos, sample_sin;

  // FREQUENCY PLAN
  parameter real f_nom = 4e9;                 // word times the reference
  parameter real t_ref = 4e-9;
  parameter real t_origin = 0;                // ring phase is zero here on the ideal ramp

  // TUNING
  parameter real f_free = 4e9;                // at fine_ref, band_ref and vdd0
  parameter real fine_ref = 128;
  parameter real fine_gain = -1.25e6;         // Hz per code
  parameter real band_ref = 12;
  parameter real band_period = 0;             // s of ring period per band code
  parameter real vdd0 = 0.7;
  parameter real supply_sens = 0;             // fraction of frequency per fraction of vdd0 on vsense
  parameter real vdd = 0.7;                   // logic level of every code input

  // INJECTION
  parameter integer strength_ref = 8;         // code at which the kick table was measured
  parameter integer strength_scaled = 0;      // 1 scales the kick by code / strength_ref
  parameter real pulse_sigma = 10e-12;
  parameter integer kick_n = 2 from [2:24];      // folded points, one half period from kick_x0
  parameter real kick_x0 = -10e-12;
  parameter real kick_x1 = 10e-12;
  parameter real kick_x2 = 0;
  parameter real kick_x3 = 0;
  parameter real kick_x4 = 0;
  parameter real kick_x5 = 0;
  parameter real kick_x6 = 0;
  parameter real kick_x7 = 0;
  parameter real kick_x8 = 0;
  parameter real kick_x9 = 0;
  parameter real kick_x10 = 0;
  parameter real kick_x11 = 0;
  parameter real kick_x12 = 0;
  parameter real kick_x13 = 0;
  parameter real kick_x14 = 0;
  parameter real kick_x15 = 0;
  parameter real kick_x16 = 0;
  parameter real kick_x17 = 0;
  parameter real kick_x18 = 0;
  parameter real kick_x19 = 0;
  parameter real kick_x20 = 0;
  parameter real kick_x21 = 0;
  parameter real kick_x22 = 0;
  parameter real kick_x23 = 0;
  parameter real kick_y0 = 1e-12;
  parameter real kick_y1 = -1e-12;
  parameter real kick_y2 = 0;
  parameter real kick_y3 = 0;
  parameter real kick_y4 = 0;
  parameter real kick_y5 = 0;
  parameter real kick_y6 = 0;
  parameter real kick_y7 = 0;
  parameter real kick_y8 = 0;
  parameter real kick_y9 = 0;
  parameter real kick_y10 = 0;
  parameter real kick_y11 = 0;
  parameter real kick_y12 = 0;
  parameter real kick_y13 = 0;
  parameter real kick_y14 = 0;
  parameter real kick_y15 = 0;
  parameter real kick_y16 = 0;
  parameter real kick_y17 = 0;
  parameter real kick_y18 = 0;
  parameter real kick_y19 = 0;
  parameter real kick_y20 = 0;
  parameter real kick_y21 = 0;
  parameter real kick_y22 = 0;
  parameter real kick_y23 = 0;

  // DIVIDER AND SAMPLER
  parameter real divider_delay = 0;           // ph0 edge to prescaler state
  parameter real sample_offset = 0;           // error at which the snapshot flips, s
  parameter real hold_tau = 5e-12;
  parameter real sample_tau = 2e-12;
  parameter real gate_edge = 2e-12;              // gate transitions
  parameter real sharpness = 20;

  real xs[0:24];
  real ys[0:24];
  real slopes[0:24];
  real period, t_now, td, tnear, open, hold_gate, sample_gate;
  real fine, band, strength, scale, freq, run_level, inj_level, pulse;
  real theta_near, held, sampled, decided, theta_live, x, e, kick, drive, error_sum;
  real drift, h, t, d_left, d_right, w_left, w_right, left, right, half, width_left, width_right;
  real sel_level[0:7];
  integer count, i, k, segment;

  analog begin
    period = 1 / f_nom;

    // KICK TABLE
    // Injectors k and k + 4 short the same pair, so the kick repeats every half period. The
    // points arrive folded onto the half period from kick_x0, and the table is closed by
    // that repeat.
    half = 0.5 * period;
    count = kick_n;
    xs[0] = kick_x0; ys[0] = kick_y0;
    xs[1] = kick_x1; ys[1] = kick_y1;
    xs[2] = kick_x2; ys[2] = kick_y2;
    xs[3] = kick_x3; ys[3] = kick_y3;
    xs[4] = kick_x4; ys[4] = kick_y4;
    xs[5] = kick_x5; ys[5] = kick_y5;
    xs[6] = kick_x6; ys[6] = kick_y6;
    xs[7] = kick_x7; ys[7] = kick_y7;
    xs[8] = kick_x8; ys[8] = kick_y8;
    xs[9] = kick_x9; ys[9] = kick_y9;
    xs[10] = kick_x10; ys[10] = kick_y10;
    xs[11] = kick_x11; ys[11] = kick_y11;
    xs[12] = kick_x12; ys[12] = kick_y12;
    xs[13] = kick_x13; ys[13] = kick_y13;
    xs[14] = kick_x14; ys[14] = kick_y14;
    xs[15] = kick_x15; ys[15] = kick_y15;
    xs[16] = kick_x16; ys[16] = kick_y16;
    xs[17] = kick_x17; ys[17] = kick_y17;
    xs[18] = kick_x18; ys[18] = kick_y18;
    xs[19] = kick_x19; ys[19] = kick_y19;
    xs[20] = kick_x20; ys[20] = kick_y20;
    xs[21] = kick_x21; ys[21] = kick_y21;
    xs[22] = kick_x22; ys[22] = kick_y22;
    xs[23] = kick_x23; ys[23] = kick_y23;
    xs[count] = xs[0] + half;
    ys[count] = ys[0];

    // monotone cubic slopes (Fritsch and Carlson) at every point, around the closure
    for (i = 0; i < count; i = i + 1) begin
      if (i == 0) begin
        width_left = xs[count] - xs[count - 1];
        d_left = (ys[0] - ys[count - 1]) / width_left;
      end else begin
        width_left = xs[i] - xs[i - 1];
        d_left = (ys[i] - ys[i - 1]) / width_left;
      end
      width_right = xs[i + 1] - xs[i];
      d_right = (ys[i + 1] - ys[i]) / width_right;
      if (d_left * d_right <= 0) begin
        slopes[i] = 0;
      end else begin
        w_left = 2 * width_right + width_left;
        w_right = width_right + 2 * width_left;
        slopes[i] = (w_left + w_right) / (w_left / d_left + w_right / d_right);
      end
    end
    slopes[count] = slopes[0];

    // CODES
    fine = (V(fine0) + 2 * V(fine1) + 4 * V(fine2) + 8 * V(fine3) + 16 * V(fine4)
            + 32 * V(fine5) + 64 * V(fine6) + 128 * V(fine7)) / vdd;
    band = (V(band0) + 2 * V(band1) + 4 * V(band2) + 8 * V(band3) + 16 * V(band4)) / vdd;
    strength = (V(str0) + 2 * V(str1) + 4 * V(str2) + 8 * V(str3)) / vdd;
    scale = (strength_scaled != 0 && strength_ref > 0) ? strength / strength_ref : 1;
    // The banks add capacitance, so the period is taken as linear in both codes.
    freq = 1 / (1 / f_free - fine_gain / (f_free * f_free) * (fine - fine_ref) + band_period * (band - band_ref))
           * (1 + supply_sens * (V(vsense) - vdd0) / vdd0);
    run_level = min(max(V(run) / vdd, 0), 1);
    inj_level = min(max(V(inj_en) / vdd, 0), 1);
    sel_level[0] = V(sel0) / vdd;
    sel_level[1] = V(sel1) / vdd;
    sel_level[2] = V(sel2) / vdd;
    sel_level[3] = V(sel3) / vdd;
    sel_level[4] = V(sel4) / vdd;
    sel_level[5] = V(sel5) / vdd;
    sel_level[6] = V(sel6) / vdd;
    sel_level[7] = V(sel7) / vdd;

    // TIMING AROUND TSAM
    // The deck gives the time from the nearest tsam edge (tdelta, ps) and a window that is
    // closed where that time jumps, halfway between edges, so nothing here sees the jump.
    t_now = $abstime;
    td = V(tdelta) * 1e-12;
    tnear = t_now - td;
    open = min(max(V(window), 0), 1);
    hold_gate = open * 0.25 * (1 + tanh((td + 0.25 * t_ref) / gate_edge))
                * (1 - tanh((td + 5 * pulse_sigma) / gate_edge));
    sample_gate = open * 0.25 * (1 + tanh((td - gate_edge) / gate_edge))
                  * (1 - tanh((td - 0.25 * t_ref) / gate_edge));
    pulse = open * exp(-0.5 * pow(td / pulse_sigma, 2)) / (pulse_sigma * sqrt(`M_TWO_PI));

    // PHASE AT TSAM, TRACKED AND HELD
    // The angle is held as a cosine and sine of a quarter of the phase, which keeps the
    // held states bounded and carries the prescaler count modulo 4.
    theta_near = f_nom * (tnear - t_origin) + f_nom * V(lead) * 1e-12;
    I(hold_cos) <+ hold_tau * ddt(V(hold_cos)) + hold_gate * (V(hold_cos) - cos(`M_PI_2 * theta_near));
    I(hold_sin) <+ hold_tau * ddt(V(hold_sin)) + hold_gate * (V(hold_sin) - sin(`M_PI_2 * theta_near));
    I(sample_cos) <+ sample_tau * ddt(V(sample_cos)) + sample_gate * (V(sample_cos) - V(hold_cos));
    I(sample_sin) <+ sample_tau * ddt(V(sample_sin)) + sample_gate * (V(sample_sin) - V(hold_sin));
    held = atan2(V(hold_sin), V(hold_cos)) / `M_PI_2;
    sampled = atan2(V(sample_sin), V(sample_cos)) / `M_PI_2;
    // the sampler decides a little before or after tsam, as its flip was measured
    decided = sampled - f_nom * sample_offset;

    // KICK AT THE SELECTED NODES
    // The phase is held five pulse widths before tsam, so the drift over that time is added back.
    drift = run_level * (freq - f_nom) / f_nom * 5 * pulse_sigma;
    drive = 0;
    error_sum = 0;
    for (k = 0; k < 8; k = k + 1) begin
      x = held - k / 8.0;
      e = atan2(sin(`M_TWO_PI * x), cos(`M_TWO_PI * x)) / `M_TWO_PI * period + drift;
      t = e - half * floor((e - xs[0]) / half);
      segment = 0;
      for (i = 0; i < count; i = i + 1)
        if (t >= xs[i]) segment = i;
      if (segment > count - 1) segment = count - 1;
      h = xs[segment + 1] - xs[segment];
      t = (t - xs[segment]) / h;
      left = ys[segment] * (2 * t * t * t - 3 * t * t + 1) + h * slopes[segment] * (t * t * t - 2 * t * t + t);
      right = ys[segment + 1] * (3 * t * t - 2 * t * t * t) + h * slopes[segment + 1] * (t * t * t - t * t);
      kick = left + right;
      drive = drive + sel_level[k] * kick;
      error_sum = error_sum + sel_level[k] * e;
    end

    // RING PHASE
    // The state is the lead in ps on an ideal ramp at f_nom, which stays small, so the
    // solver steps at reference-rate events and not at the ring's edges.
    I(lead) <+ ddt(V(lead)) - 1e12 * (run_level * (freq - f_nom) / f_nom + inj_level * scale * pulse * drive);

    // OUTPUTS
    theta_live = f_nom * (t_now - t_origin) + f_nom * V(lead) * 1e-12 - f_nom * divider_delay;
    V(pre1) <+ 0.5 * vdd * (1 - tanh(sharpness * sin(`M_PI_2 * theta_live)));
    V(spre1) <+ 0.5 * vdd * (1 - tanh(sharpness * sin(`M_PI_2 * (sampled - f_nom * divider_delay))));
    V(spre0) <+ 0.5 * vdd * (1 - tanh(sharpness * sin(`M_PI * (sampled - f_nom * divider_delay))));
    V(snap0) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * decided)));
    V(snap1) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 1 / 8.0))));
    V(snap2) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 2 / 8.0))));
    V(snap3) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 3 / 8.0))));
    V(snap4) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 4 / 8.0))));
    V(snap5) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 5 / 8.0))));
    V(snap6) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 6 / 8.0))));
    V(snap7) <+ 0.5 * vdd * (1 + tanh(sharpness * sin(`M_TWO_PI * (decided - 7 / 8.0))));
    V(inj_error) <+ 1e12 * error_sum;
  end

endmodule
