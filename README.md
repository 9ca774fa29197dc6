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
estimated wire loads) or from the loop model fitted to those transistors at the same corner, as
the Source column says. No layout has been extracted. The runs that made them:

| Run | What it is |
|---|---|
| CI | `.ci/run` on a clean clone of commit 16fb01f with an empty HOME, started 22:41 on 8 cores; its spec check ended OPEN after 53.5 minutes with 30 of 34 items passed and every miss in signoff/pending (jitter and the three flow rows) |
| K | the kick bench (`signoff sim signoff/ricochet.toml kick`) on commit 6cfddb9 at tt, ss and ff and at both temperature ends, except ff at -40 C, which ran on commit 38f35b2 with the same circuits and strength code |
| L | `make loop-full` at tt and ss on commit 4d1c15a, whose tracker integrated one fraction LSB a period from the first pulse |
| T | `make osc-tt` on commit 16fb01f, for the tuning plot |
| E | the block benches of the readout work on commit 4d58989, before the bank plates were held at vdd: `make divider-bench` (ss and ff) and the ring-load part of the sampler deck at tt, with corner copies at ss and ff |

The loop bench is the two-run alternative of the plan. Its settling run is the loop model (the
Verilog-A ring fitted to block measurements on the reduced deck, with the logic co-simulated)
from a 30 ps start for 100 reference periods with the tracker on. Its transistor run is the whole
deck with the logic co-simulated, started at the lock point with the fine code held, with a 25 ps
reference phase step after two periods, for 22 periods. Every transistor run takes a 2 ps step
limit (doc/failures.rst, Step limit against its half).

### Lock (loop bench, run CI)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| start error (ps) | lock_start | at least 25 | model, settling run | 30.0 | 30.0 | 30.0 | met |
| phase slope, last 40 of 100 periods (ps a period) | lock_held | at most 0.1 | model, settling run | 0.020 | 0.0002 | 0.002 | met |
| periods without exactly 16 ring cycles | lock_count | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| wrong corrections of the first five after the step | lock_correction | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| grid error, last ten periods (ps) | lock_typical, lock | at most 5 | schematic, transistor run | 3.78 | 4.14 | 4.52 | met |
| reference spur (dBc) | ref_spur | at most -32 | schematic, transistor run | -57.6 | -54.5 | -55.0 | met |
| shortest high or low time from enable (%) | pulse_enable | at least 45 | schematic, transistor run | 49.4 | 49.1 | 49.7 | met |
| power, both supplies (mW) | power | at most 10 at tt | schematic, transistor run | 1.88 | 1.13 | 3.24 | met |
| model against transistors after the step (% of step) | model_agreement | at most 20 | both | 7.8 | 12.3 | 10.6 | met |
| beta from successive changes after the step | none | | schematic | 0.047 | 0.053 | 0.020 | |
| ring against the word at the held code (MHz) | none | within 1 | schematic, reduced deck | -0.51 | -0.36 | 0.08 | |
| drift before the step (ps a period) | none | | schematic | -0.13 | -0.41 | -0.31 | |
| snapshot flip against tsam (ps) | none | | schematic, reduced deck | -11.1 | -17.7 | -9.7 | |
| codes (band, fine, strength) | none | | | 10, 124, 3 | 3, 118, 11 | 23, 180, 1 | |
| CPU minutes: block measurements, transistor run | none | | | 11.7, 26.7 | 11.1, 24.9 | 10.6, 27.6 | |
| CPU seconds per simulated ns, transistor run | none | | | 17.3 | 16.2 | 17.9 | |

At every corner the transistor run removes the 25 ps step with no wrong correction, at the kick's
saturated rate of 1.5 to 2 ps a period, so beta from successive changes reads low. The lock error
at ff leaves 0.48 ps of margin. The settling run (doc/plots/lock_transient.png, tt) pulls in
from 30 ps on the injection alone and then the tracker, after its 16-period wait, moves the phase
to where the snapshot flips.

The whole transistor loop from a 31 ps error with the tracker on (run L, 100 ns, the earlier
tracker) pulls in at 1 to 3.6 ps a period with no count error at tt and ss, but is still moving
when the run ends: drift 2.2 and 1.6 ps a period over its last ten periods, grid error 11.5 and
9.5 ps. It was not run at ff or on the present tracker (signoff/pending, loop_full_runs).

### Oscillator (osc bench, run CI)

