Design failures
===============

Each failure met while bringing the loop up is kept here with its symptom, cause and fix, in the
order it was met.

Kit cells rejected by the simulator
-----------------------------------

- Symptom: a deck that instantiates the kit's inverter or flip-flop stops while parsing, although
  the same deck with our own devices runs.
- Cause: the kit's cell netlists name their transistors M..., and ngspice binds OSDI BSIM-CMG
  models only to instances whose names start with N. The cells also carry a W parameter that
  BSIM-CMG does not have.
- Fix: tools/kitcells.py copies the cells that a deck needs, with their parasitic subcircuits,
  into the run folder, renames M to N and drops W. Nothing of the kit is copied into the
  repository.

No operating point for the whole deck
-------------------------------------

- Symptom: the first deck with all nine blocks spent twelve CPU minutes in the operating point
  and failed gmin and source stepping; with the divider removed it still failed after the
  transient ramp.
- Cause: the ring at its metastable point, the cross-coupled latches, the sense amplifiers and
  the divider's flip-flops give Newton many nearby solutions, and the ring's .ic values fight
  its own latches.
- Fix: every loop deck starts with uic from initial conditions (charged supplies and a
  travelling-wave snapshot of the ring). The ring start is then the same in the calibration runs
  and the closed loop, which the start-error placement relies on.

Loop run far over its CPU budget
--------------------------------

- Symptom: one nanosecond of the whole transistor deck took 74 CPU seconds, so the 100 ns run
  would have taken two hours a corner.
- Cause: the first divider used 53 kit cells (18 flip-flops). The kit's cell netlists carry
  their extracted RC, and these cells alone took 85% of the run time (0.3 ns: 27 s with the
  divider, 4.3 s without it).
- Fix: the counter and sampling flops are built from our own transistors, and the deck runs with
  the KLU solver (16.6 s against 27 s for the same 0.3 ns).

Presets lost at time zero in co-simulation
------------------------------------------

- Symptom: in the first co-simulated deck every code stayed unknown until the first reference
  edge, although the logic resets asynchronously.
- Cause: d_cosim sets the module's ports before any Verilog process starts, so the falling edge
  of the reset at time zero never reaches the flops.
- Fix: the co-simulation wrapper pulses its own reset once every process has started, which loads
  the presets at once.

Fine DAC step at the major carry
--------------------------------

- Symptom: at band 10 the ring ran 47 MHz faster at fine code 53 than at code 64, about forty
  fine steps in one, so the fine code chosen by interpolation missed 4 GHz by 52 MHz.
- Cause: each fine bit was sized as a plain binary capacitor, but a capacitor behind an off
  switch still loads the node through the switch's drain capacitance (77 aF for one fin), so the
  small bits changed the node far less than their share.
- Fix: every fine bit is sized from dC = C^2/(C + Cd) with the measured Cd and trimmed from
  simulation, which brings the major-carry steps within 0.1 LSB. The loop bench also finds the
  fine code by bracketing on measured frequency instead of trusting a straight line.

Ring frequency changed with the reference running
-------------------------------------------------

- Symptom: the closed loop drifted by 2.2 ps a period although calibration had put the ring
  within 0.1 MHz of 4 GHz.
- Cause: the sense amplifiers load the phase nodes more while tsam is high (0.20 fF against
  0.09 fF per node), which lengthens the ring period by 0.35 ps for half of every reference period.
  Calibration ran without a reference.
- Fix: the fine code is trimmed on the frequency measured over one whole reference period with
  the reference running and injection off.

Start error missed by 13 ps
---------------------------

- Symptom: the first injection met the ring 43 ps early where 30 ps had been aimed for.
- Cause: the logic's outputs start low, so for the first 30 ps the ring ran at band 0 and fine 0
  while the timing run had held its codes from time zero.
- Fix: the timing run drives the codes through the same co-simulated logic, with injection held
  off, so both runs see the same start.

Kick saturated and the loop drifted to the other crossing
---------------------------------------------------------

- Symptom: started 43 ps early, the loop never pulled in. The error grew by 0.5 to 4 ps a period
  and passed 90 ps by the end of the run.
- Cause: with a 34 ps pulse the kick was linear only within 5 ps and fell to 0.7 ps at 30 ps on
  the early side, because the 60-fin ring stages hold the nodes at the rails outside the
  crossing. A small frequency error was then enough to carry the phase past the midpoint, where
  the same injector pulls toward the opposite crossing.
- Fix: the pulse window was widened to about 100 ps with a 7-fin injector, which raises the kick
  at 30 ps to 3.2 ps on the late side and 2.4 ps on the early side with beta still 0.12 at
  strength 8. The loop bench starts with the ring late, on the stronger side.

Repeated time points rejected by the waveform reader
----------------------------------------------------

- Symptom: the first whole 100 ns run at every corner finished its simulation and then failed
  with "time does not increase at line 14653".
- Cause: with the logic co-simulated, ngspice writes a time point more than once at each event
  breakpoint, and the reader treated every repeat as a garbled file.
- Fix: the reader keeps the last of the rows that repeat a time and still fails on time that
  goes backwards. A test case with repeated rows covers it, and the loop bench of that time could
  re-measure a finished run folder, so the figures of those runs were recovered without
  simulating again.

Start error short of its aim
----------------------------

- Symptom: aimed at 30 ps with the ring late, the first injection at tt measured 23.0 ps, so the
  start-error row is missed.
- Cause: the widened pulse begins about 50 ps before tsam, so by the time the crossing is
  measured the first pulse has already removed about 7 ps. The timing run, which has injection
  off, cannot see that.
- Fix: the start error is now taken from the settling run on the model, which places its first
  injection at 30 ps from the reference edge and the model's own phase, so no pulse acts before
  the error is read. The transistor run starts in lock and is judged on its step response.

Fine trim leaves an unmeasured code
-----------------------------------

- Symptom: at ss the closed loop ran at fine 95 (4.0015 GHz with the reference running), while
  the first pulse had been placed from the timing run at fine 96 (3.9987 GHz). The ring then ran
  1.5 MHz fast, and the phase drifted through the weak kick instead of locking.
- Cause: the trim in benches/loop.py alternated between 95 and 96 (half a code apart in
  frequency at ss, where a code is 2.2 MHz) and, on its last pass, stepped the code once more
  after the last measurement.
- Fix: the trim keeps every code it measured with its timing run and runs the loop at the
  measured code nearest 4 GHz, so the loop and its timing run always share a code.

Reset lost at time zero in co-simulation
----------------------------------------

- Symptom: every code from the logic stayed unknown in the timing run, so the ring ran at
  3.79 GHz with its code inverters at mid-rail, where band 10 and fine 108 give 4.00 GHz.
- Cause: the deck held the logic's reset low from time zero. ngspice sets the ports before any
  Icarus process runs, so the logic never saw a falling edge of reset, and the wrapper's boot
  pulse cannot make one while reset is already low.
- Fix: the decks hold reset high at time zero and pull it low from 50 to 300 ps, so the logic
  sees a real reset edge.

Step limit against its half
---------------------------

- Symptom: the whole deck ran at 30 CPU seconds per simulated ns at a 1 ps step limit, so the
  22-period transistor run alone would take about 46 CPU minutes a corner against the loop
  bench's 30.
- Cause: the step limit sets the cost, because the ring's edges keep the step at its limit.
  Measured on the timing deck at tt (4 GHz, reference running): 0.5 ps gives 4.000647 GHz at
  55 s/ns, 1 ps gives 4.000375 GHz at 30 s/ns, and 2 ps gives 3.999287 GHz at 15 s/ns.
- Fix: every transistor run of the loop and kick benches takes a 2 ps limit, so the 1.09 MHz
  that it costs against 1 ps is the same in the calibration, the timing run and the loop, and
  cancels. The criterion of 0.2 MHz against half the step is not met by 2 ps, nor by 1 ps
  (0.27 MHz against 0.5 ps). A step that meets it (0.8 ps or less) costs at least 35 s/ns, which
  no CI budget of this design holds.

Pulse window from small inverters
---------------------------------

- Symptom: beta spread 3.5 times over corners and ss never locked; at ss the window was 139 ps
  and at ff 47 ps while the ring period stayed at 250 ps.
- Cause: the window came from three 1-fin inverters into 1.3 fF, whose delay follows the corner
  and not the ring.
- Fix: four replica ring stages at a sixth of the ring's width, each loaded by a sixth of the
  coarse bank on the same band code, time the window (0.34 to 0.37 of the period at every
  corner), and the strength table by band sets the varactor.

Strength range short at the slow corner
---------------------------------------

- Symptom: with a 4 to 7-fin gate driver, beta at ss reached only 0.08 at code 15 (pulse peak
  0.51 V).
- Cause: the driver could not lift the injector gates far enough within the window.
- Fix: an 18-fin driver and the band copy on the pulse node; ss now needs code 12 for 0.131.

Code 0 still injected
---------------------

- Symptom: with strength code 0 the slowest varactor ramp still crossed the injector threshold at
  ff, and a weak pulse every period pulled the ring off its frequency.
- Fix: the window NAND takes inj_en and a code other than 0, so code 0 holds injection off
  (0.002 to 0.018 MHz of shift at the three corners).

tsam at the window end
----------------------

- Symptom: the sampler decided about 31 ps after the kick zero.
- Fix: tsam is tapped one replica stage earlier. The skew left is up to 4.7 ps (pending), because
  the sampler's own decision delay moves more over corners than the tap.

Prescaler state read through charge sharing
-------------------------------------------

- Symptom: the state-1 region read S = 3 at ff.
- Cause: the sample flops took q0 and q1 directly, which float while their TSPC stage precharges,
  and a master pass gate opening onto them shared its charge.
- Fix: the flops sample the static copies q0b and pre1n, and the flop that sees ph0 at tsam has
  its clock delayed by four inverters so that it samples at the tsam crossing.

Sampler loading the ring in one clock phase
-------------------------------------------

- Symptom: the ring's period changed by 381 fs between tsam high and low, a 1.52 ps triangle and
  about -42 dBc at f_ref.
- Fix: a dummy input pair per phase pair, clocked on the opposite phase, so the load is the same
  in both phases (-3.2 fs, -84 dBc at tt; -69 dBc at ss).

Count one ring cycle low
------------------------

- Symptom: in the logic bench, 50 to 92 of about 1350 periods counted one ring cycle low.
- Cause: the prescaler state lags ph0, so a tsam just after a ph0 edge sees the old state.
- Fix: the phase detector corrects the count from the snapshot and the previous period.

Logic codes unknown under reset
-------------------------------

- Symptom: the sequencer's codes came out unknown after reset.
- Cause: their reset values came from registers reset on the same edge.
- Fix: reset values are taken straight from the preset ports, and the tracker's integrator loads
  the preset fine code under reset, so manual mode holds its code from the first period.

False cal_fail at band 0
------------------------

- Symptom: cal_fail rose when band 0 was the right answer.
- Cause: a signed error was compared with an unsigned limit.
- Fix: signed comparison, and logic bench cases that lock at band 0 and band 31.

Model error off the discrete map
--------------------------------

- Symptom: the model's error drifted 0.03 ps an injection away from the sampled-loop map.
- Cause: the held phase converged only to the default reltol of 1e-3.
- Fix: the model deck runs at reltol 1e-6.

Model beta from a saturated kick
--------------------------------

- Symptom: the model bench read beta = -0.03 at tt.
- Cause: it started 25 ps off, where the measured kick has turned over.
- Fix: beta is taken from a small step off the lock point.

Bench scripts hiding standard modules
-------------------------------------

- Symptom: a bench named select.py broke every script started from benches/ with "module
  'select' has no attribute 'select'", and benches/model.py hid the model package from the loop
  bench.
- Cause: a script's own folder comes first on Python's path.
- Fix: the select bench is benches/phase_select.py and model/ is a package.

Ring frequency creeping after the start
---------------------------------------

- Symptom: the transistor step run at tt and ss did not correct a 25 ps step. At tt the error
  held near 10.5 ps for a few periods and then grew by 0.2 to 1.5 ps a period, faster each
  period. The kick curve from the kick bench looked right, and the ring's phase after one
  injection at a 4 ns reference period moved as a clean step (3.0 ps at tt, 3.4 ps at ss) with
  no tail.
- Cause: the ring's frequency rose by about 0.1 MHz a nanosecond from the start (2.7 MHz in 26 ns
  at tt, with the reference running and injection off). The plate of every bank capacitor whose
  switch is off floated, started at 0 V, dipped below vss on each low half-cycle so that the
  switch conducted, and crept up over microseconds. The short timing run set the fine code on
  the early frequency, and the loop then ran against a growing drift. The creep at ff was not
  measured, and the loop held there.
- Fix: every off plate of the ring's banks and of the replica stages in the pulse generator is
  held at vdd through 2 Mohm a switch fin, which settles in about 1.5 ns. The benches start with
  the off plates at vdd and run each code setting of a stepped measurement from its own start.
  At tt the ring then holds its frequency within 0.03 MHz from 3.5 ns to 20 ns.

