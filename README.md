# ricochet-edge

ricochet-edge is the transmit clock of a serial-link PHY on ASAP7: a fractional-N
soft-injection-locked ring clock multiplier that turns a 250 MHz reference into 3.5 to 4.5 GHz.
A four-stage differential ring is pulled once per reference period by a soft pulse that removes
only a fraction beta of its phase error, so the lock acts as a first-order sampled loop. A
frequency-locked loop keeps the free-running ring close to the word, and in fractional mode a
MASH steers the injection from node to node in eighths of a period. The technique follows "A
0.048-mm2 3-mW Synthesizable Fractional-N PLL with a Soft Injection-Locking Technique" (ISSCC
2015, section Concept of Soft Injection Locking). Every analog block is hand-sized BSIM-CMG
transistors, and the logic is synthesisable SystemVerilog co-simulated in ngspice.

```
 REF ──► refbuf ──► refb ──► injgen ──pulse──► gating ──ig[7:0]──► injector x8 (ph_k to ph_k+4)
  250 MHz   ▲ ref_en │ refbn    ▲ str[3:0], band, inj_en ▲ sel[7:0]     │
            │        │          │ tsam             │                      ▼
            │        │          ├──► sampler ◄─────┼──── ph[7:0] ──── ring (4 diff stages)
            │        │          │     │ snap[7:0]  │                  ▲ band[4:0], fine[7:0]
            │        │          └──► divider ◄── ph0                  │
            │        │                │ spre[1:0] on tsam, pre1 (f/4) │
            │        ▼                ▼                               │
            └──── ricochet_ctrl (SV): refb domain, Gray count and watchdog on pre1,
                  self-test on clk_div (f/16)
                     │ band, fine, str, inj_en ─────────────────────────┘
                     └► seld[7:0] ──► retime (on refbn) ──► sel[7:0]
                                  outbuf ◄── ph[7:0] ──► CLKOUT (20 fF)
```

## Results

Every figure below comes from schematic simulation (BSIM-CMG transistors with junction areas and
wire loads) or from the loop model fitted to those transistors at the same corner, as the Source
column says. No layout has been extracted. As the layout stand-in, the wire loads of the ring and
the gating array are twice the estimate (doc/wire_loads.rst, with every margin before and after).
The runs that made the figures:

| Run | What it is |
|---|---|
| CI2 | `.ci/run` on a clean clone of commit fc4a6d3 with an empty HOME, started 04:42 on 8 cores, with the doubled wire loads |
| CI | the same on commit 16fb01f with the single wire load, the "before" of doc/wire_loads.rst |
| K3 | the kick bench (`make kick-bench`) at tt, ss and ff on commit fc4a6d3, the commit of run CI2 |
| K2 | the kick bench on commit 350541b at tt at -40 and 125 C and at ff at 125 C, and on commit 94708ab at ss at -40 C (the refining run), with the doubled wire loads |
| X | the crossings, outside CI, on commits eda44e3 to 4132170 (below) |
| D | major-carry steps of the fine DAC at tt (band 10) and ff (band 23) on the reduced deck, commit a98bb82 |
| N | `make noise` at tt on commit 5bdef85, for the phase noise plot |
| LF | `python3 benches/loop_full.py --corner CORNER` at tt, ss and ff on commit 7b07347, three runs side by side |
| E | the block benches of the readout work on commit 4d58989, with the single wire load |

The loop bench is the two-run alternative of the plan. Its settling run is the loop model (the
Verilog-A ring fitted to block measurements on the reduced deck, with the logic co-simulated)
from a 30 ps start for 100 reference periods with the tracker on. Its transistor run is the whole
deck with the logic co-simulated, started at the lock point with the fine code held, with a 25 ps
reference phase step after two periods, for 22 periods. Every transistor run takes a 2 ps step
limit (doc/failures.rst, Step limit against its half).