| Figure | Row | Limit | Source | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency, band 31 fine 255 (GHz) | osc_low | at most 3.4 | schematic | 2.115 | 1.708 | 1.375 | 1.116 | 3.238 | 2.609 | met |
| highest frequency, band 0 fine 0 (GHz) | osc_high | at least 4.6 | schematic | 9.137 | 7.242 | 7.198 | 5.718 | 11.19 | 8.906 | met |
| least band overlap (of the smaller fine range) | band_overlap | at least 0.25 | schematic | 0.402 | 0.400 | 0.406 | 0.405 | 0.387 | 0.391 | met |
| supply sensitivity near 4 GHz (% per %) | none | | schematic | 1.34 | 1.20 | 1.57 | 1.31 | 1.13 | 1.09 | |
| header drop near 4 GHz (mV) | none | | schematic | 30.4 | 37.8 | 27.8 | 35.3 | 33.1 | 39.6 | |
| ring power near 4 GHz (mW) | none | | schematic | 1.95 | 1.63 | 1.25 | 1.06 | 3.04 | 2.54 | |
| CPU minutes | none | | | 13.9 | 13.0 | 12.9 | 12.7 | 15.2 | 13.8 | |

Every ring started from 0 V with no latch-up. The sweep steps the codes within one run, and a
bank plate that a code turns off charges to vdd through its pull-up in about 1.5 ns, so each
setting's first part is left out of its measurement. The tuning curves at tt and 25 C (run T) are
in doc/plots/tuning_curves.png.

### Phase select and loss of reference (run CI)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| shortest high or low time, select -1 to +2 eighths (%) | pulse_select | at least 45 | schematic | 48.22 | 47.76 | 48.53 | met |
| smallest scheduled injector gate pulse area (% of the largest) | gate_pulse_area (project) | at least 85 | schematic | 96.4 | 93.7 | 99.1 | met |
| gate pulses on an unscheduled injector | gate_pulse_wrong (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| scheduled gates without a pulse | gate_pulse_missing (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| last reference edge to flag (periods) | lor_flag | at most 4 | schematic with co-simulated logic | 2.56 | 2.57 | 2.74 | met |
| pulses after the flag | lor_injection_off | at most 0 | same | 0 | 0 | 0 | met |
| code changes after the flag | lor_codes_held | at most 0 | same | 0 | 0 | 0 | met |
| shortest high or low time through loss of reference (%) | pulse_lor | at least 45 | same | 49.41 | 49.01 | 49.71 | met |
| CPU minutes (select, lor) | none | | | 10.6, 18.4 | 9.9, 17.2 | 11.1, 19.0 | |

The select bench moves seld one kit flop delay after refb's rising edge (57 ps at tt, 81 to 83 ps
at ss, 40 to 41 ps at ff), as the logic does. With the reference stopped there are no refb edges,
so lor_codes_held would also read 0 without the hold. The logic bench checks the hold itself.

### Loop model (model bench, run CI)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| reset to lock flag, worst of 14.0, 16 + 1/64, 18.0 (us) | lock_time | at most 5 | model | 2.94 | 3.10 | 2.89 | met |
| worst fractional spur at 16 + 1/64 (dBc) | frac_spur | at most -30 | model | -39.1 | -37.7 | -37.9 | met (stretch -35 met) |
| FLL bandwidth, worst of the words that give a fit (MHz) | fll_bandwidth | at most 1 | model | 0.596 (2 words) | 0.596 | 0.551 | met |
| injection bandwidth (MHz) | injection_bandwidth | at most 25 | model | 6.23 | 5.80 | 5.86 | met |
| beta, step off the lock point | model_beta (project) | 0.10 to 0.16 | model | 0.145 | 0.136 | 0.137 | met |
| self-test failures, items | selftest, selftest_items | 0, at least 5 | model with co-simulated logic | 0, 5 | 0, 5 | 0, 5 | met |
| integrated jitter | jitter | at most 4 ps | | | | | not built |
| CPU minutes | none | | | 20.2 | 19.8 | 19.1 | |

The model bench measures the ring and the kick on the reduced transistor deck at the same corner,
fits the Verilog-A ring to them and runs the logic co-simulated from reset. At tt the FLL at
16 + 1/64 ends only 7 codes from mid-scale, too few for a fit, so the figure comes from 14.0 and
18.0.

### Logic (logic bench, run CI)

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| failures over 48 runs (words 14.0 to 18.0 in half steps, 16 + 1/64, 16 + 15/128, calibration failure, word change, loss of reference and return, self-test; rings fitted at ss, tt and ff) | logic_bench | at most 0 | 0 | met |
| outputs unknown after reset | logic_reset | at most 0 | 0 | met |
| worst FLL bandwidth in the logic bench (MHz) | none | | 0.593 | |
| worst loss-of-reference flag (periods) | none | | 2.67 | |

### Injection path (kick bench, run K)

| Figure | tt -40 | tt 25 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 |
|---|---|---|---|---|---|---|---|
| band at 4 GHz | 12 | 10 | 8 | 6 | 3 | 23 | 16 |
| strength code from the table | 1 | 3 | 4 | 6 | 11 | 1 | 1 |
| beta at that code | 0.163 | 0.148 | 0.135 | 0.150 | 0.153 | 0.153 | 0.140 |
| tsam skew (sampler flip against kick zero, ps) | +5.1 | +5.2 | +2.4 | +2.8 | -2.6 | -0.3 | +2.0 |
| ring shift with code 0 against injection off (MHz) | 0.013 | 0.021 | 0.015 | 0.014 | 0.022 | 0.011 | 0.013 |
| CPU minutes | 6.7 | 6.6 | 6.5 | 6.7 | 6.2 | 7.4 | 6.9 |

Beta is the slope of the kick curve within 6 ps of its zero. At tt and -40 C it is over the
table's aim of 0.16 on code 1, the lowest code that injects (signoff/pending,
strength_table_spare). Every curve pulls toward the crossing from both sides out to 30 ps. The
kick bench is not part of `signoff run`, because no row takes its figures.