Transistor step not corrected at tt and ss
------------------------------------------

- Symptom: the sign-off rehearsal left the 25 ps step uncorrected at tt and ss, while ff held its
  phase and removed the step at the kick's saturated rate of about 1.5 ps a period.
- Cause: the ring's creeping frequency (previous entry), not the kick. The kick bench's edges
  0.75 ns apart and the loop's 4 ns period see the same kick, as the run with one injection at a
  4 ns period showed.
- Fix: with the bank plates held, the step run at tt and ss removes the step with no wrong
  correction and a grid error of 3.6 ps at tt and 3.8 ps at ss.

Tracker still moving after 100 periods
--------------------------------------

- Symptom: with the held plates, the model's settling run at tt still moved 0.13 to 0.17 ps a
  period over its last 40 periods, while ss and ff held.
- Cause: the sampler flips 5.5 ps after the kick's zero at tt, so the tracker has to move the
  fine code by about one step to hold the phase at the flip. At one fraction LSB a period, and
  after winding up in the wrong direction during the 30 ps pull-in, it needed more than 100
  periods. The model also decided at tsam rather than at the measured flip, which hid part of
  this.
- Fix: the model's snapshot decides at the flip that the loop bench measures, and the tracker
  waits 16 periods of injection alone before it integrates, then steps two fraction LSBs a
  period. The model then reads 0.02 ps a period at tt, -0.02 at ss and -0.002 at ff, and the
  fractional spur is unchanged (-39.1 dBc at tt, -37.8 dBc at ss).

FLL bandwidth over the limit at ss
----------------------------------

- Symptom: the model bench read 1.07 MHz at ss.
- Cause: the gain law (band + 11)/64 took the ring's fixed period as 11 band steps at every
  corner and ignored the word. The fitted rings give about 9.3 at ss, 10.5 at tt and 13.2 at ff.
- Fix: a gain of (17 band + 109)(512 - fcw[20:12])/2^18 fine codes a count, which holds the loop
  gain of one update at 0.32 to 0.38 over words 14 to 18 at every corner, with six fraction bits
  in the FLL state so that rounding to whole codes leaves no dead band of up to 1.6 codes at ss.
  The logic bench now runs a ring fitted at each corner, and reads the FLL gain from the logic's
  own step.

FLL bandwidth not printed at tt
-------------------------------

- Symptom: after the held plates moved tt's 4 GHz point to fine 124, the model bench printed no
  FLL bandwidth at tt.
- Cause: at word 16 + 1/64 the FLL started only 7 codes from its end, too few for the fit, and
  the bench printed the figure only when every word gave one.
- Fix: the figure is the worst of the words that give a fit, and at least two must.

Retime fault not seen by the select bench
-----------------------------------------

- Symptom: with the retime flops clocked on refb, the select bench still read 48.55 % at tt.
- Cause: the bench moved seld 0.5 ns after the reference edge. With the product's timing (seld
  one flop delay after refb's rising edge) the fault cuts off the outgoing gate pulse of that
  same edge, which weakens the kick but widens, not shortens, the output pulse.
- Fix: the bench drives seld with the product's timing and measures every injector gate pulse.
  Project rows judge the smallest scheduled gate pulse area and any missing or misrouted pulse,
  and the fault is aimed at the area (19.8 % at tt, 64.9 % at ss, 4.8 % at ff with the fault,
  95.2 % or more without).

Fine DAC step at the major carry with the doubled wire load
-----------------------------------------------------------

- Symptom: with the ring's wire loads doubled, the loop bench's trim at ff (band 23) read
  4.0010 GHz at fine 127 and 3.9943 GHz at fine 128, a step of 9.5 LSB.
- Cause: each bank capacitor changes the node by C^2/(C + Cp). Doubling the plate's wire load
  raised Cp from about 0.16 to 0.31 fF on the small fine bits, which shrank their steps by up to
  37 %, while the large bits hardly moved. The coarse LSB shrank by 3 % against the MSB for the
  same reason.
- Fix: every coarse and fine capacitor was resized to keep its on-to-off change with the new Cp.
  That first pass left the MSB 1 to 2 LSB short (fine 128 ran faster than 127 at ff), so bits 6
  and 7 were raised a further 1.3 and 1.8 % from ring runs at tt and ff. The major-carry steps now
  read 0.3 to 1.6 LSB at both corners (run D, below the table in the README).

Calibration stopped at ss with the doubled wire loads
-----------------------------------------------------

- Symptom: the loop bench at ss stopped in calibration with "ring does not oscillate at band 5
  fine 128 (2 edges)".
- Cause: the doubled loads moved 4.0 GHz at ss from band 3 to band 2, but the search still
  stepped bands 1 to 5 around the old guess. Band 5 runs near 3.2 GHz there, and a 0.85 ns
  segment can hold only two of its rising edges.
- Fix: the band guesses follow the doubled loads (ss starts at band 2), and the band runs of the
  calibration hold 1.1 ns, three whole periods of the slowest band a search steps. The error now
  says that a segment can be too short as well as that the ring may not oscillate.

Kick zero too far from the bench's guess
----------------------------------------

- Symptom: the kick bench at ss and -40 C stopped with "fewer than two points near the kick zero".
- Cause: its points are placed around a fixed guess of -13 ps for the kick zero, and at that
  crossing the zero lies near -21 ps, so only one point fell within the 6 ps of the fit.
- Fix: when fewer than two points lie within 6 ps of the zero, a second run places six more
  around the zero that the first run found. Run X1 (kick at ss and -40 C) then read beta 0.146
  with the zero at -21.2 ps.

Step still moving at ss with the doubled wire loads
---------------------------------------------------

- Symptom: the loop bench at ss read a grid error of 5.51 ps over the last ten periods, against
  the limit of 5 ps, where the single wire load had given 4.14 ps. Count and corrections were
  right.
- Cause: at ss the loop calibrates at band 3, whose strength code 11 came from the single wire
  load. The doubled phase-bus load takes more charge for the same kick, so the kick's peak fell
  from 1.85 to 1.63 ps a period. The 23 ps step is removed at that saturated rate, so the phase was
  still moving through the last ten periods.
- Fix: three further codes were run at ss, each a whole loop bench run: code 12 read 5.30 ps,
  code 13 read 5.10 ps and code 14 read 4.86 ps (kick peak 2.13 ps a period). Band 3 takes code
  14. The margin is small, because the saturated kick and not beta sets the recovery, and a wider
  linear range of the kick is the lever that is left.

Tracker still moving at tt with the doubled wire loads
------------------------------------------------------

- Symptom: run CI2 read lock_held 0.176 ps a period at tt (limit 0.1), where the single wire
  load had given 0.020. ss and ff read 0.017 and 0.054.
- Cause: with the doubled loads the sampler flips 12.4 ps from the point where injection alone
  holds the ring at tt (8.8 ps before). The tracker integrates two fraction LSBs a period after
  its 16-period wait, and the injection lags each code change by about seven periods, so the
  phase crawls to the flip at about 0.25 ps a period, reaches it near period 90 and overshoots by
  1.8 ps. The last 40 periods hold part of that swing. The settling run's errors were reproduced
  from the logged block figures with the model alone (0.0568 CPU minutes a run).
- Fix: not made yet. Two trackers were tried on the same reproduction at tt, ss and ff and
  neither is kept: four LSBs a period while the sign repeats and one after a change read 0.111,
  0.023 and 0.018 ps a period; four LSBs after the sign has held four periods and one otherwise
  read 0.231, 0.077 and 0.050. Both reach the flip sooner but swing around it for longer, because
  the sign-only integrator has no damping against the injection's lag. A proportional path on
  the fine code is the next candidate, and it must be checked against the fractional spur and
  the dither's jitter before it replaces the present tracker.

Loss-of-reference rows that could not fail
------------------------------------------

- Symptom: run CI2 read 0 for lor_injection_off and lor_codes_held at every corner, and the
  rows would have read 0 with no watchdog at all.
- Cause: the reference stopped for good, so no edge of refb came after the flag to fire a pulse
  or load a code. Giving one edge back was not enough for the codes. In manual mode the tracker
  is still in its 16-period wait, so no code of the lor run moves on any edge, held or not.
- Fix: the lor bench gives one stray edge 3.5 periods after the last injection, after the flag,
  and the reference returns for good 4.25 periods after it, a quarter period off the old grid.
  Its logic wrapper (then benches/lor_logic.sv, now the loop wrapper with +write_band) writes the next band through the register port on the first
  injection edge, and the handshake hands the write to the reference domain on the stray edge,
  where the sequencer loads it unless the hold keeps it out. Two planted bugs show that both rows
  can now fail, in Icarus (tests/test_lor_logic.py) and in one lor run each at tt on a copy of
  commit eaaf30d. With hold_gate.patch (inj_en not gated by the hold) the bench read one pulse
  after the flag, on ig0 0.12 ns after the stray edge. With codes_hold.patch (codes not frozen
  under the hold) it read one code change, the band write loading on the stray edge's fall. The
  unpatched bench read 0 and 0 at tt and ss.

Whole deck ahead of the preset's timing run
-------------------------------------------

- Symptom: the lor bench places its first injection so that tsam meets a ring crossing of the
  preset's timing run, but at tt it read tsam 13.9 ps after the crossing (ss: 1.8 ps before it).
- Cause: with the same codes and initial conditions, the whole co-simulated deck runs its ring
  14.0 ps ahead of the reduced deck from the first crossing on (0.220 against 0.234 ns at tt),
  and the gap stays at 12.7 to 14.0 ps over the next 20 crossings. The two decks differ in the
  divider's reset for the first 0.3 ns and in how the codes arrive (bridges from the logic
  against static sources). Which of these moves the start was not traced.
- Fix: none in the lor bench, which needs the ring held and not placed at a given error. Its
  error at the four injections stayed within 0.3 ps at tt (13.9 to 14.2 ps) and 0.7 ps at ss,
  where injection alone holds the ring. A bench that places a start error in the whole deck from
  the preset's crossings must measure this offset in its own deck.

Test tolerances lost in pytest.approx
-------------------------------------

- Symptom: the tracker dither test passed anything from 0.05 to 3 ps. Pinned to 10 % of a
  hand-derived cycle, it still passed a model whose injection removed half of beta.
- Cause: pytest.approx keeps its absolute tolerance of 1e-12 when only rel is given, and a time
  in seconds is smaller than that, so any two such values compare equal. For the same reason the
  white floor test passed with a wrong literal: -120 dBc/Hz from 10 kHz to 125 MHz at 4 GHz is
  0.6291 ps with both sidebands, as phase_noise_dbc defines L, not 0.4446 ps.
- Fix: the noise tests set abs=0 wherever they compare seconds. test_kick.py, test_duty.py,
  test_phase_select.py and test_waveform.py still compare times with the default and were not
  changed here.

Step limit against its half, further attempts
---------------------------------------------

- Symptom: at the 2 ps step limit of every transistor bench the ring moves by about 1 MHz against
  1 ps, so the plan's criterion (0.2 MHz and 0.1 ps of edge time against a run at half the step)
  is not met, and a fixed step that meets it costs over 35 CPU seconds per ns.
- Runs: one short ring run per setting through blocks.ring_edges on the reduced deck at tt, band
  10 fine 128, 0.35 ns of start-up and 1.25 ns measured, schematic. The runs were made on commits
  ad8920c to 40eb378, which share every circuit and benches/blocks.py and benches/deck.py. The step
  options were set at run time in place of the ".option method=trap klu" line and the tran step
  limit. A run at 0.25 ps serves as the reference (3.876711 GHz, 115 CPU s per ns).

  .. list-table::
     :header-rows: 1

     * - Setting
       - GHz
       - Against its half
       - Edges (ps)
       - CPU s per ns
     * - trap, 2 ps limit (as the benches run)
       - 3.875393
       - -1.004 MHz
       - 0.42
       - 14.3
     * - trap, 1 ps limit
       - 3.876397
       - -0.313 MHz (against 0.25 ps)
       - 0.13
       - 35.0
     * - trap, trtol 1 in place of 7, 2 ps limit
       - 3.875392
       - -1.009 MHz
       - 0.43
       - 16.1
     * - gear, second order, 2 ps limit
       - 3.871936
       - -3.531 MHz
       - 1.50
       - 17.7
     * - trap, no step limit, reltol 1e-4, trtol 1
       - 3.875941
       - -0.270 MHz
       - 0.14
       - 15.4
     * - trap, no step limit, reltol 1e-4, trtol 0.5
       - 3.876211
       - -0.335 MHz
       - 0.11
       - 19.8
     * - trap, no step limit, reltol 1e-4, trtol 0.25
       - 3.876546
       - -0.026 MHz
       - 0.03
       - 23.0
     * - trap, no step limit, reltol 1e-4, trtol 0.125
       - 3.876571
       - finest of the series
       - finest of the series
       - 34.5

  The half of a fixed limit is the limit halved, and the half of a tolerance run is the run at
  half its trtol. No 0.5 ps run was made, so the 1 ps row is taken against the reference.
