Design review
=============

The plan was reviewed before any circuit was drawn, by reading and by hand arithmetic, and each
finding below was worked as a concrete failing case. A second reading of the plan added the cases
S1 to S5. This page keeps the result. Status says whether the fix exists in the design today
(built) or is still open (not yet built), and the last column names the test or run that covers it
once built. A case marked not yet built is also a row of the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - An injector from a phase node to ground only kicks while the node is high or moving, so the
       pulse settles in the trough where the snapshot reads the same whether early or late. The
       tracker then holds a standing offset and a reference spur of about -30 dBc.
     - Injector k shorts ph_k to ph_k+4, so its kick is zero at the pair's crossing and changes
       sign across it. Sampler k compares the same pair.
     - Kick bench (kick zero against sampler decision), loop bench ref_spur.
     - built
   * - R2
     - high
     - A sign-only tracker stepping the fine code toggles between two codes, a 7 ps square wave
       with a -28 dBc line at 7.8 MHz.
     - The sign is integrated into a fine code with 6 fractional bits and a first-order
       delta-sigma dithers the LSB every reference period.
     - RTL test of the tracker; jitter and frac_spur rows of the model.
     - built (logic; frac_spur from the model with the logic co-simulated; the dither's jitter is
       a source of the noise budget, run CI2)
   * - R3
     - high
     - With the fine range at 4/3 of a band step, a binary search at mid-scale can end a whole
       step away while the fine code reaches only 2/3 of a step, so about 30% of words fail.
     - After the search the chosen band and its neighbour are counted and the nearer is kept.
     - Logic bench word sweep; lock_time row.
     - built
   * - R4
     - medium
     - Count sampled on refb but prescaler state on tsam, and the counter stepping on the prescaler
       wrap, read four cycles low in 10 to 15% of periods.
     - Count and prescaler state are both sampled on tsam, and the counter steps on the prescaler's
       1 to 2 transition. Sign and lock error come from the snapshot alone.
     - Divider bench (count consistent at every tsam phase); FLL settling in the logic bench.
     - built (prescaler state sampled on tsam, count chosen in the logic from two counters);
       divider bench at ss and ff right except within 2.5 ps of a ring edge (pending)
   * - R5
     - medium
     - The transistor loop could neither start with 25 ps of error nor fit a 0.5 us ramp into the
       run.
     - The loop bench presets band, fine and strength codes and the ring's node voltages so that
       the first injection meets an error of about 30 ps.
     - lock_start, lock_typical, pulse_enable rows.
     - built
   * - R6
     - high
     - Self-test in the reference domain stops its own clock when it cuts the reference.
     - Self-test runs on clk_div and lowers ref_en from a flop on refbn while the reference is low.
     - selftest rows; logic bench.
     - built (logic bench and model bench self-test)
   * - R7
     - high
     - A reference returning at a random phase with injection resumed at full strength moves an
       edge by up to half of beta times a period.
     - The flag sets the hold asynchronously and releases it synchronously, and acquisition
       restarts at strength 0 (see also S4).
     - Model return run; logic bench; lor_codes_held row.
     - built (logic bench return cases, lor bench)
   * - R8
     - high
     - A watchdog on f_ring/8 has no threshold that both flags within 4 periods and never flags
       during the band search.
     - The watchdog counts pre1 (f_ring/4) and flags at the last full count plus 3.
     - Logic bench at 14.0, 16 + 1/64 and 18.0; lor_flag row.
     - built (logic bench, lor bench)
   * - R9
     - medium
     - A word change while locked moves edges by 5% plus the MASH term, and a change of N_int slips
       cycles for about 13 us.
     - A write of FCW drops injection at a refbn edge and reruns acquisition (see also S2).
     - Logic bench word-change case; model word-change run.
     - built (logic bench word change); model word-change run not yet built
   * - R10
     - high
     - At ss, 125 C and word 18 the target lies above band 0, no cal_fail rises and the sequencer
       waits for ever.
     - cal_fail also rises at a fine end with unchanged error and at 5 us without lock.
     - Logic bench calibration-failure case.
     - built (logic bench calibration-failure cases)
   * - R11
     - high
     - A coarse bank of 1.7 times the fixed capacitance at an on-to-off ratio of 6 gives a tuning
       ratio of 2.1 against the 2.6 needed.
     - The bank switches about 3 times the fixed capacitance at a ratio above 8.
     - osc_low, osc_high, band_overlap rows.
     - built (osc bench at both temperature ends of every corner)
   * - R12
     - high
     - The reference spur terms all sit at f_ref and add in amplitude, and sampler skew had no
       allotment.
     - Pulse disturbance and supply coupling get -46 dBc each, tsam skew is held within 2 ps and
       the FLL gain is scaled by the band code.
     - Kick bench skew; ref_spur and fll_bandwidth rows.
     - built; tsam skew up to 7.5 ps with the doubled wire loads (pending)
   * - R13
     - high
     - At beta = 0.25 a +2 eighth select step gives a 43.75% high time.
     - Beta is held between 0.10 and 0.16 by a strength target indexed by the band code.
     - pulse_select and injection_bandwidth rows; beta printed by the loop bench.
     - built (band-indexed table)
   * - R14
     - medium
     - 120 ns of the whole transistor loop takes 25 to 60 CPU minutes a corner.
     - The loop run is at most 100 ns and its CPU time is printed.
     - cpu_min figure of the loop bench, in the README results.
     - built
   * - R15
     - medium
     - The jitter budget had no flicker term although the kit keeps BSIM-CMG's default flicker
       parameters.
     - White and flicker noise come from .noise, and ring devices use twice the minimum length.
     - Phase noise by source plot; jitter row.
     - built: the model bench's noise budget takes white and flicker noise of every ring device,
       header included, from .noise at 16 bias points of the cycle (run CI2)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - high
     - The search can leave the FLL 3/8 of the fine range from mid-scale, with 1/8 (about 1%) left
       for drift. A 3% supply droop or warming then runs the fine code into its end, injection
       holds at most about 10 MHz, and nothing moves the band or restarts acquisition.
     - Size the fine range and overlap for the ring's measured supply and temperature drift from
       the worst code the search can leave, and rerun acquisition from the band search on loss of
       lock.
     - Ring bench supply sensitivity; osc bench; logic bench loss-of-lock case.
     - relock from the band search built; fine range against drift not yet checked
   * - S2
     - high
     - A new fraction with the same N_int reruns acquisition from the FLL in the old band. From
       16.0 to 16.9 the fine code needs 225 MHz and has 160 MHz, so the part never locks.
     - Every FCW write reruns the band search (2.6 us in all).
     - Logic bench writes of 16.0 to 16.9 and back.
     - built (logic bench)
   * - S3
     - high
     - Near an integer word (16 + 2^-16) the early or late sign follows the MASH residue for
       thousands of periods at a time, so the tracker settles on the median and moves the output
       by up to half an eighth at about 30 kHz.
     - The sign of the known MASH residue is subtracted from each early or late sign before the
       tracker integrates it.
     - RTL tracker test at 16 + 2^-16 over a whole pattern; model run at 16 + 2^-16 over 33 us.
     - built (logic); model run not yet built
   * - S4
     - high
     - After a loss of reference, acquisition restarts from alignment. A dropout during the band
       search, or a long one with supply drift, leaves the ring further off than injection can
       pull, and the part never relocks.
     - Restart from the band search with injection off once the hold is released.
     - Logic bench return after an interrupted search and with the ring detuned by 2%.
     - built (logic bench)
   * - S5
     - medium
     - At 16 + 15/128 the residue reaches 15/16 of an eighth, so the snapshot error passes one
       eighth with the ring's own memory and jitter, and the lock flag never rises.
     - Judge the snapshot against the pointer corrected by the MASH residue rounded to the nearest
       eighth.
     - Lock tests at 16 + 15/128 with jitter.
     - built (logic bench at 16 + 15/128)

