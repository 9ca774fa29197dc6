Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so the layout step of ricochet-edge is a doubled wire load. The
estimate is 0.15 fF on every local net and 1 fF on every phase bus, scaled by cfac. For the layout
step the ring's nets (phase buses, bank plates and the header's source node) and the gating
array's injector gate lines carry twice that. The injector array has no net of its own, because
its gates are the gating array's lines and its drains and sources are the ring's phase buses, so
it is covered by those two. Every other block keeps the estimate. The factors are parameters in
circuits/wire_loads.sp, which the sign-off configuration includes, so every bench judges the
doubled design.

What the doubled loads changed
------------------------------

- The ring runs about 2.3 % slower at a given code (tt, band 10, fine 128: 3.992 GHz before,
  3.902 GHz after). 4.0 GHz moved from band 3 to band 2 or 3 at ss and from fine 124 to fine
  near 50 at tt. ff stays at band 23.
- The doubled plate load shrank the small fine bits' steps by up to 37 %, which left a 9.5 LSB
  step at the fine DAC's major carry. Every bank capacitor was resized to keep its on-to-off
  change (Design failures, Fine DAC step at the major carry with the doubled wire load).
- The strength table was retuned. Band 2 takes code 13, because code 14 gave beta 0.165 in the
  kick bench at ss. Band 3 takes code 14, because at ss the loop calibrates there and the grid
  error after its 23 ps step read 5.51, 5.30, 5.10 and 4.86 ps on codes 11 to 14 (Design
  failures, Step still moving at ss with the doubled wire loads).
- The calibration's band guesses follow the new bands, and its band runs hold 1.1 ns, because the
  slow bands at ss no longer gave three edges in 0.85 ns.

Margins before and after
------------------------