- Cause: with trap the ring's period error goes as the square of the step (1.32 MHz at 2 ps and
  0.31 MHz at 1 ps against 0.25 ps). A tighter trtol changes nothing while the fixed limit sets the
  step. Gear damps the ring's edges and reads three times further off. Without a fixed limit the
  truncation error of the ring's own edges sets the step, short at the edges and long between
  them: at trtol 0.25 the steps run from 0.51 to 2.56 ps (1.66 ps on average), and the run reads
  0.026 MHz and 0.03 ps from its half and 0.165 MHz and 0.08 ps from the 0.25 ps reference.
- Fix: not made. trap with no fixed limit, reltol 1e-4 and trtol 0.25 meets the criterion on the
  ring at tt, but costs 23.0 CPU seconds per ns against 14.3 in these short runs, and 24.1 against
  12.2 over a 4 ns segment (run of commit 40eb378). That doubles every transistor bench, which is
  already over its budget at 2 ps, so the benches keep the 2 ps limit and its offset cancels as
  before. The setting was not tried on the whole deck, where the divider's and the logic's edges
  also shorten the step, nor at ss or ff. trtol 1 with no fixed limit costs the same as the 2 ps
  limit and halves the offset to the reference (0.77 MHz), but it does not meet the criterion.

Divider sweep spaced by the period in reset
-------------------------------------------

- Symptom: at the four crossings (run X) the divider bench read every count right except within
  2 ps of a ring edge, but its tsam sweep left holes of 7.3, 32.0, 60.1 and 6.4 ps in the
  prescaler cycle against its limit of 6 ps.
- Cause: the sweep places each tsam from a ring period that a probe measured with the divider
  held in reset and the bank plates starting at 0 V. The sweep walks the prescaler cycle at 5 ps
  a pair of edges, four ring periods apart, so an error of a fraction of a picosecond in the period
  piles up over the 150 edges into holes of tens of picoseconds.
- Fix: the probe holds reset only to 1 ns, then runs the divider with tsam pulsing for 3 ns and
  measures the period there, and every run starts with the off plates at vdd. The held and
  running periods now differ by 0.15 ps at ss and 0.07 ps at ff. The sweep also takes six steps
  beyond one cycle, and the hole is measured against four times the period seen in the sweep
  itself.

Restart read on a ring edge
---------------------------

- Symptom: at ss with cfac and rfac at 0.85 the reset check failed, with tsam 1 ps from a ring
  edge after the second reset.
- Cause: the restart read was placed 2.3 periods after the release, and the release sits a
  quarter period before a rising edge, so the read fell 0.05 of a period after an edge, within
  a few picoseconds of it at every corner. The check also had no tie allowance.
- Fix: the read is placed half way between the third and fourth edges after the release, from
  the edges of the probe extrapolated at the running period, and it is judged with the sweep's
  tie allowance: a read within 2.5 ps of a ring edge may give the count on either side of that
  edge, and any other mismatch fails.

Count captured on refb too late at ss
-------------------------------------

- Symptom: with the phase detector's correction applied to every step of the divider bench
  (commit 2a5d210), 6 steps at ss, 9 at ss and -40 C and 7 at ss with the passives at 0.85 read
  the phase 32 eighths (four ring cycles) low after the correction, from 2 ps before to 23 ps
  after the ring edge that takes the prescaler to state 3. Every other step, those that the
  snapshot corrected included, read right, and ff and its two crossings read right throughout.
- Cause: the phase detector captures both Gray counts on refb and, in state 3, takes the rising
  count less one, whose last step came one ring edge before tsam. It needs the delay from refb to
  tsam plus the divider's delay from ph0 to pre1 to stay under one ring period. At ss the reduced
  deck's timing run at the bench's codes gives 116 ps from refb to tsam, pre1 follows ph0 by 90 to
  121 ps in the same run, and the period is 187.5 ps. The largest refb lead that reads every phase
  right is 83 ps at ss, 57 ps at ss and -40 C and 83 ps with the passives at 0.85, against
  measured leads of 116, 95 and 108.5 ps. At the loop's 4 GHz codes at ss (band 3, fine 29,
  commit 65429e8) the lead is 133 ps and every phase reads right up to 147 ps, so the lock
  point keeps only 14 ps.
- Fix: the phase detector takes the rising count in states 0 and 1 and the falling count in
  states 2 and 3 (edges = 4 x count + state), a count whose last step came two ring edges before
  tsam in every state. Applied to the waveforms of the same three runs, it reads every phase right
  at the measured leads, and up to leads of 264, 201 and 257 ps. With it the RTL tests and the
  logic bench (48 runs) pass. The divider bench was not rerun with the changed logic, because it
  applies the correction rule in its own code.

Fine profile carried to another band
------------------------------------

- Symptom: the first preset finder in one stepped run needed a second timing run at tt and
  -40 C (band 12 fine 82 ran 1.01 MHz fast with the reference running, against 1 MHz) and at ff,
  125 C and 0.665 V (band 12 fine 177 ran 2.2 MHz fast), which took it to 4.4 and 4.5 CPU
  minutes against 4.
- Cause: to turn a bit off only once in the run, the fine codes 0, 128 and 255 went on a
  neighbour of the chosen band, and the code was read from that band's profile. Taken as a
  constant period step, the profile put band 12 at tt and -40 C within 0.7 codes but missed by
  two at ff; taken as a fraction of the period, it hit at ff and missed by 1.3 at tt. Neither
  holds to the 0.8 codes that a 1 MHz tolerance leaves at a 1.2 MHz step.
- Fix: the fine codes run on the guessed band itself, and a neighbour that is run only at fine
  128 settles for 0.8 ns after a bit turns off instead of 1.5 ns, which keeps the run within
  5.6 ns. When the nearest band is not the guessed one, the next stepped run adds its fine codes.

Fine codes read during the ring's start
---------------------------------------

- Symptom: with the guessed band's fine codes first in the stepped run, the loop bench's preset
  at ss read band 2 fine 0 5.5 MHz and fine 128 2.4 MHz lower than the same codes read after
  3 ns, and its first timing runs missed by 3.7 MHz at ss and 2.2 MHz at tt, so both took a
  second run (3.8 and 4.0 CPU minutes).
- Cause: the ring starts slow after the travelling-wave start and recovers with a time constant
  of about 1 ns, still about 1 MHz slow at 3 ns.
- Fix: the fine codes are measured from 3.3 ns on, and the neighbour bands at fine 128, which
  need only a few MHz, fill the time before.

Preset confirmed on static codes, loop run on co-simulated logic
----------------------------------------------------------------

- Symptom: the first loop bench run on the shared preset at ss (band 2 fine 166, confirmed
  +0.28 MHz from the word) read five wrong corrections of five. After the 30 ps step the error
  sat near +19 ps for 20 periods, and between pulses the ring ran 1.85 MHz fast.
- Cause: the preset's timing run holds the codes with static sources, while the loop runs the
  logic co-simulated. At the same codes the co-simulated deck ran the ring 1.08 MHz faster
  (4.00136 against 4.00028 GHz with the reference running), and its start lagged the static one
  by 2.1 ps at ss and 11.8 ps at tt. Pulsing the IP's reset in the static deck (4.000272 GHz) or
  adding the logic's input bridges alone (4.000277 GHz) did not move the static deck, so the
  difference lies in the co-simulation itself and was not traced further. The saturated kick of
  about 1.6 ps a period at strength 13 cannot hold 1.85 MHz.
- Fix: find_preset takes the bench's own deck for its timing runs, so the loop bench confirms its
  code and places its first injection on the co-simulated deck that its transistor run uses.

Step removed too slowly at word 14
----------------------------------

- Symptom: the loop bench at tt and word 14.0, outside sign-off, read five wrong corrections of
  five and a grid error of 5.92 ps over the last ten periods. After the 30 ps step the error fell
  by 1.08 to 1.17 ps every period, from 28.7 ps above the settled error, and was still moving when
  the run ended. Count, start error (28.7 ps) and model agreement (10.5 %) were right.
- Cause: at 3.5 GHz the preset lands on band 12, where the strength table gives code 1. The kick
  there has beta 0.103 and saturates near 2 ps, and the ring's drift takes part of it, so each
  correction removes 3.8 % of the error, under the 5 % that lock_correction asks. Code 1 at band
  12 comes from tt at -40 C and 4 GHz, where the kick bench read beta 0.145.
- Fix: not made. Band 12 needs a higher code in rtl/strength_table.sv, to be chosen from kick
  runs at band 12 and then a loop run at word 14.

Step removed too slowly at word 18
----------------------------------

- Symptom: the loop bench at tt and word 18.0, outside sign-off (run W18, commit 49cc7be), read
  five wrong corrections of five, beta -0.026 from successive changes, a grid error of 5.33 ps
  and model agreement 17.1 %. After the 30 ps step (from -19.5 to +9.7 ps) the error fell by 1.09
  to 1.27 ps every period and was still 8.3 ps above the settled error when the run ended. Count
  (0 errors) and start error (29.2 ps) were right.
- Cause: at 4.5 GHz the preset lands on band 7, where the strength table gives code 5. The kick
  there peaks at -1.21 ps (at 0 ps on the tsam axis) against -1.56 ps at word 16, so 25 ps from
  the zero it is saturated and each correction removes about 4 % of the error, under the 5 % that
  lock_correction asks. Successive changes of a saturated kick are nearly equal, so the beta
  estimate from them reads near zero, and the model fitted to the nine-offset table follows the
  saturated part less closely than at word 16.
- Fix: not made. Band 7 needs a higher code in rtl/strength_table.sv, as band 12 does at word 14,
  to be chosen from kick runs at band 7 and then a loop run at word 18. Until then the datasheet
  may not take lock_correction, beta or the model's step response at words 14 and 18 from the
  model.

Whole loop started 15 ps off its placed error
---------------------------------------------

- Symptom: the first short run of benches/loop_full.py at tt placed its first injection 30 ps
  from the kick zero (e = 11.0 ps against a zero at -19.0 ps) and read 45.3 ps at that injection.
  Over the next five periods the error grew by 0.4 ps a period, because the kick fades that far
  from its zero (-0.48 ps at 49 ps) and the ring ran 0.49 MHz fast.
- Cause: the edges were placed from the crossings of the preset's timing run, whose deck drives
  the codes from static sources. In the co-simulated deck the fine code lines stay at 0 V for the
  first 60 to 100 ps, until the logic has left its reset, so the ring runs at fine code 0 for that
  time. Its crossings in the two decks differ by -14.0 ps from the first ring cycle and by -14.5 ps
  after 5 ns.
- Fix: a pilot run of the same co-simulated deck stops 0.5 ns after the first injection edge, and
  every edge of the whole run is moved by what the pilot missed (1.4 CPU minutes at tt). The
  second short run then read 29.97 ps at the first injection.

Whole loop still moving at ss
-----------------------------

- Symptom: run LF of benches/loop_full.py (commit 7b07347) at ss counted 16 cycles in every one of
  59 periods and corrected toward the kick zero, but its phase was still moving late at 0.32 ps a
  period over the last ten periods, 4.6 ps past the zero. tt and ff settled (0.072 and 0.089 ps a
  period).
- Cause: partly found. While the tracker waits its 16 periods, the error fell by only 0.25 ps a
  period at ss (0.36 at tt), where the kick curve of the same run at the start offset (-1.59 ps)
  and the preset's offset (+0.28 MHz) give 1.31. At ff the first correction matched the curve. The
  tracker then integrates the early sign for about 30 periods and winds the fine code from 166 to
  167, so the phase runs through the lock point, and 60 periods do not hold the unwinding. The
  pilot's crossings follow the preset's within 0.6 MHz (0.03, 0.36 and 0.54 MHz at tt, ss and ff),
  so most of the shortfall lies in the kick of the whole deck 25 to 30 ps from its zero against the kick
  bench's curve, not in the ring's offset. Why the two decks differ there was not found. The kick
  deck spaces its edges 0.75 ns apart with refb high for 0.35 ns, where the loop runs 4 ns
  periods, and that is the first difference to test.
- Fix: the cause lay in the preset's reading of the ring's start-up, not in the kick, as run LF2
  showed (Loop ring faster than its preset at ss).

Kick steps biased by the start-up in the beta bench
---------------------------------------------------

- Symptom: the first beta bench at ss read model_beta 0.097, below its 0.10 limit, and the two
  quiet edges with the same snapshot disagreed by 0.55 ps where the kicks are 0.3 to 1.6 ps.
- Cause: to save the pilot's run, the bench placed its edges from the preset's timing run and
  measured from the first edge at 0.8 ns. The quiet step of the ring still settles for a few
  nanoseconds after the start (-0.52, -0.24 and +0.05 ps at 0.8, 1.55 and 4.6 ns at ss), and a run
  with three quiet edges can fit only an offset and the snapshot's kickback, so the settling went
  into every kick.
- Fix: two quiet edges go before the measured ones and are left out, as in the kick bench's pilot,
  so that the first measured edge comes at 2.3 ns.