### Lock (loop bench, run CI2)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| start error (ps) | lock_start | at least 25 | model, settling run | 30.0 | 30.0 | 30.0 | met |
| phase slope, last 40 of 100 periods (ps a period) | lock_held | at most 0.1 | model, settling run | 0.176 | 0.017 | 0.054 | missed at tt (pending) |
| periods without exactly 16 ring cycles | lock_count | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| wrong corrections of the first five after the step | lock_correction | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| grid error, last ten periods (ps) | lock_typical, lock | at most 5 | schematic, transistor run | 3.60 | 4.86 | 4.20 | met |
| reference spur (dBc) | ref_spur | at most -32 | schematic, transistor run | -57.1 | -53.7 | -53.4 | met |
| shortest high or low time from enable (%) | pulse_enable | at least 45 | schematic, transistor run | 49.4 | 49.1 | 49.7 | met |
| power, both supplies (mW) | power | at most 10 at tt | schematic, transistor run | 1.87 | 1.11 | 3.21 | met |
| model against transistors after the step (% of step) | model_agreement | at most 20 | both | 5.5 | 11.2 | 10.4 | met |
| ring against the word at the held code (MHz) | none | within 1 | schematic, reduced deck | -0.65 | 0.21 | -0.32 | |
| drift before the step (ps a period) | none | | schematic | 0.13 | -0.36 | -0.33 | |
| snapshot flip against tsam (ps) | none | | schematic, reduced deck | -12.3 | -18.1 | -10.4 | |
| codes (band, fine, strength) | none | | | 9, 182, 3 | 3, 29, 14 | 23, 88, 1 | |
| CPU minutes: block measurements, transistor run | none | | | 11.7, 26.2 | 15.2, 24.9 | 10.3, 28.9 | |

At every corner the transistor run removes the 25 ps step with no wrong correction and no count
error, at the kick's saturated rate of 1.5 to 2.1 ps a period, so beta from successive changes
reads low. The lock error at ss leaves 0.14 ps of margin: the saturated kick, not beta, sets how
fast the step is removed, and the strength code at band 3 was raised to 14 for it (Design
failures, Step still moving at ss with the doubled wire loads). The settling run
(doc/plots/lock_transient.png, tt) pulls in from 30 ps on the injection alone and then the
tracker, after its 16-period wait, moves the phase to where the snapshot flips. At tt it reaches
the flip only near period 90 of 100 and overshoots it by 1.8 ps, so lock_held misses its limit
there (signoff/pending; Design failures, Tracker still moving at tt with the doubled wire loads).

### Whole transistor loop (run LF)

The whole transistor deck with the logic co-simulated and the tracker on runs 60 reference
periods from a first injection placed 30 ps early of the kick zero. The codes come from the
preset finder, and the kick zero and the snapshot flip come from the run's own kick curve at
ten offsets on the reduced deck. A pilot run of the same co-simulated deck up to the first
injection places the edges (Design failures, Whole loop started 15 ps off its placed error). The
run is judged against the lock row (at most 5 ps) and the lock_held limit (at most 0.1 ps a
period over the last ten periods), with a count of exactly 16 in every period and every one of
the first five corrections toward the kick zero. Every figure is from the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes (band, fine, strength) | 9, 181, 3 | 2, 166, 13 | 23, 88, 1 |
| ring against the word at the preset (MHz) | +0.49 | +0.28 | -0.35 |
| kick zero on the tsam axis (ps) | -19.0 | -16.2 | -13.2 |
| snapshot flip against the kick zero (ps) | +4.0 | -0.8 | +3.1 |
| beta, kick curve at its zero | 0.139 | 0.157 | 0.153 |
| kick at the start (ps a period) | -1.28 | -1.59 | -1.57 |
| settling predicted from the kick curve (periods) | 37 | 29 | 25 |
| pilot's error at the first injection, before the edges were moved (ps) | 45.28 | 30.08 | 138.96 |
| start error against the kick zero (ps) | 29.97 | 30.00 | 29.90 |
| periods without exactly 16 ring cycles, of 59 | 0 | 0 | 0 |
| signs of the first five corrections | ----- | ----- | ----- |
| lock error, last ten periods (ps) | 1.05 | 2.14 | 1.15 |
| mean error against the kick zero, last ten periods (ps) | 1.47 | -4.62 | 0.35 |
| drift, last ten periods (ps a period) | +0.072 | -0.322 | +0.089 |
| fine code at the first and last injection | 181, 182 | 166, 167 | 88, 87 |
| beta from successive changes near the zero | 0.388 | 0.513 | 0.122 |
| reference spur, last ten periods (dBc) | -58.1 | -58.2 | -56.4 |
| shortest output high or low time (%) | 49.4 | 49.1 | 49.7 |
| power, both supplies (mW) | 1.87 | 1.12 | 3.21 |
| CPU minutes: preset, kick, pilot, run | 7.6, 5.2, 1.6, 71.8 | 7.4, 4.5, 1.4, 66.7 | 6.2, 5.3, 1.5, 74.5 |
| CPU minutes in all | 86.2 | 80.0 | 87.6 |
| verdict | settled | not settled: drift | settled |

