Doubled wire loads
==================

Nothing analog is drawn on ASAP7, so the layout step of ricochet-edge is a doubled wire load. The
estimate is 0.15 fF on every local net and 1 fF on every phase bus, scaled by cfac. For the layout
step every net of the ring, the injector and the gating array carries twice that, and so does
every net that runs across those blocks. The injector array has no net of its own, because its
gates are the gating array's lines and its drains and sources are the ring's phase buses, so it is
covered by those two. Every other block keeps the estimate. The factors are parameters in
circuits/wire_loads.sp, which the sign-off configuration includes, so every bench judges the
doubled design.

Doubled nets
------------

.. list-table::
   :header-rows: 1

   * - Net group
     - Nets
     - Estimate
     - Parameter
     - Where
   * - ring phase buses
     - ph0 to ph7
     - 1 fF
     - wire_ring
     - circuits/ring.sp
   * - ring supply behind the header
     - vddr
     - 0.15 fF
     - wire_ring
     - circuits/ring.sp
   * - bank plates
     - b0_0 to b7_4, f0_0 to f7_7
     - 0.15 fF
     - wire_ring
     - circuits/ring.sp
   * - plate bias lines
     - biasb0 to biasb4, biasf0 to biasf7
     - 0.15 fF
     - wire_ring
     - circuits/ring.sp
   * - band and fine code lines over the ring
     - band0 to band4, fine0 to fine7
     - 0.15 fF
     - wire_ring
     - circuits/ricochet.sp
   * - replica copies of ring nets
     - a1 to a4, b1 to b4, da, db, and the replica plates a1_0 to b4_4
     - 0.15 fF
     - wire_ring
     - circuits/injgen.sp
   * - injector gate lines
     - ig0 to ig7
     - 1 fF
     - wire_gating
     - circuits/gating.sp
   * - pulse bus into the gating array
     - pulse
     - 1 fF
     - wire_gating
     - circuits/injgen.sp
   * - select lines
     - sel0 to sel7, selb0 to selb7
     - 0.15 fF
     - wire_gating
     - circuits/retime.sp

The ring, the injector and the gating array were doubled first (commit fc4a6d3, run CI2). The
lines that run across them, the pulse bus, the select lines, the code lines and the replica's
copies of ring nets, kept the single estimate until commit 4ee5f0c. The osc bench instantiates
the ring alone and drives its code lines from sources behind 1 kohm, so it carries no code line
wire load, which changes only how fast a code settles.

What the doubled loads changed
------------------------------

The first step, on the ring and the gating array:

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

The second step, on the lines across them, was measured on its own only where a bench is short.
Runs S1 and B1 below are on commits 94b61b0 and fe4d6ce, which also hold the ring's off plates at
vdd/2 (V5), so they show both changes together:

- The select bench at ss (run S1) read the smallest scheduled gate pulse at 98.91 % of the
  largest (98.68 % in run CI6), no wrong and no missing gate pulse, and the shortest high or low
  time at 48.17 % (48.46 % in run CI6). The doubled pulse bus and select lines leave the gate
  pulses within 0.3 % of where they were.
- The beta bench at ss (run B1) read the model's beta at 0.1421 (0.1365 in run CI6) and the
  transistor beta at 0.168 (0.168). The snapshot flip against the kick zero moved from +0.33 to
  +1.10 ps. The replica's doubled nets and the ring's plates at vdd/2, whose copies in the pulse
  generator still sit at vdd, both move the window against the ring, and this run does not
  separate them.

Margins before and after
------------------------