Step carried past the kick's reach at tt and ff
-----------------------------------------------

- Symptom: in run CI3 the loop bench's transistor run made five wrong corrections at tt (beta
  read 0.71 from successive changes) and left a grid error of 6.42 ps at ff, where the 25 ps step
  of run CI2 had been corrected at every corner. Model agreement at tt read 27.8 %.
- Cause: the step had been raised to 30 ps so that lock_start, now read on transistors, reads at
  least 25 ps, and it always delayed the reference. The injection-only lock point sits 5.5 ps
  late of the kick zero at tt and 2.9 ps at ff, so the delayed reference put the error 35 and
  33 ps past the zero, beyond the 30 ps that the kick restores. At ss the lock point sits 6.1 ps
  early of the zero and the same step was corrected.
- Fix: the step now goes toward the far side of the kick zero (earlier at tt and ff, later at
  ss), so the error after it lies 23 to 27 ps from the zero, and the kick table runs from -50 to
  +30 ps on the tsam axis so that the model sees the same part of the curve.

Settling run pushed away from its start at tt
---------------------------------------------

- Symptom: in run CI3 the settling run at tt moved from its 30 ps start to 41 ps before the
  tracker turned it, then overshot to -28 ps, and lock_held read 1.36 ps a period.
- Cause: the run starts 30 ps from the tsam-to-crossing axis, which is 49 ps late of the kick
  zero at tt. The kick there is -0.48 ps a period, and the preset left the ring 0.73 MHz fast,
  which adds 0.73 ps a period the other way. Run CI2's preset had left the ring 0.65 MHz slow, so
  the same start pulled in.
- Fix: the settling run now starts 30 ps late of the kick zero that the bench's own kick table
  gives, as the whole loop does. The model alone, fitted to the kick tables and presets of runs L4
  (tt) and CI3 (ss, ff), then reads 0.039, 0.012 and 0.004 ps a period at tt, ss and ff, and
  settles 0.1 to 0.5 ps from the snapshot flip.

Preset window with one crossing
-------------------------------

- Symptom: with the stepped search's windows cut from 0.6 to 0.45 ns, the search at ss stopped
  with one ring edge at band 2 fine 255.
- Cause: the ring runs at 3.81 GHz there, a period of 263 ps, and a window holds two crossings
  only when it lasts two periods.
- Fix: the windows stay at 0.6 ns, two periods at 3.3 GHz. The search was shortened by its
  settling times instead.

Fine code moved at ff by the earlier profile
--------------------------------------------

- Symptom: with the fine codes measured from 2.5 ns in place of 3.3 ns, the search at ff
  estimated fine 86.31, which rounds to 86 and would have confirmed 0.86 MHz fast, where the
  finder had confirmed 87 at +0.13 MHz.
- Cause: the ring still creeps up by 0.3 to 0.4 MHz a nanosecond after the start, so the earlier
  windows read fine 0 0.5 MHz slow and fine 128 0.2 MHz slow. At band 23 a fine code moves the
  ring by only 0.73 MHz, so the flatter profile moved the estimate by 0.4 of a code.
- Fix: the running shift was taken again from the timing runs at the codes found, which read
  0.57, 0.84 and 0.37 MHz below the new profile at tt, ss and ff, and set to -1.5e-4. The
  estimates are now 181.34, 166.23 and 86.86.

Kick table moved by placing from the preset
-------------------------------------------

- Symptom: kick_at placed from the preset's timing run at two ring periods an edge, with no
  pilot, read the kicks at 0 and +15 ps 0.18 and 0.17 ps smaller and the snapshot flip 1.1 ps
  later than the pilot-placed run at tt, where 0.05 ps and 0.3 ps were allowed.
- Cause: the timing run's f_ring leaves out the 0.5 ps that each quiet edge and the start-up add
  to the pilot's period (250.147 against 249.970 ps at tt), so the edges drifted up to 5 ps early
  of the pilot-placed run's. The kicks at the offsets are interpolated between nine points, and
  the flip is the middle of a 4 to 5 ps gap between decisions, so both follow where the edges
  land. Wherever the placed run had a point within 4 ps of a point of the pilot-placed run, the
  two curves agree within 0.1 ps.
- Fix: not made. kick_at keeps its pilot and its spacing.

Beta bench skew moved at ss by the shorter kick spacing
-------------------------------------------------------

- Symptom: with the beta bench's kick edges two ring periods apart, the tsam skew at ss read
  +0.45 ps against -0.15 ps at three periods, where model_beta and the transistor beta moved by
  1.8 % and 3.0 % and tt and ff moved the skew by 0.09 and 0.16 ps.
- Cause: the edges landed about 0.5 ps later on the error axis (the last decision at 0 from
  -19.22 to -18.69 ps, the first at 1 from -14.18 to -13.84 ps). The flip is read as the middle
  of that gap of about 5 ps, so it moved by 0.43 ps, and the kick zero moved by 0.18 ps the
  other way.
- Fix: not made. The skew is known only to half the sampler gap (2.4 ps at ss) at either spacing.
- Fix: not made. Placing the settling run's start from the kick zero, as the whole loop now does,
  is the repair. lock_held at tt is pending for the sampler's skew in any case.

Ring read slow just after a bank bit turns off
----------------------------------------------

- Symptom: with the osc sweep's wait after each code change cut from 0.15 ns to the settling of
  the code lines alone (30 to 160 ps), band 1 at fine 0 read 10 MHz slow at ss and 125 C, and
  bands 1 to 10 at fine 0 read 2 to 11 MHz slow at ff and -40 C, against the sweep of commit
  49cc7be (schematic, osc bench, commit 6ff484e).
- Cause: a bit that turns off leaves its plate at vss. The ring then pushes the plate below vss
  on each low half-cycle and the switch conducts, until the pull-up of 2 Mohm a switch fin has
  raised the plate, which takes about 1.5 ns. The ring is slowest in the first 0.1 to 0.2 ns and
  recovers over the rest. Held at band 1 and fine 0 from the cold start, the ring at ff and
  -40 C rose from 10.082 GHz (0.4 to 0.9 ns) to 10.119 GHz (after 5 ns), while at ss and 125 C
  it stayed within 1 MHz of 4.859 GHz from 0.4 ns on (runs outside sign-off on commit 6ff484e).
- Fix: a setting that turns any bit off waits 0.15 ns, as every setting did before. A setting
  that only turns bits on is not settled at once either: band 3 at fine 255 read 24 MHz high in
  its first period after band 0 turned on, at ss and 125 C, and within 1 MHz 0.2 ns later. It
  waits 0.15 ns scaled with the ring's speed. The slow part of the plate's rise still falls
  inside the windows that follow a turn-off, so at ff and -40 C those settings read a few MHz
  below the settled ring, as they did before (10.106 GHz for band 1 at fine 0 with the old
  sweep). The rows' own settings are not affected: band 0 at fine 0 keeps its cold-start timing,
  and band 31 at fine 255 has every bit on.

Speed scale lost after the sweep's reset
----------------------------------------

- Symptom: the first osc run with the speed probe (ff at -40 C, commit 98f9a90) finished its
  sweep and then stopped at the window list with "vector time_scale is not available", and every
  meas after it failed.
- Cause: a vector made with let belongs to the plot that was current, and the sweep's tran
  makes a new plot, so the scale computed after the probe was gone when the windows were
  computed.
- Fix: the scales pass to the window list through the string variables that alterparam already
  takes, and the deck stops before the sweep when a scale is outside its limits.

Supply step held only at a tight tolerance
------------------------------------------

- Symptom: the model bench's supply run at tt (deck of commit 49cc7be) dropped the lock flag on
  the return from the +0.25 mV step when it ran at a relative tolerance of 1e-4 or 1e-5, so
  0.25 mV read as lost. At 1e-6 and at 1e-7 the flag held through both 0.25 mV steps and first
  fell on the +0.5 mV step, as in run CI3.
- Cause: 0.25 mV moves the ring by about 1.8 MHz at 1.27 % per %, close to the roughly 2 MHz
  that injection holds, so the lock sits near the edge of its hold range and a looser tolerance
  on the ring's integrated phase is enough to tip it.
- Fix: the supply run keeps the settling runs' 1e-6. Only the cold starts and the self-test,
  which are read at flag and code events and came out the same at both tolerances, run at 1e-4.

Supply step of 0.25 mV lost at tt
---------------------------------

- Symptom: in run CI4 the model bench at tt lost the lock flag on the 0.25 mV supply step, which
  run CI3 and the model bench's own runs on commit 32c2c3d held. ss and ff still hold 0.25 mV and
  lose 0.5 mV.
- Cause: not isolated by a run. The model bench fits its model to a kick table measured as the
  beta bench measures its own, and since commit f7fcbb6 those edges fall two ring periods apart,
  which moved the beta bench's model_beta at tt from 0.1146 (run CI3) to 0.1172 (run CI4). The
  0.25 mV step sits at the edge of the hold range at every corner, because the sampler's skew
  spends part of the saturated kick every period, so a small change of the fit can move it
  across.
- Fix: not made. The tsam path at the kick zero, which widens the hold range, is the repair; the
  README states the step held at each corner as measured.


Tolerance kept through a resumed run
------------------------------------

- Symptom: a supply run at ff (deck of run CI5) that ran the cold start at 1e-4, stopped at the
  lock flag, set reltol to 1e-6 and resumed kept 58,000 to 60,000 time points a microsecond after
  the lock, as before it, where the supply run at 1e-6 takes 125,000 to 136,000. It took 1.73 CPU
  minutes against the 3.88 of run CI5.
- Cause: ngspice copies the options into the analysis when the analysis starts, and resume goes
  on with the same analysis, so an option set while it is stopped waits for the next tran. The
  run was in effect at 1e-4 throughout. It gave the same three supply figures at ff, but 1e-4
  loses the 0.25 mV step at tt (see "Supply step held only at a tight tolerance").
- Fix: none in the run. A start from the cold start's lock with its codes and phase cannot be
  built either, because the sequencer has no way to start in its tracking state. The cold start
  at the supply word now runs on into the supply steps at 1e-6 instead, which drops the separate
  cold start at that word.

Supply steps altered after the lock without breakpoints
-------------------------------------------------------

- Symptom: in the stand-in test of the cold start that runs on into the supply steps, the steps
  set with alter after the stop at the lock flag had no time point of their own (the nearest lay
  25 ps from a corner), where a supply source written into the deck puts one on every corner.
- Cause: a PWL source keeps the time of its next corner from the points it had and sets a
  breakpoint only when the run reaches that time. The held source had one corner, at the end of
  the run, so the altered corners were never reached as breakpoints.
- Fix: the supply source and the stop's arming source hold their value with a corner on every
  corner of the reference source, which are breakpoints already. At ff (commit da3c946) the run's
  time points are the same as those of run CI5's separate supply run through the lock up to
  1.1 ns after the relock step and differ after it. The step times that the run computes are
  not rounded to the nine digits of a deck, which is the likely cause, not isolated by a run.
  Every figure of the bench is the same as in run CI5 at ff, tt and ss. The cold start at the
  supply word now runs at the supply run's 1e-6, and at tt its FLL stepped to fine 161 where the
  1e-4 run stepped to 162, so the fit at word 14 reads 0.512 MHz against 0.517. fll_bw_mhz takes
  the largest word (0.556 MHz at 16 + 1/64) and did not move, but at a corner where word 14 sets
  it the figure can read a little differently.

Kick table moved by halving the kick run
----------------------------------------

- Symptom: the loop bench's kick table in two parallel runs of seven and six edges (a first cut
  of the parallel kick runs, not committed, on the reduced deck) read the snapshot flip at
  -17.79 ps at ss and -9.65 ps at ff, against -17.02 and -9.01 ps from one run in run CI5, and
  the kick at -10 ps at ss 0.065 ps stronger. The kicks of the first run's edges moved by
  0.03 ps at most.
- Cause: the first run is the one-run plan edge for edge, but the second run's edges no longer
  carry the placement error of the kicks ahead of them, so at ss they landed 1.7 to 1.8 ps from
  where one run put them. The flip is the middle of a gap of about 4 ps between the decisions
  either side of it, and the table is read between points up to 10 ps apart, so both follow the
  landing.
- Fix: the second run takes only the last group of kicks (0, 15 and 30 ps) and the closing quiet
  edge, and every edge that bounded the flip in run CI5 stays in the first run. The flip then
  reads as in run CI5 at tt, ss and ff. The kick at 0 ps at ss still reads 0.14 ps stronger
  (-1.79 against -1.65 ps), because it is read between points at -6.8 and +0.9 ps in place of
  -6.8 and +2.9 ps, and the quiet reference fitted over both runs moves the point at -6.8 ps by
  0.05 ps. This is not fixed.

Flop with an asynchronous set and reset rejected by read_slang
--------------------------------------------------------------

- Symptom: with the hold written as one flop that the watchdog's flag sets and rst_n resets, both
  asynchronously, Yosys stopped in read_slang with "multiple asynchronous loads unsupported".