Review of the first transistor loop
-----------------------------------

The first loop on transistors was read as a review reads a design: netlists, benches,
measurement code and the recorded figures, with short injgen runs at ss and ff and the whole loop
at tt run again with the strength code at 0. Each finding below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - L1
     - high
     - The lock error fits only the phase of a 4 GHz grid over ten periods, so a free-running ring
       within 1 MHz passes, and with a pure drift the bench read beta 0.05 and a 31 ps start.
     - Lock is shown by the count in every period, a correction of the right sign after a phase
       step and a held phase at the end of the settling run. Beta comes from successive changes
       of the error.
     - Rows lock_count, lock_correction and lock_held; tests of the loop measurements on a decay,
       a drift, early and late starts, a factor of 2 and a missing edge.
     - built; every lock row met at tt, ss and ff (README, Lock)
   * - L2
     - high
     - The injection window was three small inverters into 1.3 fF, 139 ps at ss and 47 ps at ff,
       so beta spread 3.5 times and ss did not lock.
     - Window and gate driver come from replica ring stages on the same band code, the varactor
       sets the slope, and a strength table by band removes what is left.
     - Kick bench beta at every corner; lock rows at every corner.
     - built; with the doubled wire loads beta reads 0.125 to 0.152 at the seven corner and
       temperature points and 0.137 to 0.148 at the four crossings (runs K2 and X)
   * - L3
     - high
     - tsam came from the window chain with a trim that held at tt and one code only, 34.5 ps from
       the kick centroid at ss.
     - tsam is tapped from the replica chain at the pulse's centroid.
     - Kick bench skew at every corner and code; ref_spur at every corner.
     - built; skew up to 7.5 ps against the 2 ps aim with the doubled wire loads (pending); the
       model decides at the measured flip
   * - L4
     - high
     - The whole deck cost 23 CPU seconds per simulated ns, so the 100 ns loop and its calibration
       took 51 minutes a corner and CI 57 minutes.
     - Two-run loop bench, calibration on stepped-code runs of the reduced deck, the counter in
       the logic, a CPU budget for every bench.
     - CPU minutes printed by every bench; CI wall time in the README.
     - built; loop bench over its CPU budget (pending)
   * - L5
     - medium
     - The ring moves 1.28% per % of supply while injection holds about 0.06%.
     - The header stays near triode, the sensitivity is measured and stated, and loss of lock
       reruns acquisition from the band search.
     - osc bench supply sensitivity; model run with a 7 mV supply step.
     - built: sensitivity printed by the osc bench at every corner and temperature end, and the
       model bench's supply steps print the largest step held and the relock time after 7 mV
       (run CI2)
   * - L6
     - medium
     - The sampler loaded the ring more while tsam was high (about -43 dBc at f_ref), and codes
       changed on refb's rising edge inside the injection window.
     - Sampler input load equal in both clock phases; codes change on refb's falling edge.
     - Sampler bench period change; ref_spur; wrapper test of the code timing.
     - built
   * - L7
     - medium
     - No test reached the loop bench's own measurement.
     - The loop measurements live in tools/ with short tests.
     - tests of tools/loop_measure.py.
     - built
   * - L8
     - medium
     - Figures were reported from a run that never locked.
     - Each figure is reported with the run that shows lock, and everything not built is listed.
     - Pending list.
     - built
   * - L9
     - high
     - With strength code 0 the first cut still pushed the ring 2.7 MHz off the word.
     - The kick curve is measured on the reduced deck with every real load, at the table's codes
       and at code 0, out to +-30 ps on both sides.
     - Kick bench at every corner (code 0 shift within 0.2 MHz); lock_correction.
     - built; code 0 within 0.022 MHz at every corner

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - P1
     - high
     - A starved header costs band 0 at ss and 125 C its 4.6 GHz and still passes most of a
       supply change.
     - The header stays near triode and a supply move beyond the hold range is a loss of lock,
       flagged and relocked from the band search.
     - osc at ss and 125 C; model run with a 7 mV step.
     - built: header near triode, osc at ss and 125 C and the model's supply steps (run CI2)
   * - P2
     - high
     - Reduced decks without the divider leave ph0 lighter, so the transistor run started 1.4 to
       10 MHz off the word.
     - Reduced decks keep every load on ph0 to ph7 and drop only the logic; the transistor run
       fails above 1 MHz of offset and prints its drift before the step.
     - Loop bench ring_offset_mhz and pre_step_drift_ps at every corner.
     - built
   * - P3
     - high
     - The tracker's dither at ss moves the phase as much as a step's corrections, and a
       settling run that stops when the phase stops moving cannot fail lock_held.
     - The transistor run holds the fine code, the step is 25 ps, a correction must remove 5%,
       and the settling run has 100 periods.
     - Rows lock_correction and lock_held.
     - built
   * - P4
     - medium
     - A 200-device divider saves too little CPU time, and the varactor fault cannot fail
       injection_bandwidth.
     - Counter in the logic; the varactor fault aims at the project's own beta row.
     - CPU minutes of every bench; the varactor fault.
     - built
   * - P5
     - medium
     - The Gray count changes one counter delay after the prescaler's step, so a tsam in that gap
       reads four cycles low.
     - The count is chosen from two counters on opposite pre1 edges by the sampled prescaler
       state, which is right at every tsam position.
     - Divider bench with tsam stepped by 5 ps through a prescaler cycle at ss and ff; logic bench.
     - built; ties within 2.5 ps of a ring edge (pending)