### Faults (run CI)

| Fault | Aimed at | Caught |
|---|---|---|
| watchdog margin raised from 3 to 12 | logic_bench | yes, 6 failures in the logic bench |
| varactor bits reversed | model_beta | yes, beta 0.165 at tt (0.156 at ss, 0.154 at ff) |
| retime flops clocked on refb | gate_pulse_area | yes, 19.7 % at tt, 62.7 % at ss, 4.8 % at ff, with 3 gates missing their pulse at ff |

### Block benches (run E)

| Figure | Value | Bench |
|---|---|---|
| divider: prescaler state against the ring's count, tsam stepped by 5 ps | right at every step except within 2.5 ps of a ring edge (ff band 8 at 7.08 GHz: 1 of 115; ss band 0 at 5.59 GHz: 3 of 146) | divider-bench |
| sampler: ring period change between tsam high and low | -3.2 fs at tt (-84 dBc), -17 fs at ss (-69 dBc), -1.8 fs at ff (-89 dBc) | sampler-bench |
| sampler aperture offset, ph0 rising | 11.6 ps at tt | sampler-bench |

### CI

Run CI took 90 minutes on 8 cores: 26 seconds of unit tests, the RTL tests, 53.5 minutes of
spec check (the loop bench at ff is the longest job, 38 CPU minutes) and 36 minutes of faults,
whose model runs at three corners take the most. This is over the 30-minute aim and the 45-minute
bound of the plan (signoff/pending, bench_budgets). The faults caught every planted bug, and the
run ended `SIGNOFF OPEN` with the jitter and flow rows pending.

## Use

Two commands cover the project, and each installs the pinned Python packages it uses
(requirements.txt) before it starts:

| Command | What it does |
|---|---|
| `make` | builds the logic for co-simulation, runs the loop bench at the typical corner and draws the lock transient (doc/plots/lock_transient.png) |
| `make check` | runs the unit tests (measurement code, divider and kick measurements, kit-cell converter, loop model, logic in Icarus), then `signoff run signoff/ricochet.toml` |

Other targets run one bench while designing:

| Target | Bench |
|---|---|
| `make loop-full CORNER=ss` | the whole transistor loop from a 30 ps error with the tracker on, 100 ns, outside sign-off |
| `make kick-bench CORNER=ss` | kick curve, beta, tsam skew and code 0 shift on the reduced deck |
| `make osc-tt`, `make tuning-plot` | tuning curves at tt and their plot (doc/plots/tuning_curves.png) |
| `make divider-bench` | prescaler state against the ring's count, tsam stepped by 5 ps at ss and ff |
| `make sampler-bench`, `make ring-bench` | sampler aperture and load, ring tuning at tt |
| `make logic-bench`, `make test-rtl` | the logic bench and the RTL unit tests in Icarus |
| `make model-behav` | the loop model's bring-up run |

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, OpenVAF,
Icarus Verilog 13, Tcl 8.6, Python 3.11, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine. `signoff run` compares the locked limits, runs every bench at
the tt, ss and ff corners and judges each figure against the specification. Only a last line of
`SIGNOFF PASS` is signed off. Until every row is met the run ends `SIGNOFF OPEN`, and everything
that is still open is listed, with its reason, in signoff/pending. CI (`.ci/run`) runs
`make check`, prints that list and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Layout

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level ricochet.sp |
| rtl/ | the logic: sequencer, phase detector, MASH, pointer, tracker, lock detection, frequency monitor, watchdog, registers, self-test |
| benches/ | the loop, kick, osc, select, lor, model and block benches, and the logic's co-simulation wrapper |
| model/ | the Verilog-A phase-domain ring and the loop model around it |
| tools/ | measurement code, the kit-cell converter and plotting |
| tests/ | unit tests, the logic bench (tests/logic), fault patches (tests/faults); tests/cases holds inputs written by the project |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