- Cause: the slang front end built into Yosys 0.69 takes one asynchronous load a process, so it
  cannot describe the kit's DFFASRHQNx1 with both pins used, although read_verilog would.
- Fix: the two release flops shift the flag in on refb's falling edge and reset to zero, and the
  hold is the flag ORed with them. It still rises with the flag and falls on the second falling
  edge of refb after the flag clears.

Reference stopping after one edge flagged late at ss
----------------------------------------------------

- Symptom: in the logic bench at ss, before commit b718a6d, a reference that gave one
  edge after reset and stopped raised no flag within 8 periods, although a reference missing
  from reset was flagged after 3.03 periods.
- Cause: the sequencer left Idle on that first falling edge and set band 16, fine 128, so the
  ring slowed from 5.7 GHz at the reset codes to 1.9 GHz, while the watchdog's threshold was
  still the arming count sized for band 0 at ff. 17 pre1 cycles then took about 9 periods.
- Fix: the band search waits for a second reference edge, so a single edge leaves the ring at
  the reset codes (flag after 3.42 periods at ss, 2.31 at tt, 1.66 at ff). This is not fixed for
  a reference that stops after two or three edges, just after the search's first step: the last
  full count is then the fast ring's, and a probe of the bench outside CI read the flag after
  5.56 and 5.76 periods at ss and 4.21 at tt (2 and 3 edges; 3.01 at ff).

Sped-up ring faster than the arming count
-----------------------------------------

- Symptom: with the reset codes at band 0 and fine 0, lock_band_last (the tt ring at speed 2.06,
  so that the word needs band 31) raised the watchdog's flag with the reference running.
- Cause: that ring runs 17.3 GHz at band 0, 17.3 pre1 cycles a period, above the 16 that the
  arming count and margin allow in the first interval. The count is sized for the fastest
  corner at the reset codes (10.72 GHz on transistors at ff and -40 C, 11.74 GHz on the bench's
  ff ring), and no corner runs the ring this fast.
- Fix: the sped-up rings start from band 16 at mid-scale, which they reach within the count.

Reference stopping in the band search's first step flagged late
---------------------------------------------------------------

- Symptom: in the logic bench, a reference that stops two or three edges after reset is flagged
  5.56 and 5.76 periods after its last edge at ss, and 4.21 at tt after two edges, against 4.
  ff reads 3.01 and 2.85. A sweep of 1 to 40 edges outside the runner found the flag late at ss
  over most of the first search step as well, 4.29 to 4.71 periods for a reference stopping 5 to
  35 edges after reset (3.71 at every tenth edge), and within 4 periods from 36 edges on. From
  the fourth edge on, tt and ff stay within 3.6 periods.
- Cause: the search's first step moves the ring from the reset codes (band 0, fine 0) to band 16
  at fine 128, which at ss runs 1.9 GHz, 1.9 pre1 cycles a reference period. After two or three
  edges the last full count is still that of the band-0 ring (5 or 6 at ss), so the slow count
  must pass it by 3. Even with the slow ring's own count of 2, the flag needs the sampling phase
  (up to one pre1 cycle), two cycles of synchroniser and edge detection, 5 cycles for the last
  count and the margin, and one for the flag register, up to 9 cycles or 4.7 periods.
- Fix: none. The count of the first whole interval after a code change can do no better than
  the steady count, which already misses at ss, and a reference that stops inside that interval
  has no count of the new speed. Setting the flag on the edge that takes the count past its
  threshold, a cycle earlier with the same margin, was tried on a copy of the logic. It raised no
  false flag in the bench and brought tt to 3.89, but ss still read 5.06, 5.24 and 4.18 periods
  after 2, 3 and 13 edges, so it was not kept. Meeting 4 periods at band 16 at ss needs a smaller
  margin or a faster counting clock than pre1. The runs after 2, 3 and 13 edges stay in the bench
  at every corner, and the runner lists the late ones as known misses, each up to its recorded
  time.

Off plates creeping on a shared mid-rail bias
---------------------------------------------

- Symptom: with every off plate of the ring's banks biased through 2 Mohm a switch fin from one
  mid-rail node (a 20 kohm divider from vdd to vss, each bit's resistors gated by a PMOS on its
  code line), the ring at ss and 125 C (band 2, fine 128, scratch ring deck with 2 fF node loads)
  was still moving at 20 ns: up by 0.2 MHz a nanosecond from plates started at 0 V, down by 0.4 to
  0.5 MHz a nanosecond from plates started at vdd. The mid-rail node then sat 48 and 47 mV from
  vdd/2, and 21 mV from plates started at vdd/2.
- Cause: the plates of all off bits hang from the one node, about 0.9 pF at that code, so the
  divider's 10 kohm gives them a common time constant near 10 ns on top of each plate's own
  1.5 ns. A plate that a bit leaves at vss is raised by the switch's rectification almost to the
  middle, and the last tens of millivolts drain through the common node.
- Fix: each plate sits between its own two resistors of 4 Mohm a switch fin, one to vss and one
  to its bit's bias line, which a PMOS on the bit's code line holds at vdd while the bit is off.
  There is no common node but the bias line, which the PMOS holds within 4 % of vdd. From a cold
  start the ring then holds within 0.05 MHz from 5 ns to 12 ns at the same code.

On bank switches overstressed from drain to gate
------------------------------------------------

- Symptom: with the off plates at vdd/2, the osc bench's largest bank switch voltage reads
  115.8 to 121.1 % of vdd from drain to gate, against at most 95.7 % from drain to source (runs
  O1 on commit 94b61b0, every corner at both temperature ends).
- Cause: an on switch holds its plate at vss through a resistance that gives 2.3 to 6.2 ps of RC
  with its capacitor. On each falling edge of the node the capacitor's current pulls the plate
  0.12 to 0.14 V below vss while the gate sits at vdd. The edges are fastest at the low bands, so
  the worst reading comes from band bit 0. The plate bias does not bear on it, and the design
  with the plates at vdd had the same drain-gate voltage on its on switches.
- Fix: the switches carry more fins where their first band is fast. Band bits 0 to 4 have 18,
  30, 48, 84 and 108 fins (6, 12, 24, 48 and 96 before), and fine bits 3 and 4 have 2 and 3
  (1 and 2 before). Each resized bit's capacitor was raised to keep its on-to-off change at tt,
  and its divider resistors and bias PMOS follow its fins. The osc bench then reads 106.5 to
  107.7 % of vdd at the six points, worst at ss and -40 C on band bits 1 and 2 and fine bit 5
  (runs SW1 on commit 6c06952 and SW2 on commit 4774d06, schematic, the same figures in both,
  against 115.8 to 121.1 % in run SW0 on commit 951f4ce).
  The added off capacitance, 2.8 to 3.8 fF a node in small-signal branch decks, lowers band 0 at
  fine 0 by 6.1 to 7.6 % (ss at 125 C reads 4.90 GHz against the 4.6 of osc_high) and moves the
  bands that cover 4.0 GHz down by one at tt 25 C, ss 125 C and ff -40 C. slvt switches were not
  used, because at the same fins they lower the on resistance by only 5 to 8 % and leak 10 to
  25 nA a fin at 125 C into the plate dividers (scratch DC decks, not recorded).

Kick zero carried off by a pulse at the rail
--------------------------------------------

- Symptom: with tsam and the window close on one gate path, the sampler decided 5.4 and 5.2 ps
  before the kick zero at tt and ss, but 16.5 ps before it at ff (beta bench on trial netlists of
  injgen, branch inj, not in the product).
- Cause: at ff, band 23, even code 1 drove the injector gate to 0.97 of vdd, so the injector
  conducted over a plateau, and the kick zero sat 12 ps before the conduction's centroid against
  4 ps at tt and ss. The sampler's aperture delay is also smaller at ff (10.6 against 13.9 ps).
- Fix on the branch: the pulse's bank copy at four times the replica's sixth and the driver at
  24 fins, so that the gate peaks near 0.77 of vdd at every sign-off corner.

Window closed late through a loaded inverter
--------------------------------------------

- Symptom: a trial injgen that closed the window from an inverter on a4 shared with the tsam
  driver read beta 0.067 at ss (code 13) and 0.092 at tt (code 3), against 0.158 and 0.136 before.
- Cause: a4 rises 6 to 7 ps after b4 falls, and slowly, and the small inverter that also drove
  the tsam driver closed the window 30 ps later than the window NAND had on b4, so the gate sat at
  the rail for most of the window and conducted on both sides of the crossing.
- Fix on the branch: the window opens and closes through matched NAND gates on b1 and b4, and
  tsam takes a copy of the close path.

Repaired tsam path moved the lock point onto the kick's weak side
-----------------------------------------------------------------

- Symptom: with the replica behind a copy of the header, the ring's loads at a sixth, the window
  edges and tsam from one gate path and the strength table retuned (branch inj, commit d52be19,
  run INJ), the beta bench read a skew of 0.00, +2.12 and -1.48 ps at tt, ss and ff, and -3.9 to
  +5.3 ps at both temperature ends and words 14 and 18. The loop bench at tt then made five wrong
  corrections of five and read a grid error of 5.36 ps, where run CI6 had met both rows. model_beta
  fell to 0.083 to 0.099 at six off-corner points.
- Cause: the lock point now sits early of the kick zero, so the loop bench's 30 ps step lands on
  the kick's late side, which restores only 1.33 ps at 15 ps and 0.75 ps at 30 ps (review X3). The
  sampler's aperture also moves with temperature and the ring's slope, which no fixed path
  follows: the flip moves from -17.5 to -14 ps at ss between 125 and -40 C.
- Fix: not in the product. The path waits for a kick that removes a step from either side
  (kick_margin) and for a trim that the chip sets at calibration. The pending row tsam_skew keeps
  the figures.

Lock point moved onto the kick's late side by the plate bias
------------------------------------------------------------

- Symptom: the CI run of commit ef6a92c, the first with the off plates at vdd/2, failed lock
  (5.54 ps at tt), lock_correction (five wrong corrections of five at tt) and model_agreement
  (28.2 % at ss), all met in run CI6. The loop bench on commit 951f4ce (run L14) read the same at
  tt, and at ss a grid error of 5.06 ps with one wrong correction and a loop beta of 0.012. ff
  met every row.
- Cause: with the plates and the doubled wire loads the presets moved. At tt the ring went from
  0.73 MHz fast of the word (run CI6) to 0.17 MHz slow (band 9 fine 172), and a slow ring puts the
  injection-only lock point early of the kick zero (1.2 ps at tt, 5.4 ps at ss, which was slow in
  run CI6 as well). The bench's 30 ps step, taken toward the zero, then lands 28.9 ps late of it.
  There the kick restores 1.4 ps a period at tt and 1.8 ps at ss, against the co-simulated deck's
  ring, which runs about 1 MHz faster than the static kick deck. At ss the late step met the rows
  in run CI6 (4.19 ps) and now misses by 0.06 ps. ff, whose lock point stays late of the zero,
  steps onto the strong early side. This is the weak late side of design review X3 showing in
  sign-off.
- Fix: not made yet. The window that removes a step from either side (kick_margin) is the fix.
  After the low bits' switches grew (run L15, commit 7567f38) the presets moved again, and lock,
  lock_typical and lock_correction were met at every corner, tt with its step on the late side
  (grid error 4.72 ps, but a loop beta of only 0.025), ss and ff on the early side. Which side a
  corner steps to still follows the preset's offset, so those rows pass by where the preset lands.

Flat-top injection driver kept off the product
----------------------------------------------

- Symptom: the flat-top driver built on branch kick2 (commits 1b63c40 and b430f32, merged with
  its changes discarded) read kick_margin 0.092 at tt and 0.112 at ss but 0.042 at ff (beta
  bench, run BK), model_beta 0.187 at ss against at most 0.16, and in the loop bench stepped
  toward the weaker side (run LK) a grid error of 5.07 ps at tt and 6.03 ps at ff against 5, with
  no wrong correction at any corner. The triangle driver in the product reads about 0.03 at tt
  (design review X3). The notes that follow are the steps that led there, in the order they were
  run, on the ring of commit 951f4ce, before the low bits' switches grew.
- Cause: a flat top near 0.75 of vdd makes the kick nearly linear out to 36 ps at tt and ss, but
  it needs a 19-fin injector, its beta no longer follows the strength code, and at ff its late
  side turns back 17 to 25 ps late of the zero for a reason not found.
- Fix: none in the product. The branch's driver, kick_margin measurement and weaker-side step
  wait for a strength control on the flat top's level and a late side that holds at ff (pending,
  kick_margin).

Late side left short by the ramp rates
--------------------------------------

- Symptom: the kick runs of run KT at tt (band 9, fine 172, code 3) on trial netlists of the
  triangle driver all read a kick_margin below 0.05 with the lock point at the zero. A pull-down of
  36 fins read beta 0.070 and a margin of 0.013, with the pulse down to 0.41 V. The window opened
  on refb with the same pull-down read beta 0.127 and 0.043 with the pulse at 0.62 V (0.89 of
  vdd), and with equal ramps it read beta 0.087 and 0.040 with the pulse at the rail (0.67 V). A
  pull-down of 8 fins read beta 0.033, the varactor at 1.5 times read beta 0.113 and 0.035, and
  the window from refb to stage 4's load with the varactor doubled read beta 0.103 and 0.030.
  The committed driver read 0.032 in the same runs.