At every corner the ring counted 16 cycles in each of the 59 periods and the first five
corrections moved toward the kick zero. tt and ff settled. ss did not. Its phase passed the kick
zero near period 47 and was still moving late at 0.32 ps a period when the run ended. Over the
last ten periods its error averaged 4.6 ps late of the zero and 3.8 ps late of the snapshot flip.

At tt and ss the pull-in is slower than the kick curve predicts. For its first 16 periods the
tracker waits, so the fine code is held, and over those periods the error fell by 0.25 ps a
period at ss and 0.36 ps a period at tt, where the kick curve and the preset's offset give 1.31
and 0.80. At ff the first correction read 1.92 ps, as the curve predicts. The tracker then
integrates the early sign for about 30 periods, which winds the fine code up (166 to 167 at ss),
so the phase runs through the lock point and the tracker has to unwind. At ss this overshoot was
not over by period 60 (Design failures, Whole loop still moving at ss). Beta from successive
changes reads 0.39 and 0.51 at tt and ss, because the tracker's moving code adds a changing
drift inside its window. The reference spur is the measured one alone, because the tracker
holds the phase near the flip and the skew's share is part of the measurement.

### Oscillator (osc bench, run CI2)

| Figure | Row | Limit | Source | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency, band 31 fine 255 (GHz) | osc_low | at most 3.4 | schematic | 2.084 | 1.683 | 1.354 | 1.099 | 3.193 | 2.574 | met |
| highest frequency, band 0 fine 0 (GHz) | osc_high | at least 4.6 | schematic | 8.632 | 6.852 | 6.701 | 5.334 | 10.724 | 8.542 | met |
| least band overlap (of the smaller fine range) | band_overlap | at least 0.25 | schematic | 0.416 | 0.416 | 0.419 | 0.420 | 0.399 | 0.407 | met |
| supply sensitivity near 4 GHz (% per %) | none | | schematic | 1.34 | 1.20 | 1.56 | 1.29 | 1.13 | 1.09 | |
| header drop near 4 GHz (mV) | none | | schematic | 30.4 | 37.7 | 27.6 | 34.9 | 33.1 | 39.6 | |
| ring power near 4 GHz (mW) | none | | schematic | 1.93 | 1.63 | 1.25 | 1.06 | 3.02 | 2.51 | |
| CPU minutes | none | | | 12.4 | 12.1 | 12.0 | 11.4 | 13.0 | 12.7 | |