Each row is shown at its worst corner. Before is run CI of the README on commit 16fb01f, with the
single wire load. After is run CI2 on commit fc4a6d3, with the doubled loads. Both are sign-off
runs of every bench at every corner; the figures come from the schematic, or from the loop model
where the row says model. The margin is the distance from the
figure to the limit (positive when met), and the change is the move of the margin in percent of
the limit (of the band's width for a row with two limits).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before (corner)
     - Margin before
     - After (corner)
     - Margin after
     - Change, % of limit
   * - osc_low
     - <= 3.4 GHz
     - 3.238 (ff temp=-40)
     - 0.1623
     - 3.193 (ff temp=-40)
     - 0.2068
     - +1.3
   * - osc_high
     - >= 4.6 GHz
     - 5.718 (ss temp=125)
     - 1.118
     - 5.334 (ss temp=125)
     - 0.7337
     - -8.4
   * - band_overlap
     - >= 0.25 of fine range
     - 0.3865 (ff temp=-40)
     - 0.1365
     - 0.3988 (ff temp=-40)
     - 0.1488
     - +4.9
   * - lock_start
     - >= 25 ps
     - 30 (ff)
     - 5
     - 30 (ss)
     - 4.999
     - -0.0
   * - lock_typical
     - <= 5 ps
     - 3.783 (tt)
     - 1.217
     - 3.605 (tt)
     - 1.395
     - +3.6
   * - lock
     - <= 5 ps
     - 4.519 (ff)
     - 0.4805
     - 4.859 (ss)
     - 0.1407
     - -6.8
   * - lock_count
     - <= 0 reference periods
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - lock_correction
     - <= 0 injections
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - lock_held
     - <= 0.1 ps per reference period
     - 0.0196 (tt)
     - 0.0804
     - 0.1757 (tt)
     - -0.0757
     - -156.1
   * - ref_spur
     - <= -32 dBc
     - -54.47 (ss)
     - 22.47
     - -53.44 (ff)
     - 21.44
     - -3.2
   * - pulse_enable
     - >= 45 % of period
     - 49.07 (ss)
     - 4.073
     - 49.07 (ss)
     - 4.067
     - -0.0
   * - power
     - <= 10 mW
     - 1.876 (tt)
     - 8.124
     - 1.874 (tt)
     - 8.126
     - +0.0
   * - model_agreement
     - <= 20 % of step
     - 12.3 (ss)
     - 7.705
     - 11.17 (ss)
     - 8.829
     - +5.6
   * - pulse_select
     - >= 45 % of period
     - 47.76 (ss)
     - 2.764
     - 47.87 (ss)
     - 2.869
     - +0.2
   * - lor_flag
     - <= 4 reference periods
     - 2.742 (ff)
     - 1.258
     - 2.743 (ff)
     - 1.257
     - -0.0
   * - lor_injection_off
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - lor_codes_held
     - <= 0 changes
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - pulse_lor
     - >= 45 % of period
     - 49.01 (ss)
     - 4.013
     - 49.03 (ss)
     - 4.026
     - +0.0
   * - lock_time
     - <= 5 us
     - 3.099 (ss)
     - 1.901
     - 3.099 (ss)
     - 1.901
     - +0.0
   * - jitter
     - <= 4 ps rms
     - not measured
     - 
     - 1.189 (ss)
     - 2.811
     - n/a
   * - frac_spur
     - <= -30 dBc
     - -37.65 (ss)
     - 7.653
     - -37.44 (ss)
     - 7.439
     - -0.7
   * - frac_spur_stretch
     - <= -35 dBc
     - -37.65 (ss)
     - 2.653
     - -37.44 (ss)
     - 2.439
     - -0.6
   * - fll_bandwidth
     - <= 1 MHz
     - 0.5961 (ss)
     - 0.4039
     - 0.5267 (ff)
     - 0.4733
     - +6.9
   * - injection_bandwidth
     - <= 25 MHz
     - 6.228 (tt)
     - 18.77
     - 6.175 (ff)
     - 18.82
     - +0.2
   * - selftest
     - <= 0 failures
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - selftest_items
     - >= 5 items
     - 5 (tt)
     - 0
     - 5 (tt)
     - 0
     - +0.0
   * - duty_low
     - >= 48 %
     - not measured
     - 
     - 46.72 (tt)
     - -1.285
     - n/a
   * - duty_high
     - <= 52 %
     - not measured
     - 
     - 51.3 (tt)
     - 0.7
     - n/a
   * - logic_bench
     - <= 0 failures
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - logic_reset
     - <= 0 outputs
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - flow_route
     - <= 0 violations
     - not measured
     - 
     - not measured
     - 
     - n/a
   * - flow_setup
     - >= 0 ns
     - not measured
     - 
     - not measured
     - 
     - n/a
   * - flow_hold
     - >= 0 ns
     - not measured
     - 
     - not measured
     - 
     - n/a
   * - model_beta
     - >= 0.1, <= 0.16 of the error
     - 0.1449 (tt)
     - 0.0151
     - 0.1438 (ff)
     - 0.0162
     - +1.8
   * - gate_pulse_area
     - >= 85 % of the largest
     - 93.73 (ss)
     - 8.73
     - 93.59 (ss)
     - 8.59
     - -0.2
   * - gate_pulse_wrong
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0
   * - gate_pulse_missing
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - +0.0

One margin moved by more than 10 % of its limit:

- lock_held (model, settling run at tt) went from 0.020 to 0.176 ps a period and now misses its
  limit of 0.1. With the doubled loads the sampler flips 12.4 ps from the point where injection
  alone holds the ring at tt (8.8 ps before), so the tracker has further to move the phase. It
  reaches the flip only after about 90 of the 100 periods and overshoots it by 1.8 ps, and the
  last 40 periods hold part of that swing. The row is listed in signoff/pending until the tracker
  is mended (Design failures, Tracker still moving at tt with the doubled wire loads).

The other margins moved by less than 10 % of their limits. The lock error's worst corner moved
from ff to ss, where 0.14 ps of margin is left after the strength code at band 3 was raised.
Jitter and the duty rows were not measured before and have no change.