- Cause: the injector conducts only near the top of the triangle. Its late side (the ring early of
  the pulse) peaks 20 to 30 ps from the zero at 1.6 to 1.9 ps and falls to 1.2 to 1.6 ps at
  36 ps, while the early side keeps rising to 2.7 to 3.4 ps. A slower or longer ramp spreads the
  conduction but lowers its top, so the late side fades as early.
- Fix: the flat-top driver of commit 1b63c40 (follower pull-up, window of about four stage
  delays from the replica, 18 injector fins).

Flat top too weak on the seven-fin injector
-------------------------------------------

- Symptom: a source follower in place of the PMOS pull-up (run KT, tt, window from refb) held
  the pulse flat at 0.47 V (slvt, 18 fins) or 0.415 V (lvt), and read beta 0.045 and 0.039 and
  a margin of 0.024 and 0.017. With a PMOS of 6 or 10 fins beside the follower, the pulse rose to
  0.59 and 0.61 V, beta to 0.060 and 0.085 and the margin to 0.036 and 0.042.
- Cause: the top sits about a threshold under vdd, where seven fins carry little current. The
  shape was right: the late side at 36 ps was 20 times beta in ps against 8 times for the
  triangle. The PMOS turned the top back into a ramp, and the late side faded again.
- Fix: the injector at 18 fins under the follower's flat top.

Strength by sinks on the flat top
---------------------------------

- Symptom: with the varactor's switches turned into sinks on the pulse (1, 2, 4 and 8 fins),
  codes 3 and 8 at tt (run KT, 21 and 14 injector fins) held the top at 0.34 and 0.39 V and read
  beta about 0.11 and a margin of 0.028 and 0.029.
- Cause: a lower top gives a kick that saturates 13 ps from its zero at 1.1 to 1.3 ps.
- Fix: none kept. The varactor stays, and the strength code no longer trims beta (Strength code
  without a hold on beta, below).

Window opened by refb
---------------------

- Symptom: the flat top from refb to stage 4's load (21 injector fins, run KT) read a margin of
  0.074, 0.089 and 0.057 at tt, ss and ff with an 18-fin follower and 0.097 and 0.061 at tt and
  ff with 36 fins, but the sampler flipped -6.9, -12.9 and -17.3 ps and -17.5 and -27.5 ps from
  the kick zero.
- Cause: the window's opening edge comes from the reference buffer, whose delay does not follow
  the replica, so the conduction's centre moved 10 ps between tt and ff against tsam.
- Fix: the window opens on the stage 1 output and closes on the load of a fifth replica stage,
  the same length of about four stage delays, with both edges from the replica.

Window of four replica stages too steep
---------------------------------------

- Symptom: the flat top from stage 1 to stage 4's load read beta 0.264 and 0.276 at tt and ff
  (run KT, 21 injector fins). At 12 injector fins it read beta 0.163 and 0.167 and a margin of
  0.042 and 0.035, with the sampler within 1 ps of the zero.
- Cause: a top shorter by a stage delay gives a kick that is steep at its zero and saturates
  20 ps from it. Fewer fins lower the whole curve.
- Fix: the fifth replica stage lengthens the window by a stage delay, and beta comes down to
  0.12 to 0.15 with a late side that holds to 36 ps.

tsam one gate after stage 4
---------------------------

- Symptom: with the fifth stage and tsam taken through one inverter from the stage 4 output, the
  sampler flipped +2.7, +11.4 and -10.2 ps from the kick zero at tt, ss and ff (run KT, 21
  injector fins).
- Cause: the window's open and close paths (NAND, follower gate and pull-down) are gate delays
  that slow at ss and speed up at ff, and one inverter on tsam did not follow them.
- Fix: tsam goes through four gate delays from the stage 3 output with 0.35 fF on the second,
  which read +4.8 and +1.2 ps at tt and ss (code 9) at 21 fins.

Strength code without a hold on beta
------------------------------------

- Symptom: on the flat-top driver, codes 9 and 13 at ss (band 2, run KT, 21 injector fins) read
  beta 0.165 and 0.169, and the table's codes read 0.121, 0.145 and 0.124 at tt, ss and ff at
  18 fins (commit 1b63c40). Codes 1 and 6 at ff moved the kick zero by 1.5 ps, and codes 9 and
  13 at ss by several ps, which moves the skew.
- Cause: the follower reaches its top early in the window at every code, so the varactor only
  sets how early. Beta comes from the injector and the top's level.
- Fix: none. The table keeps its codes, which hold beta in its row at the three sign-off points.
  The varactor fault (bits reversed) may no longer take model_beta out of its row; it was not
  rerun.

ss preset on the fine DAC's major carry
---------------------------------------

- Symptom: with 18 injector fins (commit 1b63c40) the preset finder stopped at ss in the loop
  bench and in the preset bench: band 2 fine 126 ran +4.73 MHz (+4.75 on static codes) and fine
  128 -4.87 MHz, against 1.16 MHz. A probe with the searched code forced to 127 read +2.26 MHz
  (run LK).
- Cause: the injector's larger drains slow the ring by about 4 MHz a fin, which moved the ss
  target from fine 154 to the major carry at 127 to 128, where the fine DAC steps about 7 MHz
  against 2.3 MHz elsewhere.
- Fix: 19 fins (commit b430f32), which put the target at fine 126, -1.15 MHz on the co-simulated
  deck and -1.13 MHz on static codes. This only moves the target off the carry, and any change of
  the ring's load can move it back.

Beta above its row at ss on the flat top
----------------------------------------

- Symptom: the beta bench at ss on commit b430f32 (run BK) read model_beta 0.187 (0.158 and
  0.216 for the late and early step) and a kick slope of 0.159 at the zero, against at most 0.16.
  tt read 0.131 and ff 0.132 (18 fins).
- Cause: the ss preset sits 1.13 MHz slow, so the model's lock point lies 6.8 ps early of the
  zero, where the kick is steeper, and the flat top's beta is 20 % higher at ss than at tt and
  ff. The strength code no longer trims it.
- Fix: none yet. A strength control that sets the top's level without lowering it as the sinks
  did, or fewer injector fins with a kick that still holds ff's late side, was not tried.

Late side turning back early at ff
----------------------------------

- Symptom: the beta bench at ff on commit 1b63c40 (run BK) read kick_margin 0.042, limited by the
  late side, with the lock point 1.9 ps late of the zero. The kick peaks at -2.78 ps 25 ps late of
  the zero, reads -1.85 ps 37 ps out and +1.13 ps 52 ps out.
- Cause: at ff the late side crosses zero again about 47 ps from the stable zero, against about
  56 ps at tt and beyond 51 ps at ss (run KT), so it turns back before 36 ps. It was not found
  why ff differs.
- Fix: none yet.

Step removed too slowly on the flat top's late side
---------------------------------------------------

- Symptom: the loop bench on commit b430f32 (run LK) stepped toward the late side at tt and ff
  and made no wrong correction, but read a grid error of 5.07 ps at tt (5.12 ps on commit
  1b63c40) and 6.03 ps at ff, against 5. ss stepped early and read 2.27 ps.
- Cause: at tt beta from the changes after the step is 0.092, so after 20 periods the error still
  moves about 0.4 ps a period. At ff the lock point lies 4.1 ps late of the zero, where the late
  side's least ratio is 0.024, and the step goes out at a nearly constant rate.
- Fix: none yet. It waits for a late side that holds at ff (Late side turning back early at ff)
  and a beta near 0.14 at tt that does not take ss over 0.16.

FLL bandwidth with nothing to fit at ss
---------------------------------------

- Symptom: in run CI9 (commit 4f350c5) the model bench at ss printed no fll_bw_mhz, so the row
  fll_bandwidth had no value there. The cold starts at words 14.0 and 18.0 ended within 2 and 0
  fine codes of mid-scale, and the fit takes only codes 3 or more from the last.
- Cause: the FLL starts every band from fine 128, so its trajectory is only as long as the
  target's distance from mid-scale. With the low bits' larger switches the bands moved, and at
  ss word 18.0 now lands at band 0 fine 128 and word 14.0 at band 3 fine 120. Only word 16 + 1/64
  (fine 140 to 170, 0.404 MHz) gave a fit. tt and ff read 0.462 and 0.550 MHz.
- Fix: not made. The bandwidth needs a run that starts the FLL a fixed distance from its end at
  every corner, so that the stimulus does not depend on where a word's target falls in the fine
  range. The row is pending until then.

Mismatch bench off its word after the band map moved
----------------------------------------------------

- Symptom: in run CI9 the mismatch bench stopped at its check of the run without mismatch: band
  10 fine 33 read 3.776 GHz, outside 2 % of 4 GHz, so duty_low and duty_high were not measured.
- Cause: the bench runs at committed codes, and the low bits' larger switches moved every band at
  4 GHz down by one.
- Fix: band 9 fine 33, which reads 3.964 GHz (signoff sim at tt on the working copy of commit
  4f350c5 with the new band). The bench still does not find its own preset (pending,
  mismatch_preset).

Sampler skew spread too wide for a fixed tsam path
--------------------------------------------------

- Symptom: with the project row tsam_skew added (at most 2 ps either way), the beta bench reads
  +4.08, +0.73 and +1.48 ps at tt, ss and ff (run B3), so the row misses at tt. Run SK, the beta
  bench at both temperature ends of every corner and at words 14 and 18, reads +0.73 to +8.47 ps,
  late of the kick zero at every point (README, Sampler skew over temperature and word).