Every ring started from 0 V with no latch-up. The header's gate is tied to vss, so it stays near
triode (a drop of 28 to 40 mV at 4 GHz) and the ring follows its supply at 1.1 to 1.6 % per %.
The tuning curves at tt and 25 C (run T, single wire load) are in doc/plots/tuning_curves.png.
The fine DAC's major-carry steps read 0.7, 0.6, 1.4 and 1.6 LSB at tt and 0.6, 0.3, 0.8 and
0.7 LSB at ff (run D) for the 15-16, 31-32, 63-64 and 127-128 steps.

### Phase select and loss of reference (run CI2)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| shortest high or low time, select -1 to +2 eighths (%) | pulse_select | at least 45 | schematic | 48.42 | 47.87 | 48.57 | met |
| smallest scheduled injector gate pulse area (% of the largest) | gate_pulse_area (project) | at least 85 | schematic | 96.0 | 93.6 | 99.1 | met |
| gate pulses on an unscheduled injector | gate_pulse_wrong (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| scheduled gates without a pulse | gate_pulse_missing (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| last reference edge to flag (periods) | lor_flag | at most 4 | schematic with co-simulated logic | 2.56 | 2.57 | 2.74 | met |
| pulses after the flag | lor_injection_off | at most 0 | same | 0 | 0 | 0 | met |
| code changes after the flag | lor_codes_held | at most 0 | same | 0 | 0 | 0 | met |
| shortest high or low time through loss of reference (%) | pulse_lor | at least 45 | same | 49.41 | 49.03 | 49.72 | met |
| CPU minutes (select, lor) | none | | | 10.4, 18.4 | 10.1, 17.7 | 10.4, 19.2 | |

The select bench moves seld one kit flop delay after refb's rising edge, as the logic does. With
the reference stopped there are no refb edges, so lor_codes_held would also read 0 without the
hold. The logic bench checks the hold itself.

### Loop model (model bench, run CI2)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| reset to lock flag, worst of 14.0, 16 + 1/64, 18.0 (us) | lock_time | at most 5 | model | 2.95 | 3.10 | 2.89 | met |
| integrated jitter, 10 kHz to 125 MHz, 4.0 GHz integer mode (ps rms) | jitter | at most 4 | model estimate from .noise and the impulse sensitivity | 0.87 | 1.19 | 0.57 | met |
| worst fractional spur at 16 + 1/64 (dBc) | frac_spur | at most -30 | model | -40.4 | -37.4 | -38.4 | met |
| FLL bandwidth, worst of the words that give a fit (MHz) | fll_bandwidth | at most 1 | model | 0.509 | 0.462 | 0.527 | met |
| injection bandwidth (MHz) | injection_bandwidth | at most 25 | model | 5.67 | 5.48 | 6.18 | met |
| beta, step off the lock point | model_beta (project) | 0.10 to 0.16 | model | 0.133 | 0.129 | 0.144 | met |
| self-test failures, items | selftest, selftest_items | 0, at least 5 | model with co-simulated logic | 0, 5 | 0, 5 | 0, 5 | met |
| CPU minutes | none | | | 31.5 | 39.2 | 29.7 | |

### Noise budget (model bench, run CI2)

The jitter is an estimate, as ngspice has no periodic noise analysis and its devices are silent
in transient. Twenty 3 fC kicks on ph0 in one transient give the ring's impulse sensitivity, and
.noise at 16 bias points of the cycle (without KLU) gives the white and flicker noise of every
ring device, header included. The other seven nodes take shifted copies of ph0's sensitivity.
refbuf, injgen and outbuf give the timing noise of their switching edges from .noise at each
crossing. The injection high-passes the ring's noise and low-passes the reference path's, at the
beta of the corner, and the tracker's dither comes from a bit-true model of its fine code.

| Source (ps rms, 10 kHz to 125 MHz) | tt | ss | ff |
|---|---|---|---|
| ring devices, white and flicker, after the injection high-pass | 0.695 | 0.880 | 0.495 |
| header | 0.086 | 0.132 | 0.051 |
| refbuf and injgen | 0.102 | 0.160 | 0.073 |
| tracking dither | 0.503 | 0.761 | 0.269 |
| outbuf | 0.081 | 0.131 | 0.053 |
| total | 0.872 | 1.189 | 0.573 |

The ring dominates at every corner, and the tracker's dither comes second, above the plan's
0.35 ps at tt and ss, because it scales with the fine step. Phase noise by source at tt (run N)
is in doc/plots/phase_noise.png.

### Supply steps (model bench, run CI2)

| Figure | Source | tt | ss | ff |
|---|---|---|---|---|
| ring supply sensitivity at the model's codes (% per %) | schematic, reduced deck | 1.27 | 1.29 | 1.11 |
| largest supply step that keeps the lock flag, both directions (mV) | model | 0.25 | 0.25 | 0.25 |
| smallest step that drops it (mV) | model | 0.50 | 0.50 | 0.50 |
| relock from the band search after a 7 mV step, worse direction (us) | model with co-simulated logic | 2.96 | 3.49 | 2.91 |

The steps are abrupt (100 ps edges) and come 0.2 us after the lock flag at word 16. Injection
holds only about 2 MHz of frequency error, so a step of half a millivolt is already a loss of
lock, which the logic flags and relocks from the band search. No row of the specification
judges these figures.

### Mismatch (mismatch bench, run CI2, tt)

| Figure | Row | Limit | Source | Value | Status |
|---|---|---|---|---|---|
| lowest output duty cycle over 10 seeds (%) | duty_low (stretch) | at least 48 | schematic | 46.72 | missed (stretch) |
| highest output duty cycle over 10 seeds (%) | duty_high (stretch) | at most 52 | schematic | 51.30 | met (stretch) |
| worst shift of the ring frequency (%) | none | | schematic | -2.15 | |
| CPU minutes | none | | | 3.34 | |

Each seed draws a 15 mV sigma threshold offset (delvtrand) for every transistor of the ring and
the output buffer. The stretch rows gate nothing. The bench runs at tt only and says so at ss and
ff.

### Logic (logic bench, run CI2)

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| failures over 48 runs (words 14.0 to 18.0 in half steps, 16 + 1/64, 16 + 15/128, calibration failure, word change, loss of reference and return, self-test; rings fitted at ss, tt and ff) | logic_bench | at most 0 | 0 | met |
| outputs unknown after reset | logic_reset | at most 0 | 0 | met |

### Injection path (kick bench, runs K2 and K3)

| Figure | tt -40 (K2) | tt 25 (K3) | tt 125 (K2) | ss -40 (K2) | ss 125 (K3) | ff -40 (K3) | ff 125 (K2) |
|---|---|---|---|---|---|---|---|
| band at 4 GHz | 12 | 9 | 7 | 5 | 2 | 23 | 16 |
| strength code from the table | 1 | 3 | 5 | 8 | 13 | 1 | 1 |
| beta at that code | 0.145 | 0.132 | 0.125 | 0.146 | 0.152 | 0.153 | 0.141 |
| tsam skew (sampler flip against kick zero, ps) | +7.5 | +7.1 | +3.5 | +4.6 | -1.7 | +1.2 | +3.6 |
| ring shift with code 0 against injection off (MHz) | 0.016 | 0.023 | 0.016 | 0.013 | 0.019 | 0.016 | 0.016 |
| CPU minutes | 7.6 | 7.5 | 6.8 | 10.6 | 7.1 | 7.7 | 6.9 |

Beta is the slope of the kick curve within 6 ps of its zero. Every curve pulls toward the
crossing from both sides out to 30 ps. The kick bench is not part of `signoff run`, because no row
takes its figures.

### Crossings (run X, outside CI)

Each block's shortest bench ran once at the four crossings of the corner ranges: c1 is ss at
-40 C, c2 is ff at 125 C and 0.665 V, c3 is ss with cfac and rfac at 0.85, and c4 is ff with
cfac and rfac at 1.15. The benches ran with `signoff sim ... --corner ss --at temp=-40` and the
like, and the divider bench with its own `--at` option. Every run is on the doubled wire loads.

| Bench (blocks) | Figure | c1 | c2 | c3 | c4 | Status |
|---|---|---|---|---|---|---|
| kick (refbuf, injgen, gating, injector, sampler) | beta | 0.146 | 0.137 | 0.144 | 0.147 | within 0.10 to 0.16, curve restoring from both sides |
| kick | tsam skew (ps) | +4.6 | +5.7 | +1.8 | +4.1 | over the 2 ps aim (pending, review_l3_tsam_skew) |
| select (injgen, gating, retime) | pulse_select (%) | 48.46 | 48.45 | 47.85 | 48.70 | met |
| select | gate_pulse_area (%), wrong, missing | 95.0, 0, 0 | 96.1, 0, 0 | 90.9, 0, 0 | 98.8, 0, 0 | met |
| lor (whole deck, watchdog co-simulated) | lor_flag (periods), pulse_lor (%) | 2.567, 49.33 | 2.559, 49.45 | 2.567, 48.98 | 2.744, 49.72 | met, with no pulse or code change after the flag |
| osc (ring) | osc_low, osc_high (GHz), band_overlap | in CI (ss at -40 C) | 2.28, 7.76, 0.406 | 1.42, 5.59, 0.401 | 2.51, 10.32, 0.412 | met |
| divider (divider, sampler) | counts read right | yes | yes | yes | yes | every count right except within 2 ps of a ring edge |
| divider | own checks (tsam phase gap at most 6 ps, reset) | 7.3 ps | 32.0 ps | 60.1 ps, reset | 6.4 ps | missed (pending, divider_crossings) |

What the crossings found and what was mended:
- The kick bench at c1 stopped because the kick zero lay near -21 ps, far from the bench's guess.
  It now refines around the zero that its first run finds (Design failures, Kick zero too far
  from the bench's guess).
- At c2 the calibration's band search stepped bands too slow for its run length and stopped
  before select and lor measured anything. A setting with fewer than three edges now runs again
  for twice the length, and c2 select and lor were rerun on that commit.
- `signoff sim osc --at cfac=...` stops with "the deck of bench osc never uses {cfac}", because
  the osc deck takes its capacitors from the netlist. The osc cases c3 and c4 therefore ran the
  same deck and post-processing with plain ngspice behind the crossing's header.
- The divider bench spaces its tsam edges by a ring period probed with the divider held in reset.
  Once the divider runs, the period moves by 0.2 to 1 ps a step and the sweep leaves holes above
  its 6 ps limit, and its reset check has no tie allowance for a read 1 ps from a ring edge. These
  are limits of the bench's plan. The divider itself read every count right.

### Faults (run CI2)

| Fault | Aimed at | Caught |
|---|---|---|
| watchdog margin raised from 3 to 12 | logic_bench | yes, 6 failures in the logic bench |
| varactor bits reversed | model_beta | yes, model beta 0.174 at tt and 0.060 at ss (0.133 and 0.129 without); its ff run was still going when this was written |
| retime flops clocked on refb | gate_pulse_area | yes, 25.5 % at tt, 84.4 % at ss, 5.4 % at ff |

### Block benches (run E, single wire load)

| Figure | Value | Bench |
|---|---|---|
| divider: prescaler state against the ring's count, tsam stepped by 5 ps | right at every step except within 2.5 ps of a ring edge (ff band 8 at 7.08 GHz: 1 of 115; ss band 0 at 5.59 GHz: 3 of 146) | divider-bench |
| sampler: ring period change between tsam high and low | -3.2 fs at tt (-84 dBc), -17 fs at ss (-69 dBc), -1.8 fs at ff (-89 dBc) | sampler-bench |
| sampler aperture offset, ph0 rising | 11.6 ps at tt | sampler-bench |

### CI

Run CI2 ran 297 unit tests and the RTL tests, then the spec check for 64 minutes on 8 cores (the
model bench at ss is the longest job, 39 CPU minutes, and the loop bench takes 37 to 40) and
then the faults. The spec check ended FAIL on one row: lock_held at tt, which the doubled loads
moved from 0.020 to 0.176 ps a period and which was not on the pending list then. Every other
failing item (the three flow rows) was pending, and that row is listed now. The faults were still running 97 minutes after the start, when this README was written, because the varactor fault reruns the model bench at every corner (about 30 CPU minutes each), so the run's total time and last line were not seen; its verdict cannot be better than FAIL. This is
far over the plan's 30-minute aim and 45-minute bound (signoff/pending, bench_budgets).
.ci/run was not rerun on the final commit.

## Use

Two commands cover the project. Each first installs the pinned Python packages
(requirements.txt) into a virtual environment under build/venv and then runs every step, the
sign-off benches included, with that environment's python3 first on the path, so a system Python
that refuses pip does not stop them:

| Command | What it does |
|---|---|
| `make` | builds the logic for co-simulation, runs the loop bench at the typical corner and draws the lock transient (doc/plots/lock_transient.png) |
| `make check` | runs the unit tests (measurement code, divider and kick measurements, kit-cell converter, loop model, logic in Icarus), then `signoff run signoff/ricochet.toml` |

Other targets run one bench while designing:

| Target | Bench |
|---|---|
| `make loop-full CORNER=ss` | the whole transistor loop with the tracker on, 60 reference periods from 30 ps off the kick zero, outside sign-off |
| `make kick-bench CORNER=ss` | kick curve, beta, tsam skew and code 0 shift on the reduced deck, outside sign-off |
| `make preset-bench CORNER=ss` | the preset codes near 4 GHz that every bench finds for itself, with their CPU minutes |
| `make noise CORNER=ss`, `make noise-plot` | the noise budget at one corner, outside sign-off, and the phase noise plot from the tt run (doc/plots/phase_noise.png) |
| `make mismatch-bench` | ring and output buffer over ten seeds of threshold offsets at tt |
| `make osc-tt`, `make tuning-plot` | tuning curves at tt and their plot (doc/plots/tuning_curves.png) |
| `make divider-bench` | prescaler state against the ring's count and the phase detector's corrected phase, tsam stepped by 5 ps at ss and ff (`python3 benches/divider.py --corners ss --at temp=-40` for a crossing) |
| `make sampler-bench`, `make ring-bench` | sampler aperture and load, ring tuning at tt |
| `make logic-bench`, `make test-rtl` | the logic bench and the RTL unit tests in Icarus |
| `make model-behav` | the loop model's bring-up run |

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, OpenVAF,
Icarus Verilog 13, Tcl 8.6, GNU make and patch, Python 3.11 with its venv module, the ASAP7 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` compares the locked limits, runs every bench at
the tt, ss and ff corners and judges each figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off. Until every row is met the run ends `SIGNOFF OPEN`, and everything
that is still open is listed, with its reason, in signoff/pending. CI (`.ci/run`) installs make,
Tcl and patch where they are missing, names any other missing tool and stops, runs `make check`,
prints that list and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level ricochet.sp and the wire-load factors (wire_loads.sp) |
| rtl/ | the logic: sequencer, phase detector, MASH, pointer, tracker, lock detection, frequency monitor, watchdog, registers, self-test |
| benches/ | the preset finder, the loop, beta, osc, select, lor, model, noise and mismatch benches, the whole loop (loop_full.py), the kick and block benches, and the logic's co-simulation wrappers |
| model/ | the Verilog-A phase-domain ring and the loop model around it |
| tools/ | measurement code, the kit-cell converter and plotting |
| tests/ | unit tests, the logic bench (tests/logic), fault patches (tests/faults); tests/cases holds inputs written by the project |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, the doubled wire loads with every margin before and after, the divider bench's readout, the fine range against drift, and plots |