Review of the loop at three corners
-----------------------------------

The loop with the doubled wire loads was read again as a whole: netlists, benches, the loop
model, the measurement code, the logic, the CI script and the sign-off configuration, with the
whole transistor loop run at tt, ss and ff, the model bench at tt, short injection-path runs at
the three corners, the noise budget at tt and Yosys mapping of the logic onto the kit's flops.
V2, V3, V5, V8 and V9 are circuit and logic repairs that come after the sign-off time is cut.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - V1
     - high
     - CI took 109 of its 120 minutes. The spec check used about 381 CPU minutes and the
       varactor fault reran the 30 to 39 minute model bench at every corner. Every command
       bench repeated the band search and trim.
     - Each bench finds its own preset codes in one stepped transient and at most two timing
       runs. The varactor fault moves to a short beta bench, osc takes the divider's input stage
       only, and every bench keeps a CPU budget, 300 CPU minutes for the whole of CI.
     - CPU minutes of every bench printed by the bench and summed in the README; CI's wall time.
     - built; runs CI6 and CI7 used about 240 and 265 CPU minutes and 41 and 43 minutes of
       make check (runs CI4 and CI5: 272 and 271, 44 and 48), with the model bench and at
       times the beta bench over their own budgets; run CI9 used about 138 and 22, with every
       bench within its budget on a less loaded machine
   * - V2
     - high
     - The sampler decides 7.5 ps (tt, -40 C) to -1.7 ps (ss, 125 C) from the kick zero, so the
       tracker parks the phase where half the saturated kick is spent every period, the ring
       sits about 1 MHz off the word and lock_held misses at tt.
     - tsam from replica stages on the ring's supply with scaled loads, through a copy of the
       driver and gating delay less the sampler's aperture, or a trim set at calibration. The
       loop bench adds the skew's spur term to the measured spur.
     - Row tsam_skew on the beta bench at every corner and a recorded run at both temperature
       ends and words 14 and 18; lock_held; ref_spur with the skew term.
     - spur term built; row tsam_skew built on the beta bench (+4.08, +0.73, +1.48 ps at tt, ss
       and ff in run B3, missed at tt) and the off-corner run recorded (run SK: +0.73 to +8.47 ps
       over both temperature ends and words 14 and 18, README); three fixed paths have missed the
       row (Design failures, Sampler skew spread too wide for a fixed tsam path) and the
       calibration trim is not built (pending, tsam_skew); lock_held is met at every corner in
       run CI9; the model with its flip moved to the kick zero (run MZ) holds the same supply
       steps at ss and ff and none at tt
   * - V3
     - high
     - The pulse bus, the sel and selb lines and the code lines across the ring carry the single
       wire estimate. At ss, 125 C, 1.15 fF more on pulse costs about 0.18 ps of lock error
       against 0.14 ps of margin.
     - Doubled loads on every net of the ring, injector and gating array, and strength headroom
       at bands 2 and 3.
     - Kick and loop benches at ss with the doubled loads; doc/wire_loads.rst.
     - loads doubled on every named net (commit 4ee5f0c), margins in doc/wire_loads.rst from
       run CI9, where lock_start, lock, lock_count, lock_correction and lock_held hold at ss
       (grid error 4.54 ps) and model_agreement does not (pending); the table keeps code 15 spare
       above bands 0 and 2 (at ss, 125 C, band 1 takes code 13) but no code below the fast bands'
       code 1; a larger bank copy on pulse, a stronger driver and a larger varactor were tried
       (runs SP, DR, VR) and kept out (pending, strength_table_spare)
   * - V4
     - high
     - A supply step of 0.5 mV drops lock at every corner and relock takes 2.9 to 3.5 us,
       because the header rejects nothing and injection holds about 2 MHz.
     - The datasheet states the step held and the relock time. A regulated ring supply is the
       first mode planned once the specification is built.
     - Supply steps of the model bench at every corner.
     - built (stated, not mended)
   * - V5
     - medium
     - Off bank plates pulled to vdd through 2 Mohm a fin swing from 0.39 to 1.02 V at tt, so the
       bank switches see up to 1.5 times vdd.
     - Off plates biased inside the rails, no device above vdd + 10 %.
     - Ring run printing the largest voltage across any bank switch.
     - built: the off plates sit on vdd/2 dividers and read at most 95.7 % of vdd in the osc bench
       (145.4 % before), and with more switch fins on band bits 0 to 4 and fine bits 3 and 4 the
       on switches read at most 107.7 % from drain to gate (121.1 % before) at all six points of
       the osc bench (run SW2), judged by the project row switch_v
   * - V6
     - high
     - lock_start read back the model's own placement, lor_injection_off and lor_codes_held read
       0 with or without the watchdog because a stopped reference has no refb edges, and a
       22-period run started within 1 MHz cannot slip a cycle.
     - lock_start is read on transistors at the first injection after the step. The lor bench
       gives the reference back as a stray edge and then for good. lock_count is stated as a
       set-up check and loop-full carries the count.
     - lock_start at every corner; a recorded lor run on a copy whose watchdog does not gate.
     - built
   * - V7
     - medium
     - The whole transistor loop from a start placed on the tsam-to-crossing axis was still
       moving at 100 ns at every corner.
     - loop-full places its start from the kick zero and runs a fixed count of periods.
     - make loop-full at tt, ss and ff, recorded in the README.
     - built; ss still moving (pending)
   * - V8
     - high
     - 195 flops have signal reset values, which the kit's flops cannot map.
     - Constant reset values, presets loaded synchronously, hold_sync set and reset
       asynchronously; the reset test checks internal state.
     - Yosys mapping with no unmapped cell; flow rows.
     - built; make synth maps 564 flops with none unmapped, and the reset test checks every
       state bit; flow rows pending
   * - V9
     - high
     - lock stays high through a loss of reference, the watchdog never flags after a reset with
       no reference, detune and force_error cross clock domains unsynchronised, and an FCW write
       never reaches the MASH in manual mode.
     - lock cleared on hold, watchdog armed at reset, two-flop synchronisers, FCW loads in
       manual mode.
     - Logic bench cases for each.
     - built; a reference stopping in the band search's first step is flagged up to 5.76
       periods late at ss (listed known misses, pending)
   * - V10
     - medium
     - The noise budget's assembly had no test and the dither test passed anything from 0.05 to
       3 ps.
     - Known-answer tests of the assembly on a small netlist and the dither pinned to 10 %; the
       budget states its figure of merit.
     - Tests of the noise budget.
     - built