- Cause: tsam is one replica stage ahead of the window end, and that stage stands in for gate
  delays (the window NAND, the driver, the sampler's aperture) that move differently with
  temperature and frequency: band 6 with the same strength code reads +2.42 ps at tt 125 C and
  +6.70 ps at tt, word 18. A spread of 7.7 ps cannot be held to 2 ps by any fixed shift; centred,
  it leaves about 3.9 ps either way. The repaired path of run INJ (Repaired tsam path moved the
  lock point onto the kick's weak side) spread -3.9 to +5.3 ps over the same kind of points, and
  on branch kick2 tsam one gate after stage 4 read +2.7, +11.4 and -10.2 ps at tt, ss and ff, and
  four gate delays from stage 3 read +4.8 and +1.2 ps at tt and ss (tsam one gate after stage 4).
  Three fixed paths have now missed the row.
- What the skew costs, in the model: run MZ moved the model's snapshot flip onto the kick zero
  at each corner and ran the model bench's supply steps. The largest step held stayed 0.25 mV at
  ss and ff and fell to none at tt (lost at 0.25 mV), against 0.25 mV held at every corner in run
  CI9. At beta 0.13 a 4 ps skew costs about 0.5 ps a period, near 0.07 mV of supply, below the
  0.25 mV between the bench's steps, so the supply steps do not show it.
- Fix: not made. The plan's remaining route is a trim that the chip sets at calibration, from the
  drift with injection off at the tracker's fine code. It is not built: it adds logic, a trim on
  the tsam path and calibration time against lock_time, and with the skew removed the lock point
  moves onto the kick's weak late side as in run INJ, so it waits for a kick that removes a step
  from either side (kick_margin). The row stays pending.

Fast bands kept on the rail with a larger bank copy on pulse
------------------------------------------------------------

- Symptom: strength_table_spare has no code below the fast bands' code 1, where the pulse peaks
  near the rail (0.94 of vdd at ff, -40 C, band 22). A trial injgen with band bits 2 to 4 of the
  bank copy on pulse doubled (capacitors and switch fins), so that only the bands from 4 up carry
  more load, read at ff, -40 C, band 22 model_beta 0.127, 0.131 and 0.135 at codes 1, 4 and 8 with
  the peak at 0.87 to 0.93 of vdd, and at tt, band 8, model_beta 0.106, 0.116 and 0.126 at codes 3,
  5 and 7 (run SP, a trial script around the beta bench's kick and model step, branch spare, not in
  the product). The same script on the product read 0.135 at ff, code 1, and 0.129 at tt, code 3
  (run BL).
- Cause: at ff the code still moves beta by only 0.008 over seven codes, because the copy slows
  the whole ramp while the varactor's range is the same 22.5 fF, so the peak stays near the rail.
  The slower ramp also moved the kick zero early of the flip: the sampler's skew read +8.4 to
  +6.1 ps at ff and +9.6 to +8.7 ps at tt against +1.5 and +4.2 ps on the product.
- Fix: none; the copy stays at a sixth of the ring's bank. The trial is recorded under the
  pending row strength_table_spare.

Slow bands' headroom from a stronger pulse driver
-------------------------------------------------

- Symptom: a trial injgen with the pulse driver at 24 fins against 18 (branch drv, not in the
  product) read at ss, 125 C, band 1 model_beta 0.097, 0.116 and 0.137 at codes 9, 11 and 13,
  against 0.129 at code 13 on the product, so the table's ss codes would have moved down by about
  one. At ff, -40 C, code 1 it read 0.152 against 0.135, 0.008 below the row's ceiling with no
  weaker code, and the skew rose to +9.2 ps at tt (code 3), +1.6 ps at ss and +2.6 ps at ff
  (run DR, the same trial script as run SP).
- Cause: at the slow bands the varactor is nearly all off (3 fF at code 13), so the pulse's load
  is mostly the driver's own drains and the gating bus, and more fins add their own load; at the
  fast bands the 21 fF of varactor at code 1 dominates, so the stronger driver lifts beta there,
  at the end that has no code to spare.
- Fix: none. Headroom at the slow end needs less fixed load on pulse rather than a stronger
  driver, and the fast end needs a varactor whose range reaches below the rail; neither is built
  (pending, strength_table_spare).

Fast bands still off the code with a larger strength varactor
-------------------------------------------------------------

- Symptom: a trial injgen with every strength varactor capacitor and its switch fins at 1.5 times
  (2.25 to 18 fF, junction areas left as before; branch var, not in the product) read at ff,
  -40 C, band 22 model_beta 0.130, 0.135 and 0.134 at codes 1, 4 and 7 with the peak at 0.89 to
  0.96 of vdd, at ss, 125 C, band 1 0.118 and 0.144 at codes 13 and 15, and at tt, band 8 0.097
  and 0.120 at codes 3 and 6 (run VR, the trial script of runs SP and DR). The skew read +7.5,
  +2.8 and +0.8 ps at ff over those codes and +9.7 and +8.8 ps at tt.
- Cause: the wider range takes the fast bands' pulse below the rail at code 1, but their beta
  stays within 0.130 to 0.135 however the code moves the peak, while the slow bands lose the beta
  that each code gave: ss at 125 C would need code 14 and the band next to it code 15, so the top
  loses its spare code. Over runs SP, DR and VR every change to the ramp moved the kick zero at
  tt by 4.5 to 5.6 ps against the flip, so the strength path and tsam_skew cannot be designed
  apart.
- Fix: none. Three trials have missed strength_table_spare (this and the two before); the row
  stays pending with the product's table, one code spare above and none below.

Preset at ss, word 18, inside a fine step
-----------------------------------------

- Symptom: the beta bench at ss, 125 C, word 18 (run SK, outside CI) stopped before its kick
  run: "no preset within 1.41 MHz of 4.5000 GHz: band 0 fine 129 runs -1.470 MHz off".
- Cause: band 0 reads 4.50152 GHz at fine 128 and 4.49853 GHz at fine 129, a step of 2.99 MHz at
  the fine DAC's major carry, wider than twice the finder's tolerance (half the mean fine step,
  1.41 MHz), so no code lies within it. The loop itself would dither the fine code across the
  step; the bench's fixed codes cannot.
- Fix: not made; the point is left out of the skew table (README, Sampler skew over temperature
  and word). A finder that accepts the nearer of two codes straddling the word, within half of
  their own step, is not built.

Ring held at its pair's other crossing
--------------------------------------

- Symptom: with the half-period kick in the logic bench (run OC, the bench of commit 7cd95fc on
  the logic of commit 69860dc), a ring that injection found 110 ps late of its pair's crossing
  never locked within 8 us, from a cold start or from manual codes, at tt, ss and ff, and the
  tracker updated 335 to 1100 times on the sign of a pulse that kicked from past an unstable
  zero. From 70 ps late the ring locked after 3 to 87 such updates (none from the cold start at
  ss), and a locked ring moved 70 or 110 ps drew 4 before the loss of lock.
- Cause: injectors k and k + 4 short the same complementary pair, so injection holds the ring at
  either crossing of the pair. Lock detection and the tracker judged the ring against the
  pointer alone, so a ring held half a period away read four eighths off and never counted as
  locked, and the pointer's snapshot bit read the opposite sign there, so the tracker pushed the
  ring away against the kick.
- Fix: lock detection re-labels the pointer by four eighths after eight periods at an offset of
  3 or 4 eighths with injection on, and the tracker holds at offsets of 2 to 5 eighths (commit
  bba71fd). In run LB every such case locks at its own pair's crossing within 3.32 us of the
  release, or flags the loss of lock and relocks within 3.05 us of the move, with no tracker
  update against the kick. The eighths put the edge of the other half at the quarter period, so
  for a ring between the late unstable zero and the quarter period the tracker can still push
  against a kick of about 0.2 ps at most.

Period advance misread after a half-cycle phase step
----------------------------------------------------

- Symptom: in a probe of the logic bench before commit bba71fd (case other_hit, 110 ps, ss), a
  locked ring moved 110 ps late on a falling edge of refb read its next period advances as 120
  and 136 eighths where the ring advanced 128, and the bench's count check failed.
- Cause: the move is a step of about half a cycle, and it left the snapshot in the last eighth.
  The phase detector takes an advance that differs from the last one by 4 to 12 eighths there for
  a count read one ring cycle high and removes a cycle, and the advance after that differs by a
  cycle the other way and is read as it comes. No ring moves half a cycle within one period, but
  a step of that size cannot be told from a count error by the advance alone.
- Fix: none in the logic. The two misreads cancel over the frequency monitor's 256 periods, and
  the FLL's count is not used while injection is on. The logic bench leaves the three advances
  after a move out of its count check, and the move is made only in the other-crossing cases.

Ring held at the other crossing walked off by the tracker
---------------------------------------------------------

- Symptom: the model at word 16 with the tracker on, started 70 and 110 ps late of the crossing
  (run ST, `make model-starts` at tt, ss and ff, commits 8c70558 and d69291b, outside CI), sat on
  the other crossing of the injected pair within 19 periods at every corner, then lost it after
  73 to 237 periods and slipped a half period every 20 to 45 periods until the end of the 5 us
  run, with no lock flag. The fine code moved 2 to 7 codes off the preset while the ring sat on
  the other crossing and stayed there.
- Cause: injectors k and k + 4 short the same pair, so the kick has a second stable zero half a
  period from the first, and both starts lie past the unstable zero between them. On that
  crossing the snapshot of the selected pair reads in the opposite sense, so the tracker adds
  drift against the kick until the drift exceeds the 2 MHz that injection holds. While the ring
  slips, the snapshot reads early and late in turn and the tracker cannot bring the code back.
- Fix: the logic re-labels the pointer by four eighths when the ring is held at the other
  crossing and holds the tracker while the ring lies nearer it (commit bba71fd, Ring held at its
  pair's other crossing). Run ST2 (commit d2e7ea9) locked every start at tt, ss and ff within
  0.32 us, with no half-period slip and the fine code within one code of the preset.

Loop ring faster than its preset at ss
--------------------------------------

- Symptom: at ss the loop bench's transistor run drifted 1.02 ps a period before its step (run
  CI13, commit c74205e), and after the step its error was closing on about -1 ps (extrapolated from
  its last changes) where the kick table puts the lock point at -15 ps. Run LF pulled in at 0.25 ps
  a period where its kick curve and preset gave 1.31. Design review X5 put both on the time points
  that the co-simulated logic adds to the deck, which at the 2 ps step limit would speed the ring
  up.
- Runs: run DK, at ss, 125 C, band 1 fine 172 strength 13 (the loop bench's preset in run CI13), 2
  ps step limit, schematic, on commit 69860dc. The preset's timing run on both decks (build/dk/A),
  and 20.5 ns of each deck with the reference every 4 ns from 0.56 ns on (build/dk/M), injection
  off, and again with injection enabled at strength 0. The ring is read between successive tsam
  edges, as the timing run reads it. A short step is one under 1.99 ps.

  .. list-table::
     :header-rows: 1

     * - Deck
       - 0.74 to 4.74 ns (MHz)
       - 4.74 to 8.74 ns
       - 8.74 to 12.74 ns
       - 12.74 to 16.74 ns
       - Time points a ns
       - Short steps a ns
     * - static codes, injection off
       - 4000.202
       - 4001.866
       - 4001.925
       - 4001.921
       - 502.8
       - 4.7
     * - co-simulated logic, injection off
       - 4000.192
       - 4001.839
       - 4001.898
       - 4001.895
       - 504.2
       - 7.0
     * - static codes, injection enabled at strength 0
       - 4000.202
       - 4001.866
       - 4001.925
       - 4001.921
       - 502.8
       - 4.7
     * - co-simulated logic, enabled at strength 0
       - 4000.187
       - 4001.839
       - 4001.898
       - 4001.895
       - 504.3
       - 7.1

- Cause: the two decks run the ring within 0.03 MHz of each other in every reference period, so the
  logic's time points do not set the offset. With the step on its limit, short steps come only
  after breakpoints. The static deck has them at the reference source's corners, and the
  co-simulated logic adds two more clusters a reference period, 0.30 ns after each reference edge,
  1.4 time points a ns in all (0.3 %), where the review's source every 5 ps adds 200. The
  co-simulated deck's crossings lead the static deck's by 2.9 ps from the first one on and keep
  that lead within 0.05 ps. The 1.08 MHz between the decks in Preset confirmed on static codes,
  loop run on co-simulated logic (band 2 fine 166, earlier circuits) was not found again at these
  codes. What moved is the time of the reading. The ring is still speeding up
  after its start (time constant about 1 ns), and its first reference period reads 1.66 MHz below
  the second and 1.72 MHz below the later ones. The preset's timing run reads that first period
  (0.68 to 4.68 ns, 4000.279 MHz static and 4000.297 MHz co-simulated in build/dk/A), while the
  loop's first injection comes at 4.6 ns. The same start-up reads 0.75 MHz at tt (band 8 fine 159,
  static codes, 3999.020 against 3999.767 to 3999.785 MHz) and 0.19 MHz at ff (band 22 fine 73,
  4000.162 against 4000.347 to 4000.352 MHz) in build/dk/T and build/dk/F. Enabling injection at
  strength 0 moved neither deck by more than 0.001 MHz.
- Fix: the timing runs of the loop bench and of loop_full run one more reference period and read
  the ring over the second (blocks.LOOP_SETTLE_PERIODS), and loop_full confirms its preset on its
  own co-simulated deck, as the loop bench does (commit 10e338b). In run LF2 the preset then read
  3999.564 MHz at band 1 fine 173, and the same deck read 3999.638, 3999.649 and 3999.652 MHz over
  the three periods after it (build/dk/N), 0.07 to 0.09 MHz away, where the first period's 3997.903
  MHz lay 1.74 MHz away. Over the 16 periods before its tracker starts, run LF2 then pulled in by
  1.78 ps a period, against 1.75 predicted from its kick curve and preset (run LF: 0.25 against
  1.31). The other benches still read the first period (pending, logic_deck_offset). The kick table
  stays on the static deck. Its runs carry 519 to 522 time points a ns against 505 on the loop's
  deck, from reference edges every 0.75 ns and the code sources' steps, but each kick is taken
  against the quiet edges of its own run, so the deck's own step error drops out, as run LF2's
  pull-in bears out.

Whole loop between the tracker's steps at ss
--------------------------------------------

- Symptom: run LF2 (`make loop-full CORNER=ss` on commit 10e338b, folder build/loop_full/ss)
  counted 16 cycles in every period, corrected toward the kick zero five times of five, pulled in
  as its kick curve predicts and read a lock error of 2.38 ps, but its phase moved by -0.43 ps a
  period over the last ten periods, against the 0.1 of lock_held, so the bench read not settled.
- Cause: the preset's fine code 173 runs the ring 0.44 MHz slow and code 172 runs it 1.96 MHz fast
  (the timing runs of the same run), so the tracker holds the mean frequency by moving to 172 for
  one period at a time. Counting the first injection as period 0, it did so six times between
  periods 33 and 50, after one step to 174 at period 27. Between its steps injection alone pulls
  the phase toward its own lock point, 3.7 ps early of the snapshot flip, and the phase stayed
  between -4.8 and +1.7 ps of the kick zero from period 19 on. The last step came at period 50, the
  first of the last ten, and the nine periods after it hold only that pull (1.69 ps down to -2.06
  ps), not a drift of the ring.
- Fix: not made. The run's count and the ten-period window were fixed before the run and are kept.
  A slope over whole cycles of the tracker, or a longer run, would have to be set in advance for
  every corner.

Loop bench stepped onto the kick's late side at every corner
------------------------------------------------------------

- Symptom: the loop bench on commit 10e338b (run L19, folders build/loop_tt, build/loop_ss and
  build/loop_ff, outside sign-off) read a grid error of 5.82, 5.44 and 6.99 ps over the last ten
  periods at tt, ss and ff against the 5 of lock, and two wrong corrections of five at ff. Every
  step went +30 ps. Run CI13 stepped late at tt and early at ss and ff, and read 4.72, 4.54 and
  2.72 ps. Count and lock_start held at every corner, and model_agreement read 10.4, 11.8 and
  14.1 % (22.8 % at ss in run CI13).
- Cause: the presets now read the settled ring (-0.19, -0.44 and +0.38 MHz), so the
  injection-only lock points lie 1.42 ps early, 3.00 ps early and 2.67 ps late of the kick zero,
  and from there the late side gives the smaller kick_margin at every corner (0.038, 0.054 and
  0.019, against 0.058, 0.062 and 0.107 early). On that side the kick saturates near -1.6 to
  -1.8 ps (the early side reaches +2.6 to +3.5 ps at -45 ps), so 20 periods after a 30 ps step
  leave the error still moving: it fell by 7.5 to 10.4 ps over the last ten periods. Beta from
  successive changes reads near zero because its eight changes lie on the saturated part. With
  the first-period readings the same kick tables put the lock points at -26.61, -15.16 and
  -11.67 ps and give the late side at ss and ff and the early side at tt (model, lock_error of the
  loop model), so the step toward the weaker side of commit 69860dc already sends ss and ff late,
  and the settled reading moves the step only at tt. Each run also started 2.3 to 3.7 ps late of
  its placed lock point, as run CI13 did, so the drift before the step (-0.44, -0.59 and -0.40 ps
  a period) is the pull back toward it.
- Fix: not made. The kick's weak late side is the open kick_margin item (design review X3), and
  the step direction is the plan's rule.

Flat top on the present ring, late side still short at ff
---------------------------------------------------------

- Symptom: the flat-top driver of branch kick2 (36-fin slvt follower, 36-fin pull-down, 19
  injector fins) on the present ring, with a fifth replica stage and the window from the stage 1
  output to the stage 5 output, read a kick_margin of 0.0505 at tt (model_beta 0.128) and 0.104 at
  ss at code 13 (model_beta 0.178), but 0.0386 at ff (model_beta 0.144), limited by the late side
  at every corner. Closing on the stage 5 load instead, as kick2 did, read 0.0368 at ff
  (run IJ, trials a5 and db, schematic, outside CI).
- Cause: at ff the late side peaks at -2.86 ps 20 ps late of the zero and crosses zero again about
  47 ps late of it, while the early side keeps rising to 5.6 ps 41 ps out. The waveforms show the
  conduction running from about 55 to 155 ps after the window opens, with the ring's pair
  saturated outside a transition of about 25 ps. A ring early of the zero meets the approach of
  its pair's next crossing at the conduction's end, and a short of the pair there advances the
  ring. The window's close moved by about 8 ps between the two trials and left the kick nearly as
  it was.
- Fix: none kept; see the trials that follow.

Window edges moved against the ring
-----------------------------------

- Symptom: at ff (run IJ, 19 injector fins, window to stage 5) a window closed on stage 4 read
  model_beta 0.242 and a margin of 0.0385 (trial b4). A faster window gate and follower inverter
  (NAND at twice its fins, 8-fin inverter) moved the zero 17 ps and read a margin of -0.009
  (trial fast). Opening on stage 2 with the fast path read 0.0426 at model_beta 0.224 (trial a2f).
  Closing the pulse from the stage 5 load (24-fin NMOS on pulse, and 4 fins turning the follower
  off) read 0.0467 and 0.0477 at model_beta 0.182 and 0.186, and 0.0502 at tt at 0.184 (trials dac
  and dac2). A 12-fin pull-down read -0.055 (trial pd12).
- Cause: the kick zero follows the start of conduction, and the late side's turning point follows
  its end. An earlier start or a slow tail brings the end nearer the zero, a narrower window makes
  the kick peak near 20 ps, and a sharp end lifts the whole kick with beta, so the ratio of margin
  to model_beta stayed at 0.16 to 0.27 at ff against the 0.31 that a margin of 0.05 needs under a
  model_beta of 0.16.
- Fix: none kept.

Slower follower on the flat top
-------------------------------

- Symptom: at ff (run IJ, code 1) an 18-fin follower read a margin of 0.0381 at model_beta 0.120,
  a 12-fin follower 0.0299 at 0.114, and the strength varactor doubled 0.0375 at 0.125 (trials
  f18, f12, v2). With the 18-fin follower and 24 injector fins ff read 0.0483 at model_beta 0.149
  (trial f18i), 26 fins 0.0496 at 0.169 (trial g26) and 26 fins with the varactor doubled 0.0399 at
  0.147 (trial h26v). The same 24-fin driver read 0.087 at tt at model_beta 0.170 (code 2, and 0.169
  at code 3) and 0.040 and 0.051 at ss at code 4 (trials h24 and g24).
- Cause: a slower rise raised the ratio of margin to model_beta at ff only from 0.27 to 0.32, and
  more injector fins raised model_beta faster than the margin. On the follower the strength code
  hardly moves beta at tt (codes 2 and 3), so tt stays above the row.
- Fix: a small PMOS beside the follower, which raises the top through the window (Rising top at
  24 injector fins).

Strength code on the 36-fin follower
------------------------------------

- Symptom: with the 36-fin follower and 19 injector fins (run IJ, trial a5) ff read a margin of
  0.0386, 0.0331 and 0.0326 at codes 1, 8 and 15 (model_beta 0.144, 0.150, 0.159), and ss 0.080,
  0.088 and 0.104 at codes 1, 6 and 13 (model_beta 0.148, 0.158, 0.178).
- Cause: the varactor sets the follower's rise. A slower rise lowers beta and at ff also helps
  the margin, but code 1 is the slowest that ff has. At ss the code still trims beta over 0.03.
- Fix: none kept. ss would need a code near 3.

tsam through four inverters from stage 3
----------------------------------------

- Symptom: with four 1-fin inverters and 0.5 fF between the stage 3 output and the tsam buffer,
  the skew read -14.5, -28.4 and -5.1 ps at tt, ss and ff, against about +20, +28 and +17.5 ps
  with the buffer on stage 3 alone (run IJ, trials g24, g26 and f18i). Two inverters read +8.3 and
  +5.4 ps at tt and ss (trial h24).
- Cause: the chain adds about 35, 56 and 22 ps at tt, ss and ff, a spread of gate delays that is
  wider than the follower's turn-on that it stands in for.
- Fix: two inverters in the trial netlists. The row tsam_skew was not met.

Rising top at 24 injector fins
------------------------------

- Symptom: a 4-fin PMOS pull-up on fire beside the 18-fin follower (24 injector fins, tsam two
  inverters after stage 3) read at ff a margin of 0.0798 with model_beta 0.187, against at most
  0.16, and the gate peaked at 0.82 of vdd (run IJ, trial p4).
- Cause: the PMOS keeps raising the top until the window closes, so the late part of the window
  carries more of the conduction. The late side then peaks at -3.9 ps 26 ps late of the zero and
  crosses zero again about 55 ps late of it, and the ratio of margin to model_beta rose to 0.43 at
  ff from 0.32 with the follower alone. At 24 fins the whole kick is too steep.
- Fix: 19 injector fins, which read margins of 0.058, 0.075 and 0.058 at tt, ss and ff (codes
  2, 4 and 1) with model_beta 0.148, 0.164 and 0.150 (trial q19). ss took a lower code and tsam a
  0.5 fF load (Rising top with tsam two inverters later).

Rising top with tsam two inverters later
----------------------------------------

- Symptom: on the 19-fin rising top (trial q19) the sampler decided +11.2, +7.5 and +12.0 ps from
  the kick zero at tt, ss and ff, and ss read model_beta 0.164 at code 4 (run IJ).
- Cause: the kick zero follows the follower's turn-on, which the two inverters on tsam do not
  cover. The code moves ss's beta by about 0.003 a code.
- Fix: 0.5 fF on the second inverter (trial r19), which read +4.0, -4.9 and +6.4 ps, margins of
  0.060, 0.070 and 0.058 and model_beta 0.150, 0.158 (ss at code 2) and 0.148. The skew's spread
  follows gate delays, so the row tsam_skew is still missed at ss and ff.

tsam two inverters and a load after stage 3
-------------------------------------------

- Symptom: commit 2e08089 (the rising top with tsam through two 1-fin inverters and 0.5 fF after
  the stage 3 output) read in the beta bench at tt a kick_margin of 0.0574 and model_beta 0.1516,
  both met, but a skew of +5.63 ps against +4.08 ps before (run F1, signoff sim at tt; its folder
  was later overwritten, and the figures are from its printed summary). The trials
  of the same netlist read -7.4 ps at ss (code 1) and +6.4 ps at ff (run IJ, trials fin and r19).
- Cause: the chain's gate delays grow about twice as much from ff to ss as the follower's turn-on
  that they stand in for, so the skew spreads over 14 ps.
- Fix: tsam from an interpolation of stages 3 and 4 (tsam between stages 3 and 4, below).

tsam between stages 3 and 4
---------------------------

- Symptom: tsam from an inverter pair driven by the stage 3 output (1 fin) and the stage 4 output
  (2 fins), straight into the 6-fin buffer, read skews of +9.5, +15.0 and +5.2 ps at tt, ss and ff;
  with two 1-fin inverters after the pair, -4.6, -10.7 and -9.1 ps (run IJ, trials pi and pj).
- Cause: two thirds of a replica stage moves tsam by about 20 ps at every corner, and the kick zero
  sits about 10 ps later against the replica at ss than at ff because the follower turns on later.
  The two inverters cover that difference in part and add 14 to 26 ps.
- Fix: with the stage 3 input of the pair at 3 fins the skew read +6.1, +6.7 and +6.5 ps (trial pk),
  and at 2 fins +3.6, +1.8 and -0.6 ps (trial pm), which is the product.

Loop bench at tt on the rising top
----------------------------------

- Symptom: the loop bench at tt on commit e7cb6e3 (run L1, `signoff sim signoff/ricochet.toml loop
  --corner tt`, outside CI) stepped 30 ps toward the kick's late side and read a grid error of
  5.42 ps, so lock and lock_typical missed at 5, where run CI9 read 4.72 ps on the triangle driver.
  lock_start (27.09 ps), lock_correction (no wrong correction), lock_count, lock_held,
  model_agreement (9.7 %) and ref_spur (-41.8 dBc, against -48.1) were met. Beta from successive
  changes after the step read 0.0375, the kick table's late margin 0.060 and its early margin
  0.158.
  The same bench at ff (run L1, commit d067549, same circuits) also stepped late and read 6.02 ps,
  with lock_start 25.81 ps, no wrong correction, model_agreement 14.5 % and ref_spur -45.7 dBc.
- Cause: not analysed. The late side removes about 6 % of the error a period, which leaves about
  9 ps of a 30 ps step after 20 periods if it stays at that rate. ss was not run.
- Fix: none yet. The lock rows at tt wait for a late side stronger than the 0.05 of kick_margin,
  or a step that the loop removes faster.

Lock rows missed with the step on the weaker side
-------------------------------------------------

- Symptom: with the loop bench's 30 ps step toward the kick's weaker side, the grid error over
  the last ten of 22 periods stayed above the 5 ps of lock on every driver tried. Triangle driver:
  3.67 ps at tt (early step), five wrong corrections at ss and 6.58 ps at ff (run LW, commit
  c8fafaa), then 5.82, 5.44 and 6.99 ps once the preset read the settled ring (run L19). Flat top:
  5.07 and 6.03 ps at tt and ff (run LK). Rising top: 6.01, 2.15 and 6.22 ps at tt, ss and ff
  (run CI16, commit e97dd9a), with no wrong correction, and 5.34 to 7.10 ps at words 14 and 18 at
  tt, ss and ff (run OW3).
- Cause: the weaker side removes 6 to 7 % of the error a period (kick_margin 0.060, 0.069 and
  0.060 in run CI16), so a 30 ps step still leaves about 13 ps at the start of the last ten
  periods, moving 0.8 ps a period, and the fitted grid reads 5 to 7 ps. Meeting lock within the
  bench's 22 periods needs about 10 % a period on the weaker side out to 36 ps, close to beta's
  ceiling of 0.16 held over the whole span.
- Fix: none yet. lock and lock_typical stay pending at tt and ff with these three drivers
  recorded.

Model bench table past word 18's half period
--------------------------------------------

- Symptom: with the model bench's extra kick aimed 100 ps early of the zero's guess (commit
  350b097, run CI17), the point landed at -115.7 ps at tt, beyond the half period of word 18.0
  (111.1 ps), and the model refused the table at tt and ss; without it (run CI16) the table
  reached only 68 ps early of the zero at ff, short of the quarter period of word 14.0 (71.4 ps).
- Cause: the model runs words 14.0 and 18.0 on the table measured at word 16, folded at each
  word's own half period, so one table must reach past 71.4 ps early and stay inside 111.1 ps.
- Fix: the model moves the table from the word it was measured at (Params.kick_word) to the word
  it runs, scaling offsets and kicks by the ratio of the ring periods, since the replica-timed
  window lasts a fixed fraction of the period (loop_model.scaled_kick, with unit tests at words 14
  and 18 and the -115.7 ps point). The model bench's kick at -100 ps is removed again. The model
  bench then met every row at ff (run MS) and at every corner in run CI18. This is a
  first-order model: the injector's strength against the ring's drive at another word is not
  scaled, and the loop bench at words 14 and 18 (run OW3) remains the transistor-level check.
