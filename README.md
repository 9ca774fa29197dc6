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
the Source column says. The runs that made them:

| Run | What it is |
|---|---|
| A | CI rehearsal, `.ci/run` on a clean clone of commit 7fc9e0a with an empty HOME, started 16:28 and ended SIGNOFF FAIL: three osc rows could not run and the model bench stopped at ss, both since mended, and eight rows that fail are now in signoff/pending |
| B | `signoff sim signoff/ricochet.toml model --corner ss` on commit 7b45f15, after the band-tuning segment of the model bench was mended |
| C | `signoff run` with the osc bench alone on commit 7b45f15 with the schematic key of commit 20d9bdb (osc at both temperature ends of every corner) |
| D | `signoff sim` of the kick bench at tt, ss and ff on the pulse generator of commit e7c7923; ss and ff ran the bench of commit 24b7a3e, tt the revision before it, which aims the curve's end points 8 ps closer in |
| E | the block benches of the readout work on commit 4d58989: `make divider-bench` (ff; ss re-measured from its saved waveform after the bench's restart check was mended) and the ring-load part of the sampler deck at tt, with corner copies at ss and ff |

The loop bench is the two-run alternative of the plan. Its settling run is the loop model (the
Verilog-A ring fitted to block measurements on the reduced deck, with the logic co-simulated)
from a 30 ps start for 100 reference periods. Its transistor run is the whole deck with the logic
co-simulated, started at the lock point with the fine code held, with a 25 ps reference phase
step after two periods, for 22 periods. Every transistor run takes a 2 ps step limit (doc/failures.rst,
Step limit against its half).

### Lock (loop bench, run A)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| start error (ps) | lock_start | at least 25 | model, settling run | 30.0 | 30.0 | 30.0 | met |
| phase slope, last 40 of 100 periods (ps a period) | lock_held | at most 0.1 | model, settling run | 0.147 | 0.293 | 0.074 | missed at tt and ss |
| periods without exactly 16 ring cycles | lock_count | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| wrong corrections of the first five after the step | lock_correction | at most 0 | schematic, transistor run | 5 | 5 | 0 | missed at tt and ss |
| grid error, last ten periods (ps) | lock_typical, lock | at most 5 | schematic, transistor run | 7.39 | 27.0 | 3.82 | met at ff only |
| reference spur (dBc) | ref_spur | at most -32 | schematic, transistor run | -39.8 | -36.7 | -50.5 | met |
| shortest high or low time from enable (%) | pulse_enable | at least 45 | schematic, transistor run | 49.4 | 47.7 | 49.7 | met |
| power, both supplies (mW) | power | at most 10 at tt | schematic, transistor run | 1.67 | 1.03 | 2.76 | met |
| model against transistors after the step (% of step) | model_agreement | at most 20 | both | 140 | 319 | 9.4 | met at ff only |
| beta from successive changes after the step | none | | schematic | -0.12 | -0.10 | 0.02 | |
| ring against the word at the held code (MHz) | none | within 1 | schematic, reduced deck | 0.34 | 0.92 | 0.30 | |
| drift before the step (ps a period) | none | | schematic | 0.41 | 0.93 | 0.02 | |
| codes (band, fine, strength) | none | | | 10, 98, 3 | 3, 90, 12 | 23, 171, 1 | |
| CPU minutes: block measurements, transistor run | none | | | 10.1, 27.1 | 9.5, 25.2 | 10.7, 28.6 | |
| CPU seconds per simulated ns, transistor run | none | | | 17.5 | 16.3 | 18.5 | |

At ff the loop holds its phase before the step and removes the step at about 1.5 ps a period,
the kick's saturated level, so beta from successive changes reads only 0.02, and every lock row
is met there. At tt and ss the transistor run does not correct the step: the error
stays put or grows after it, and at ss it already drifts by the ring's full offset before the
step. The kick curve that the kick bench measures with reference edges 0.75 ns apart restores
from both sides out to 30 ps at every corner, and the model fitted to it restores the step, so
the kick seen in the loop with a 4 ns reference period differs from the bench's at tt and ss.
This is open (doc/failures.rst, signoff/pending).

### Oscillator (osc bench, run C)

| Figure | Row | Limit | Source | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency, band 31 fine 255 (GHz) | osc_low | at most 3.4 | schematic | 2.118 | 1.709 | 1.377 | 1.117 | 3.242 | 2.612 | met |
| highest frequency, band 0 fine 0 (GHz) | osc_high | at least 4.6 | schematic | 9.000 | 7.114 | 7.083 | 5.605 | 11.03 | 8.763 | met |
| least band overlap (of the smaller fine range) | band_overlap | at least 0.25 | schematic | 0.384 | 0.392 | 0.393 | 0.399 | 0.369 | 0.381 | met |
| supply sensitivity near 4 GHz (% per %) | none | | schematic | 1.33 | 1.20 | 1.56 | 1.31 | 1.12 | 1.08 | |
| header drop near 4 GHz (mV) | none | | schematic | 30.2 | 37.5 | 27.7 | 35.1 | 33.0 | 39.4 | |
| ring power near 4 GHz (mW) | none | | schematic | 1.71 | 1.45 | 1.11 | 0.94 | 2.62 | 2.21 | |
| CPU minutes | none | | | 15.3 | 15.0 | 15.1 | 14.5 | 16.5 | 15.7 | |

Every ring started from 0 V with no latch-up. The tuning curves at tt are in
doc/plots/tuning_curves.png.

### Phase select and loss of reference (run A)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| shortest high or low time, select -1 to +2 eighths (%) | pulse_select | at least 45 | schematic | 48.56 | 47.97 | 48.57 | met |
| last reference edge to flag (periods) | lor_flag | at most 4 | schematic with co-simulated logic | 2.56 | 2.58 | 2.56 | met |
| pulses after the flag | lor_injection_off | at most 0 | same | 0 | 0 | 0 | met |
| code changes after the flag | lor_codes_held | at most 0 | same | 0 | 0 | 0 | met |
| shortest high or low time through loss of reference (%) | pulse_lor | at least 45 | same | 49.44 | 49.08 | 49.72 | met |
| CPU minutes (select, lor) | none | | | 10.0, 17.2 | 9.4, 16.5 | 10.3, 18.7 | |

With the reference stopped there are no refb edges, so lor_codes_held would also read 0 without
the hold. The logic bench checks the hold itself.

### Loop model (model bench, runs A and B)

| Figure | Row | Limit | Source | tt (A) | ss (B) | ff (A) | Status |
|---|---|---|---|---|---|---|---|
| reset to lock flag, worst of 14.0, 16 + 1/64, 18.0 (us) | lock_time | at most 5 | model | 3.20 | 3.30 | 2.89 | met |
| worst fractional spur at 16 + 1/64 (dBc) | frac_spur | at most -30 | model | -40.7 | -37.4 | -37.8 | met (stretch -35 met) |
| FLL bandwidth (MHz) | fll_bandwidth | at most 1 | model | 0.85 | 1.07 | 0.72 | missed at ss |
| injection bandwidth (MHz) | injection_bandwidth | at most 25 | model | 4.86 | 4.12 | 5.64 | met |
| beta, step off the lock point | model_beta (project) | 0.10 to 0.16 | model | 0.115 | 0.098 | 0.132 | missed at ss |
| self-test failures, items | selftest, selftest_items | 0, at least 5 | model with co-simulated logic | 0, 5 | 0, 5 | 0, 5 | met |
| integrated jitter | jitter | at most 4 ps | | | | | not built |
| CPU minutes | none | | | 18.2 | 19 | 19.4 | |

The model bench measures the ring and the kick on the reduced transistor deck at the same corner,
fits the Verilog-A ring to them and runs the logic co-simulated from reset.

### Logic (logic bench, run A)

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| failures over 48 runs (words 14.0 to 18.0 in half steps, 16 + 1/64, 16 + 15/128, calibration failure, word change, loss of reference and return, self-test; ss, tt and ff ring models) | logic_bench | at most 0 | 0 | met |
| outputs unknown after reset | logic_reset | at most 0 | 0 | met |
| worst lock time in the logic bench (us) | none | | 3.09 | |
| worst loss-of-reference flag (periods) | none | | 2.7 | |

### Injection path (kick bench, run D)

| Figure | tt | ss | ff |
|---|---|---|---|
| band, fine at 4 GHz | 10, 99 | 3, 91 | 23, 187 |
| strength code from the table | 3 | 12 | 1 |
| beta at that code | 0.154 | 0.152 | 0.154 |
| tsam skew (kick zero against sampler flip, ps) | +3.8 | -4.7 | -0.5 |
| ring shift with code 0 against injection off (MHz) | 0.013 | 0.002 | 0.018 |
| window over ring period | 0.354 | 0.366 | 0.343 |
| CPU minutes | 6.2 | 6.6 | 7.3 |

Beta lies between 0.13 and 0.15 at the table's code at tt, ss and ff at both temperature ends
(chord of the kick curve 9 to 17 ps before tsam). The kick bench is not part of `signoff run`,
because no row takes its figures.

### Block benches

| Figure | Value | Bench |
|---|---|---|
| divider: prescaler state against the ring's count, tsam stepped by 5 ps (run E) | right at every step except within 2.5 ps of a ring edge (ff band 8 at 7.08 GHz: 1 of 115; ss band 0 at 5.59 GHz: 3 of 146) | divider-bench |
| sampler: ring period change between tsam high and low (run E) | -3.2 fs at tt (-84 dBc), -17 fs at ss (-69 dBc), -1.8 fs at ff (-89 dBc) | sampler-bench |
| sampler aperture offset, ph0 rising (run E) | 11.6 ps at tt | sampler-bench |

### CI

A second rehearsal on a clean clone of commit a013f3d (the final code and configuration) gave the
same figures and ended its spec check OPEN after 52 minutes on 8 cores, with every miss in
signoff/pending and the osc rows met at all six points. The three faults rerun the logic, select
and model benches at every corner and take about 25 minutes more, so CI takes about 75 minutes
against its 30-minute aim and 45-minute bound (signoff/pending, bench_budgets). The unit tests
take under a minute.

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