Review of the plan as changed for V1 to V10
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - W1
     - high
     - The first budgets added to 261 CPU minutes before tests, below what the benches could
       reach, and the stray-edge and flip runs would add 50 to 100 more.
     - Budgets restated from measured rates (about 280 for benches and 45 for faults), osc on the
       divider's input stage and a shorter dwell, one stray edge, the skew spur computed.
     - CPU minutes of every bench and their sum in the README.
     - built
   * - W2
     - high
     - A committed preset table is checked only by frequency, which strength moves by 0.02 MHz,
       so a stale strength passes, and at ss one fine code is 2.2 MHz.
     - No committed presets. Each bench finds its own codes, strength comes from the RTL table
       at run time, and the confirmation passes within the larger of 1 MHz and half a fine step.
     - Preset CPU minutes printed by every bench.
     - built; mismatch bench excepted (pending)
   * - W3
     - medium
     - With the fine code held, the transistor run cannot be parked at the flip.
     - The skew's spur term is computed from the bench's own kick curve and flip and added in
       amplitude to the measured spur.
     - ref_spur with both parts printed.
     - built
   * - W4
     - high
     - A tsam trim table by band cannot hold 2 ps, because one band serves points 6 ps apart,
       and a table written from the sign-off points meets the row by construction.
     - Repair the path, or let the chip set the trim at calibration.
     - tsam_skew row and the recorded off-corner run.
     - the trim is not built; the tsam_skew row and the off-corner run (run SK) are, and no trim
       table by band is used
   * - W5
     - high
     - Synchronising every crossing would stop self-test's restore of ref_en and delay the
       watchdog's gating, and a watchdog armed from a partial first interval flags a running
       reference at about half of all reset phases at ff.
     - Synchronisers on data crossings only, the three asynchronous paths kept, the arming
       constant held until the first full interval, reset released at several phases.
     - Logic bench cases.
     - built; reset released at 16 phases raises no flag at tt, ss and ff

