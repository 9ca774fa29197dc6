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
     - built (logic); model rows not yet built
   * - R3
     - high
     - With the fine range at 4/3 of a band step, a binary search at mid-scale can end a whole
       step away while the fine code reaches only 2/3 of a step, so about 30% of words fail.
     - After the search the chosen band and its neighbour are counted and the nearer is kept.
     - Logic bench word sweep; lock_time row.
     - not yet built
   * - R4
     - medium
     - Count sampled on refb but prescaler state on tsam, and the counter stepping on the prescaler
       wrap, read four cycles low in 10 to 15% of periods.
     - Count and prescaler state are both sampled on tsam, and the counter steps on the prescaler's
       1 to 2 transition. Sign and lock error come from the snapshot alone.
     - Divider bench (count consistent at every tsam phase); FLL settling in the logic bench.
     - built (divider, consistent at 4 and 7 GHz at tt); a 15 ps window above 7 GHz and the
       logic bench not yet built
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
     - not yet built
   * - R7
     - high
     - A reference returning at a random phase with injection resumed at full strength moves an
       edge by up to half of beta times a period.
     - The flag sets the hold asynchronously and releases it synchronously, and acquisition
       restarts at strength 0 (see also S4).
     - Model return run; logic bench; lor_codes_held row.
     - not yet built
   * - R8
     - high
     - A watchdog on f_ring/8 has no threshold that both flags within 4 periods and never flags
       during the band search.
     - The watchdog counts pre1 (f_ring/4) and flags at the last full count plus 3.
     - Logic bench at 14.0, 16 + 1/64 and 18.0; lor_flag row.
     - not yet built
   * - R9
     - medium
     - A word change while locked moves edges by 5% plus the MASH term, and a change of N_int slips
       cycles for about 13 us.
     - A write of FCW drops injection at a refbn edge and reruns acquisition (see also S2).
     - Logic bench word-change case; model word-change run.
     - not yet built
   * - R10
     - high
     - At ss, 125 C and word 18 the target lies above band 0, no cal_fail rises and the sequencer
       waits for ever.
     - cal_fail also rises at a fine end with unchanged error and at 5 us without lock.
     - Logic bench calibration-failure case.
     - not yet built
   * - R11
     - high
     - A coarse bank of 1.7 times the fixed capacitance at an on-to-off ratio of 6 gives a tuning
       ratio of 2.1 against the 2.6 needed.
     - The bank switches about 3 times the fixed capacitance at a ratio above 8.
     - osc_low, osc_high, band_overlap rows.
     - built (ring); osc bench not yet built
   * - R12
     - high
     - The reference spur terms all sit at f_ref and add in amplitude, and sampler skew had no
       allotment.
     - Pulse disturbance and supply coupling get -46 dBc each, tsam skew is held within 2 ps and
       the FLL gain is scaled by the band code.
     - Kick bench skew; ref_spur and fll_bandwidth rows.
     - built (skew, spur measured); FLL gain scaling not yet built
   * - R13
     - high
     - At beta = 0.25 a +2 eighth select step gives a 43.75% high time.
     - Beta is held between 0.10 and 0.16 by a strength target indexed by the band code.
     - pulse_select and injection_bandwidth rows; beta printed by the loop bench.
     - built (strength preset); band-indexed table not yet built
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
     - built (ring lengths); noise budget not yet built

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
     - not yet built
   * - S2
     - high
     - A new fraction with the same N_int reruns acquisition from the FLL in the old band. From
       16.0 to 16.9 the fine code needs 225 MHz and has 160 MHz, so the part never locks.
     - Every FCW write reruns the band search (2.6 us in all).
     - Logic bench writes of 16.0 to 16.9 and back.
     - not yet built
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
     - not yet built
   * - S5
     - medium
     - At 16 + 15/128 the residue reaches 15/16 of an eighth, so the snapshot error passes one
       eighth with the ring's own memory and jitter, and the lock flag never rises.
     - Judge the snapshot against the pointer corrected by the MASH residue rounded to the nearest
       eighth.
     - Lock tests at 16 + 15/128 with jitter.
     - not yet built