Each row is shown at its worst corner. Before is run CI6 of the README on commit 87be9a9, with the
ring, injector and gating array doubled and the lines across them at the single estimate, and with
the off bank plates held at vdd. After is run CI9 of the README on commit 4f350c5, with every
doubled net of the table above, the plates at vdd/2 and the larger switches on the low bank bits,
and the duty rows from run CI10 on commit 2873975, where the mismatch bench found its word again.
Both are sign-off runs of every bench at every corner; the figures come from the schematic, or from
the loop model where the row's bench says model. The margin is the distance from the figure to the
limit (positive when met), and the change is the move of the margin in percent of the limit (of the
band's width for a row with two limits), or the move itself for a limit of 0.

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
     - 3.193 (ff temp=-40)
     - 0.207
     - 3.124 (ff temp=-40)
     - 0.276
     - +2.0
   * - osc_high
     - >= 4.6 GHz
     - 5.334 (ss temp=125)
     - 0.734
     - 4.895 (ss temp=125)
     - 0.295
     - -9.5
   * - band_overlap
     - >= 0.25 of fine range
     - 0.390 (ff temp=-40)
     - 0.140
     - 0.390 (tt temp=125)
     - 0.140
     - -0.1
   * - switch_v (project)
     - <= 110 % of vdd
     - not measured
     -
     - 107.73 (ss temp=-40)
     - 2.27
     - new row
   * - lock_start
     - >= 25 ps
     - 27.45 (ss)
     - 2.45
     - 26.61 (ss)
     - 1.61
     - -3.4
   * - lock_typical
     - <= 5 ps
     - 3.37 (tt)
     - 1.63
     - 4.72 (tt)
     - 0.28
     - -27.0
   * - lock
     - <= 5 ps
     - 4.19 (ss)
     - 0.81
     - 4.72 (tt)
     - 0.28
     - -10.6
   * - lock_count
     - <= 0 reference periods
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - lock_correction
     - <= 0 injections
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - lock_held
     - <= 0.1 ps per reference period
     - 0.030 (tt)
     - 0.070
     - 0.028 (tt)
     - 0.072
     - +2.0
   * - ref_spur
     - <= -32 dBc
     - -41.5 (tt)
     - 9.5
     - -41.0 (ss)
     - 9.0
     - -1.7
   * - pulse_enable
     - >= 45 % of period
     - 48.9 (ff)
     - 3.9
     - 48.9 (ff)
     - 3.9
     - +0.1
   * - power
     - <= 10 mW
     - 1.87 (tt)
     - 8.13
     - 1.83 (tt)
     - 8.17
     - +0.4
   * - model_agreement
     - <= 20 % of step
     - 8.7 (tt)
     - 11.3
     - 22.8 (ss)
     - -2.8
     - -70.7
   * - pulse_select
     - >= 45 % of period
     - 48.46 (ss)
     - 3.46
     - 48.14 (ss)
     - 3.14
     - -0.7
   * - lor_flag
     - <= 4 reference periods
     - 2.763 (ss)
     - 1.237
     - 2.764 (ss)
     - 1.236
     - 0.0
   * - lor_injection_off
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - lor_codes_held
     - <= 0 changes
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - pulse_lor
     - >= 45 % of period
     - 49.06 (ss)
     - 4.06
     - 49.05 (ss)
     - 4.05
     - 0.0
   * - lock_time
     - <= 5 us
     - 3.10 (ss)
     - 1.90
     - 3.09 (ss)
     - 1.91
     - +0.1
   * - jitter
     - <= 4 ps rms
     - 1.27 (ss)
     - 2.73
     - 1.29 (ss)
     - 2.71
     - -0.5
   * - frac_spur
     - <= -30 dBc
     - -37.3 (ff)
     - 7.3
     - -36.3 (ss)
     - 6.3
     - -3.2
   * - frac_spur_stretch
     - <= -35 dBc
     - -37.3 (ff)
     - 2.3
     - -36.3 (ss)
     - 1.3
     - -2.8
   * - fll_bandwidth
     - <= 1 MHz
     - 0.556 (tt)
     - 0.444
     - 0.550 (ff), no value at ss
     - 0.450 where measured
     - +0.6 where measured
   * - injection_bandwidth
     - <= 25 MHz
     - 6.16 (ff)
     - 18.84
     - 5.85 (ff)
     - 19.15
     - +1.2
   * - selftest
     - <= 0 failures
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - selftest_items
     - >= 5 items
     - 5 (tt)
     - 0
     - 5 (tt)
     - 0
     - 0.0
   * - duty_low
     - >= 48 %
     - 46.72 (tt)
     - -1.28
     - 46.27 (tt)
     - -1.73
     - -0.9
   * - duty_high
     - <= 52 %
     - 51.30 (tt)
     - 0.70
     - 51.23 (tt)
     - 0.77
     - +0.1
   * - logic_bench
     - <= 0 failures
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - logic_reset
     - <= 0 outputs
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - flow_route
     - <= 0 violations
     - not measured
     - 
     - not measured
     - 
     - 
   * - flow_setup
     - >= 0 ns
     - not measured
     - 
     - not measured
     - 
     - 
   * - flow_hold
     - >= 0 ns
     - not measured
     - 
     - not measured
     - 
     - 
   * - model_beta (project)
     - >= 0.1, <= 0.16 of the error
     - 0.1133 (tt)
     - 0.0133
     - 0.1250 (tt)
     - 0.0250
     - +19.5
   * - gate_pulse_area (project)
     - >= 85 % of the largest
     - 98.68 (ss)
     - 13.68
     - 98.41 (ss)
     - 13.41
     - -0.3
   * - gate_pulse_wrong (project)
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0
   * - gate_pulse_missing (project)
     - <= 0 pulses
     - 0 (tt)
     - 0
     - 0 (tt)
     - 0
     - 0

The rows that lost most of their margin are lock and lock_typical, whose worst corner is now tt
with its step on the kick's weak late side (4.72 ps, Design failures, Lock point moved onto the
kick's late side by the plate bias), model_agreement, which misses at ss with the co-simulated
deck's drift before the step (pending), and osc_high, which the larger switches took from 5.334
to 4.895 GHz at ss and 125 C. fll_bandwidth had no value at ss (pending), and the stretch row
duty_low moved from 46.72 to 46.27 % at a new band.

Margins measured before the final run
-------------------------------------

These single-bench runs were made on commits 94b61b0 and fe4d6ce, whose circuits differ in
comments only, each at one corner, outside CI. They are not the final run, and the table above is
not filled from them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Run CI6 (corner)
     - Margin in run CI6
     - This run (corner)
     - Margin now
     - Run
   * - osc_low
     - <= 3.4 GHz
     - 3.193 (ff temp=-40)
     - 0.207
     - 3.197 (ff temp=-40)
     - 0.203
     - O1
   * - osc_high
     - >= 4.6 GHz
     - 5.334 (ss temp=125)
     - 0.734
     - 5.282 (ss temp=125)
     - 0.682
     - O1
   * - band_overlap
     - >= 0.25 of fine range
     - 0.390 (ff temp=-40)
     - 0.140
     - 0.369 (ss temp=125)
     - 0.119
     - O1
   * - switch_v (project)
     - <= 110 % of vdd
     - not measured
     -
     - 121.06 (ss temp=-40)
     - -11.06
     - O1
   * - model_beta (project)
     - >= 0.1, <= 0.16 of the error
     - 0.1365 (ss)
     - 0.0235
     - 0.1421 (ss)
     - 0.0179
     - B1
   * - pulse_select
     - >= 45 % of period
     - 48.46 (ss)
     - 3.46
     - 48.17 (ss)
     - 3.17
     - S1
   * - gate_pulse_area (project)
     - >= 85 % of the largest
     - 98.68 (ss)
     - 13.68
     - 98.91 (ss)
     - 13.91
     - S1
   * - gate_pulse_wrong (project)
     - <= 0 pulses
     - 0 (ss)
     - 0
     - 0 (ss)
     - 0
     - S1
   * - gate_pulse_missing (project)
     - <= 0 pulses
     - 0 (ss)
     - 0
     - 0 (ss)
     - 0
     - S1

- O1: `signoff sim signoff/ricochet.toml osc --corner C --at temp=T` at each corner and both
  temperature ends, one run at a time. The rows of this table take the worst of the six.
- B1: `signoff sim signoff/ricochet.toml beta --corner ss`. The model_beta margin is taken at ss
  alone, where run CI6 read 0.1365; the row's worst corner in run CI6 was tt.
- S1: `signoff sim signoff/ricochet.toml select --corner ss`.

The osc rows move with the plate bias, not with the wire loads: the off switches' drains sit at
less reverse bias, so the ring runs 0.7 to 1.0 % slower at band 0 and the fine range shrinks
against the band step, which takes the least band overlap from 0.390 to 0.369. The switch_v row
is new and misses its limit on the on switches (Design failures, On bank switches overstressed
from drain to gate); held at vdd, the off plates read 145.43 % at ff and -40 C in the same bench
(run O0, the same commit with the ring of commit 4ee5f0c).

The larger switches on band bits 0 to 4 and fine bits 3 and 4 came after these runs. They take
switch_v to at most 107.73 % of vdd (run CI9) and band 0 down by 6 to 8 %, which is the move of
osc_high in the final table, and they moved every band at 4 GHz down by one.