Review of the loop after the sign-off budget
--------------------------------------------

The loop as landed within the sign-off budget was read again with its kick measured over a whole
ring period at tt and ss, the loop bench's step reversed at every corner, other integer words at tt
and a bit-true model of MASH, tracker and saturated kick at near-integer words. X1 to X5 came from
that reading and Y1 to Y6 from a second reading of the plan as changed for them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 25 10

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - X1
     - high
     - Near-integer words. Every pointer step of an eighth saturates the kick, so the injection
       rectifies the steps into an offset that follows the first accumulator and the tracker adds
       a dead band an eighth wide. The model over one pattern at 16 + 2^-16 read -22.4 dBc.
     - A residue-steered delay of the injection edge with a full scale of one replica stage,
       planned as a mode beyond the specification with its own row.
     - Pattern runs at 16 + x/65536 (x = 1, 16, 64, 128) and just below 17 + 7/8.
     - measured, not built: runs PW at tt (-19.4 to -31.0 dBc); the delay and its row are not built (pending, review_s3_model_run)
   * - X2
     - high
     - The kick repeats every half ring period and has a second stable zero half a period late,
       where the snapshot reads the opposite sign. The model closed its table with zero kick at
       half a period and kept the restoring sign, so cold start and relock were judged on a curve
       the transistors do not have.
     - The model's table reaches past both unstable zeros and is closed with the half-period
       repeat. The logic re-labels the pointer by four eighths when the ring is held at the
       other crossing, and holds the tracker while the ring lies nearer that crossing.
     - Unit tests of the model's kick; logic bench starts 70 and 110 ps from the crossing; the
       same starts on the model once outside CI.
     - built: the half-period closure with its unit tests (commit 20ca3a7), moved to each word with the ring period (commit ee405df, run CI18), the relabel and tracker hold (commit bba71fd), run LB at tt, ss and ff, and run ST2, where every model start locks at tt, ss and ff
   * - X3
     - high
     - The kick is weaker on its late side, and the loop bench stepped toward whichever side lay
       beyond the zero, the strong side at tt and ff. With the step reversed three binding rows
       missed at two corners.
     - The net correction at least 5 % of the error from 10 to 36 ps on both sides of the lock
       point, from the window's width and timing.
     - kick_margin on the beta bench; the loop bench's step toward the weaker side at every
       corner; words 14 and 18 at tt, ss and ff once outside CI.
     - built in part: kick_margin reads 0.060, 0.069 and 0.060 at tt, ss and ff on the rising-top driver (run CI16) and the loop bench steps toward the weaker side, but lock misses at tt and ff and at words 14 and 18 (runs CI16 and OW3, pending lock, lock_typical and outer_words_lock)
   * - X4
     - medium
     - With the reference missing from power-up or stopping after its first edge nothing was
       flagged, and the cal_fail timeout counted refb edges.
     - The watchdog's arming constant, and a cal_fail timer that restarts at every entry to the
       band search and stops while the watchdog's flag is set.
     - Logic bench cases: refb low from reset, refb stopping after one edge, reset released at 16
       refb phases with the reference running.
     - built: in run LB both cases flag within 3.42 periods at tt, ss and ff, and reset at 16 phases raises no flag
   * - X5
     - medium
     - The kick table and presets came from static-code decks, the loop from a co-simulated deck
       that ran the ring about 1 MHz faster, half the injection's hold range.
     - Frequencies that are compared come from decks that agree within 0.1 MHz.
     - Both ring frequencies shown at one corner; loop-full's pull-in against its kick curve.
     - built in part: the decks agree within 0.03 MHz at ss (run DK), and the 1 to 1.7 MHz came from the preset reading the ring's start-up, which the loop benches no longer do; loop-full at ss still ends unsettled (pending, loop_full_runs, logic_deck_offset)
   * - Y1
     - high
     - A kick row of 1.5 ps at 10 ps needs beta of 0.15 on both sides, against a ceiling of 0.16.
     - The row is a ratio of net correction to error, at least 0.05.
     - kick_margin.
     - built: tools/kick_margin.py with its unit tests
   * - Y2
     - high
     - A row judged from the kick zero can pass while the step from the lock point fails.
     - The ratio is taken from the lock point out to 36 ps on either side, net of the standing
       kick there, and the beta bench's table reaches that far.
     - kick_margin from the lock point.
     - built: the beta bench extends its table until it reaches 36 ps from the lock point
   * - Y3
     - high
     - An on-chip strength calibration from the periods until the snapshot flips back measures
       the tracker's parking point, not the kick, and adds up to 2 µs to the lock.
     - Dropped from the plan. The margin must come from the window's shape.
     - None needed.
     - not built, by the plan
   * - Y4
     - medium
     - Words 14 and 18 on the beta bench in CI would take CI to about 344 CPU minutes.
     - Words 14 and 18 once outside CI at three corners; the 70 and 110 ps starts in the logic
       bench's behavioural ring and once on the model outside CI.
     - CPU minutes in the README.
     - built: words 14 and 18 at tt, ss and ff in run OW3; the starts in run LB and run ST2
   * - Y5
     - medium
     - A cal_fail timer run from reset stops a start whose reference arrives 2 µs late.
     - The timer restarts at every entry to the band search and stops while the watchdog's flag
       is set.
     - Logic bench case with the reference arriving 2 µs after reset.
     - built: the timer already restarted at each band search entry; in run LB the reference 2 µs late locks with no cal_fail at tt, ss and ff
   * - Y6
     - medium
     - Gating the tracker to periods of small residue gains about 5 dB and leaves it shut for
       about 25 µs at 16 + 2^-16.
     - Dropped. The tracker keeps every period until the residue-steered delay is built.
     - Pattern runs recorded before the delay.
     - built: the tracker keeps every period; runs PW recorded
