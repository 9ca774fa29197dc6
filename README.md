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
| BM | `signoff sim signoff/ricochet.toml beta --corner tt` and `signoff sim signoff/ricochet.toml model --corner tt` on commit a17b381, the model's kick table closed with the half-period repeat, outside CI |
| KC | the loop bench's kick table alone (its preset, then kick_at with the 13 offsets before and the 17 after) at tt on commit a17b381, by a script kept out of the repository, outside CI |
| SC | the model bench's cold start and supply steps at word 14.0 alone, on run BM's kick table and fit rounded to its log, with the half-period closure (commit a17b381) and with the closure and 13 points of commit 69860dc, by a script kept out of the repository, outside CI |
| PW | `python3 model/pattern_run.py --corner tt --word W` at five near-integer words, on commits 20ca3a7 and a17b381, outside CI |
| ST | `python3 benches/model.py --start-ps 70 110 --corner X` at tt (commit 8c70558), ss and ff (commit d69291b), outside CI |
| ST2 | `make model-starts CORNER=X` at tt, ss and ff on commit d2e7ea9 (the relabelling logic merged), outside CI |
| DK | the ring on the static-code and the co-simulated deck at the same codes, 2 ps step limit, outside CI: at ss, band 1 fine 172 on commit 69860dc and fine 173 on commit 10e338b, and on static codes at tt (band 8 fine 159) and ff (band 22 fine 73) on commit 10e338b |
| L19 | the loop bench at tt, ss and ff on commit 10e338b outside sign-off, through a script that calls benches/loop.py's main at each corner's locked settings and runs its kick table before its timing runs, not beside them, to keep to two ngspice processes |
| LF2 | `make loop-full CORNER=ss` on commit 10e338b, with the preset confirmed on the co-simulated deck over the timing run's second reference period, outside CI |
| CI13 | `.ci/run` on a clean clone of commit c74205e (the row tsam_skew added) with an empty HOME, started 19:27 on 8 cores with up to three trial runs beside it; every row figure that it shares with run CI9 reads the same, and it gives the tsam_skew, window and pulse peak figures |
| LB | `tclsh tests/logic/run.tcl` on commit 7cd95fc (the other crossing re-labelled, the half-period kick in the logic bench), outside CI, 93 runs in 0.42 CPU minutes |
| OC | the 18 other-crossing cases of the logic bench of commit 7cd95fc on the logic of commit 69860dc, outside the runner |
| SK | `signoff sim signoff/ricochet.toml beta --corner X --at temp=T` at both temperature ends of every corner, and `python3 benches/beta.py --word W --corner X` at words 14 and 18, on commit 04ee460 with the beta bench's word option, outside CI |
| B3 | `signoff sim signoff/ricochet.toml beta --corner X` at tt, ss and ff with the window and pulse peak printed, outside CI; its figures equal run CI13's |
| MZ | `python3 benches/model.py --sample-at-zero X` at tt, ss and ff, the model bench with its flip moved to the kick zero, outside CI |
| SP, DR, VR, BL | a trial script around the beta bench's kick run and model step at several strength codes: a larger bank copy on pulse (SP, branch spare), a 24-fin pulse driver (DR, branch drv), a strength varactor at 1.5 times (VR, branch var) and the product (BL), the trials kept off the product (Design failures, from Fast bands kept on the rail with a larger bank copy on pulse to Fast bands still off the code with a larger strength varactor) |
| CI9 | `.ci/run` on a clean clone of commit 4f350c5 with an empty HOME, started 16:12 on 8 cores, the sign-off run of the figures below unless a section names another |
| CI10 | `.ci/run` on a clean clone of commit 2873975 (the mismatch bench's band and the pending list after run CI9) with an empty HOME, started 16:43 on 8 cores; every figure that both runs made read the same |
| CI6 | `.ci/run` on a clean clone of commit 87be9a9 with an empty HOME, started 23:16 on 8 cores |
| CI7 | `.ci/run` on a clean clone of commit fd8d1ec (clean-ups after run CI6) with an empty HOME, started 00:24 on 8 cores |
| CI4 | `.ci/run` on a clean clone of commit eb949fc with an empty HOME, started 18:40 on 8 cores, kept where a figure is compared with it |
| CI5 | `.ci/run` on a clean clone of commit 8946651 (documents changed after run CI4), started 19:28 on 8 cores, kept for its wall time |
| W18 | `python3 benches/loop.py --word 18` at tt on commit 49cc7be, outside CI |
| MP | `python3 model/pattern_run.py --corner tt` on commit 360d62b, outside CI |
| L4 | `signoff sim signoff/ricochet.toml loop` at tt, ss and ff on commit 9459a81 |
| CI3 | `.ci/run` on a clean clone of commit 34cfed3, the previous sign-off run, kept where a figure is compared with it |
| LF | `python3 benches/loop_full.py --corner CORNER` at tt, ss and ff on commit 7b07347, three runs side by side |
| P | single bench runs while the benches were reworked, on the commits named beside each figure |
| K2, K3 | the kick bench on commits 350541b, 94708ab and fc4a6d3 with the doubled wire loads |
| SW0, SW2 | the osc bench at its six points and at tt 25 C, before (commit 951f4ce) and after (commit 4774d06) the low bits' larger switches, outside CI |
| B2 | `signoff sim signoff/ricochet.toml beta --corner X` at tt, ss and ff on commit 7567f38, the strength table one band down |
| L14, L15 | `signoff sim signoff/ricochet.toml loop --corner X` at tt, ss and ff on commits 951f4ce (plates at vdd/2) and 7567f38 (larger low-bit switches) |
| KM | `signoff sim signoff/ricochet.toml beta --corner X` at tt, ss and ff on commit 69860dc, the triangle driver with the kick table reaching 36 ps from the lock point, outside CI |
| LW | `signoff sim signoff/ricochet.toml loop --corner X` at tt, ss and ff on commit c8fafaa, the triangle driver with the step toward the kick's weaker side, outside CI |
| OW3 | `python3 benches/loop.py --word W --corner X` at words 14 and 18 at tt, ss and ff on commit e97dd9a (the rising-top driver), outside CI, beside run CI16 |
| FX | `signoff sim signoff/ricochet.toml model --corner ff` and `signoff sim signoff/ricochet.toml mismatch --corner tt` with the model bench's early aim at -100 ps and the mismatch bench at band 8 fine 123, after run CI16, outside CI |
| CI18 | `.ci/run` on a clean clone of commit ee405df (the model's kick table moved to each word with the ring period) with an empty HOME, started 03:47 on 8 cores with nothing beside it; SIGNOFF OPEN, failing only pending rows; every row figure equals run CI16's, or run FX's where CI16 made none; the sign-off run of the figures below unless a section names another |
| CI17 | `.ci/run` on a clean clone of commit 350b097 with an empty HOME; SIGNOFF FAIL, the model bench stopped at tt and ss on a kick point past word 18's half period |
| MS | `signoff sim signoff/ricochet.toml model --corner ff` on the working copy that became commit ee405df, outside CI; every model row met, 11.3 CPU minutes |
| CI16 | `.ci/run` on a clean clone of commit e97dd9a (rising-top driver, half-period model, relabelling logic, preset read after the ring's start-up) with an empty HOME, with run OW3 beside it; SIGNOFF FAIL on lock at tt and ff and on the model bench at ff |
| F1, F2 | `signoff sim signoff/ricochet.toml beta --corner X`, outside CI: F1 at tt on commit 2e08089 (its folder later overwritten, figures from its printed summary), F2 at tt, ss and ff on commit 0f7f57d |
| L1 | `signoff sim signoff/ricochet.toml loop --corner X` at tt on commit e7cb6e3 and at ff on commit d067549 (same circuits), outside CI |
| IJ | a trial script around the beta bench's preset, one unsplit kick run and the model step, at single corners on working copies of commit 69860dc with injgen and injector variants, outside CI (branch inj19); each trial is named in Design failures |
| KT, BK, LK | kick, beta and loop runs outside CI of the flat-top driver on branch kick2 (commits 1b63c40 and b430f32), kept off the product (Design failures, Flat-top injection driver kept off the product) |
| X | the crossings, outside CI, on commits eda44e3 to 4132170, and the divider bench's on 2a5d210 and bc14a84 |
| D | major-carry steps of the fine DAC at tt (band 10) and ff (band 23) on the reduced deck, commit a98bb82 |
| N | `make noise` at tt on commit 5bdef85, for the phase noise plot |
| E | the block benches of the readout work on commit 4d58989, with the single wire load |

Every bench that runs the ring near the word finds its own codes with the preset finder
(benches/blocks.py): one stepped transient of the reduced deck through the estimated band, its
neighbours and three fine codes, the strength from the logic's table at run time, and at most two
timing runs with the reference running that confirm the ring within the larger of 1 MHz and half
a fine step. Nothing is shared between benches or cached. The loop bench and the whole loop
confirm their codes on their own deck with the logic co-simulated, and their timing runs read the
ring over the second reference period, not the first. The ring is still speeding up after its
start, and its first period reads 1.66 MHz below the later ones at ss, 0.75 MHz at tt and
0.19 MHz at ff, while the static-code and co-simulated decks run it within 0.03 MHz of each other
at the same codes and step limit (run DK; Design failures, Loop ring faster than its preset at
ss). The other benches still confirm on the first period (pending, logic_deck_offset).

The loop bench is the two-run alternative of the plan. Its settling run is the loop model (the
Verilog-A ring fitted to block measurements on the reduced deck, with the logic co-simulated)
from a start 30 ps late of the kick zero for 100 reference periods with the tracker on. Its transistor run is the whole
deck with the logic co-simulated, started at the lock point with the fine code held, with a 30 ps
reference phase step after two periods toward the far side of the kick zero, for 22 periods.
lock_start is read there, as the error at the first injection after the step against the settled
error before it. A run of 22 periods started within the preset's tolerance cannot slip a cycle,
so lock_count in this run checks the set-up, and the whole loop (run LF) carries the count.
Every transistor run takes a 2 ps step limit (Design failures, Step limit against its half).
The kick table of the loop bench goes alongside the preset's timing runs, at the fine code of the
stepped search, which the timing runs leave within one code (at ss they moved it from 166 to 167,
which shifts the ring by 0.06 % and the kicks by at most 0.02 ps against run L4). After a pilot
run it is taken in two kick runs side by side, the second holding the last group of kicks and the
closing quiet edge, joined over one quiet reference, so the bench runs up to three ngspice
processes at once. The beta bench splits its table the same way, with its last two kicks in the
second run. Against one run, the split moved the kick at 0 ps at ss by 0.14 ps and left the
snapshot flip and every loop row as they were (Design failures, Kick table moved by halving the
kick run).

### Lock (loop bench, run CI18)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| error at the first injection after the step, against the settled error (ps) | lock_start | at least 25 | schematic, transistor run | 25.82 | 29.95 | 25.74 | met |
| phase slope, last 40 of 100 periods (ps a period) | lock_held | at most 0.1 | model, settling run | 0.0006 | 0.017 | 0.005 | met |
| periods without exactly 16 ring cycles (a set-up check here) | lock_count | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| wrong corrections of the first five after the step | lock_correction | at most 0 | schematic, transistor run | 0 | 0 | 0 | met |
| grid error, last ten periods (ps) | lock_typical, lock | at most 5 | schematic, transistor run | 6.01 | 2.15 | 6.22 | missed at tt and ff (pending) |
| reference spur, measured and skew parts summed in amplitude (dBc) | ref_spur | at most -32 | schematic, transistor run and kick curve | -49.4 | -47.8 | -45.2 | met |
| measured part, skew part (dBc) | none | | | -50.4, -69.0 | -50.6, -59.1 | -47.7, -57.1 | |
| shortest high or low time from enable (%) | pulse_enable | at least 45 | schematic, transistor run | 49.4 | 49.1 | 49.6 | met |
| power, both supplies (mW) | power | at most 10 at tt | schematic, transistor run | 1.85 | 1.18 | 2.95 | met |
| model against transistors after the step (% of step) | model_agreement | at most 20 | both | 14.0 | 17.9 | 15.8 | met |
| kick_margin of the bench's own table, late and early side | none | | schematic, reduced deck | 0.078, 0.142 | 0.083, 0.077 | 0.051, 0.155 | |
| step of the reference, toward the weaker side (ps) | none | | | +30 | -30 | +30 | |
| lock point of the model against tsam (ps) | none | | model | -15.24 | -21.05 | -7.71 | |
| ring against the word at the preset, second period (MHz) | none | larger of 1 and half a fine step | schematic, co-simulated deck | +0.04 | -0.70 | +0.48 | |
| transistor run's phase drift before the step (ps a period) | none | | schematic | -0.71 | -0.82 | -0.60 | |
| kick zero and snapshot flip against tsam (ps) | none | | schematic, reduced deck | -15.38, -14.82 | -16.84, -18.76 | -11.07, -8.60 | |
| beta, kick curve at its zero; from successive changes after the step | none | | schematic | 0.160, 0.069 | 0.146, 0.126 | 0.140, 0.051 | |
| codes (band, fine, strength) | none | | | 8, 124, 2 | 1, 142, 1 | 21, 185, 1 | |
| CPU minutes: preset and kick (side by side), transistor run, total | none | | | 8.62, 16.33, 25.01 | 6.21, 15.58, 21.86 | 8.39, 16.09, 24.53 | |
| CPU seconds a simulated ns, transistor run | none | | | 10.6 | 10.1 | 10.4 | |

Every figure of this table equals run CI16's but the CPU minutes. Run CI16 was the first CI run
on the rising-top driver (Injection beta, below), with the step
toward the side of the bench's own kick table that has the smaller kick_margin. That side is late
at tt and ff and early at ss. ss meets every row. At tt and ff the run makes no wrong correction,
but the late side removes only 5 to 7 % of the error a period (beta from successive changes 0.069
and 0.051), and the grid error over the last ten of 22 periods reads 6.01 and 6.22 ps against 5.
The triangle and flat-top drivers missed the same rows with the step on their weaker side (runs
LW, L19 and LK; Design failures, Lock rows missed with the step on the weaker side). lock and
lock_typical are pending. model_agreement is met at every corner since the preset reads the ring
over the timing run's second reference period (run DK; Design failures, Loop ring faster than its
preset at ss).

Run OW3 is the loop bench at words 14.0 and 18.0 at each corner, outside CI, on the commit of run
CI16, each finding its own preset. Every step went late, the side with the smaller kick_margin in
the bench's own table. Figures from the schematic, and model agreement against the model.

| Figure | tt 14 | tt 18 | ss 14 | ss 18 | ff 14 | ff 18 |
|---|---|---|---|---|---|---|
| codes (band, fine, strength) | 11, 98, 2 | 6, 79, 2 | 3, 86, 1 | 0, 100, 1 | 27, 57, 1 | 17, 181, 1 |
| kick_margin late, early | 0.080, 0.182 | 0.074, 0.080 | 0.096, 0.132 | 0.025, 0.093 | 0.078, 0.132 | 0.006, 0.156 |
| wrong corrections of five | 0 | 0 | 0 | 0 | 0 | 1 |
| grid error, last ten periods (ps), against 5 | 6.60 | 5.34 | 5.75 | 6.76 | 6.89 | 7.10 |
| beta from successive changes | 0.073 | 0.066 | 0.067 | -0.003 | 0.096 | -0.065 |
| model agreement (%), against 20 | 15.4 | 13.2 | 21.9 | 14.3 | 17.6 | 18.2 |
| reference spur (dBc) | -41.6 | -47.9 | -48.3 | -49.5 | -45.0 | -44.8 |
| CPU minutes | 21.2 | 24.0 | 21.8 | 27.0 | 22.4 | 23.8 |

No point meets lock, and word 18.0 at ss and ff has almost no late margin in its own table
(pending, outer_words_lock). The CPU minutes ran beside run CI16 on a loaded machine.

Run L19 is the loop bench with that change at each corner, outside sign-off. Every figure is
from the schematic but model_agreement, which compares it with the model.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes (band, fine, strength) | 8, 159, 3 | 1, 173, 13 | 22, 73, 1 |
| ring against the word at the preset, second period (MHz) | -0.19 | -0.44 | +0.38 |
| the same over the first period, as run CI9 read it (MHz) | -0.98 | +0.30 at fine 172 | +0.19 |
| lock point against the kick zero (ps) | -1.42 | -3.00 | +2.67 |
| kick_margin late, early | 0.038, 0.058 | 0.054, 0.062 | 0.019, 0.107 |
| step of the reference (ps) | +30 | +30 | +30 |
| drift before the step (ps a period) | -0.44 | -0.59 | -0.40 |
| lock_start (ps) | 27.86 | 27.15 | 27.79 |
| wrong corrections of five | 0 | 0 | 2 |
| grid error, last ten periods (ps), against 5 | 5.82 | 5.44 | 6.99 |
| model_agreement (%), against 20 | 10.4 | 11.8 | 14.1 |
| reference spur (dBc) | -45.6 | -47.9 | -49.3 |
| CPU minutes: preset, kick, transistor run, total | 2.25, 3.39, 12.29, 17.98 | 3.73, 2.68, 14.52, 20.99 | 1.92, 3.04, 14.06, 19.07 |

model_agreement is met at every corner, and the drift before the step is now the pull toward the
lock point from a start 2.3 to 3.7 ps late of it. The lock rows miss at every corner, and
lock_correction at ff. Every step now goes onto the kick's late side, where the kick saturates
near -1.6 to -1.8 ps and the error still moved 7.5 to 10.4 ps over the last ten periods (Design
failures, Loop bench stepped onto the kick's late side at every corner). The step toward the
weaker side came with commit 69860dc. With the first-period readings, the same kick tables give
the late side at ss and ff as well and the early side at tt, so this change moves the step only
at tt (model, lock_error of the loop model on the tables of run L19). The preset costs 0.4 to
2.5 CPU minutes more than in run CI9 (1.39, 1.26 and 1.51), with a second timing run at ss.

The reference spur is the spur the transistor run measures plus, in amplitude, the spur of the
standing skew, 20 log10(f_out beta s) with beta and the skew s from the bench's own kick curve and
snapshot flip: the run holds the fine code at the injection-only lock point, while the tracker
would hold the phase where the snapshot flips. The settling run starts 30 ps late of the kick
zero that the bench's own kick table gives. Started 30 ps from the tsam-to-crossing axis, as
before, it lay 49 ps from the zero at tt and read lock_held 1.166 ps a period in run L4 (Design
failures, Settling run pushed away from its start at tt). The lock transient in doc/plots/lock_transient.png
is drawn from run CI4 at tt, before the plate bias and the larger switches, and was not redrawn
from run CI9.

The loop bench at tt outside CI, at word 14.0 (run P, commit 4e0a669) and at word 18.0 (run W18),
read the right count and a start error of 28.7 and 29.2 ps, but made five wrong corrections at
both words, with grid errors of 5.92 and 5.33 ps. The table's strength code at band 12 (code 1)
and at band 7 (code 5) leaves a kick that saturates 25 ps from its zero and removes 3.8 and about
4 % of the error a period, against the 5 % that lock_correction asks (Design failures, Step
removed too slowly at word 14; at word 18). Model agreement read 10.5 and 17.1 %, and beta from
successive changes read -0.026 at word 18, because the saturated kick removes nearly the same
amount every period. Until the table is mended (pending, outer_words_lock), the model's figures at
other words than 16 rest on a kick that the transistors confirm only at word 16.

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

Run LF2 repeated ss with the preset confirmed on the co-simulated deck over the timing run's
second reference period (band 1, fine 173, strength 13, 0.44 MHz slow). Over the 16 periods
before the tracker starts, the error fell by 1.78 ps a period, where the kick curve and the preset
give 1.75, and it stayed within 1.5 ps of the predicted error up to period 26. Every period
counted 16 cycles, the first five corrections moved toward the zero, and the last ten periods
read a lock error of 2.38 ps, a spur of -58.2 dBc, a shortest pulse of 49.1 % and 1.17 mW. From
period 27 on the tracker moves the fine code for one period at a time, once to 174 and then six
times to 172 (1.96 MHz fast), which brings the ring's mean onto the word. Between its steps the
phase walks toward the injection-only lock point, 3.7 ps early of the snapshot flip. No step came
after period 50 (the first injection is period 0), so the last ten periods read a drift of
-0.43 ps a period and the verdict is again not settled (Design failures, Whole loop between the
tracker's steps at ss). It took 3.39, 2.69, 0.83 and 35.68 CPU minutes for the preset, kick, pilot
and run, 42.58 in all.

### Oscillator (osc bench, run CI9)

| Figure | Row | Limit | Source | tt -40 | tt 125 | ss -40 | ss 125 | ff -40 | ff 125 | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| lowest frequency, band 31 fine 255 (GHz) | osc_low | at most 3.4 | schematic | 2.038 | 1.646 | 1.324 | 1.075 | 3.124 | 2.520 | met |
| highest frequency, band 0 fine 0 (GHz) | osc_high | at least 4.6 | schematic | 7.965 | 6.332 | 6.141 | 4.895 | 9.982 | 7.959 | met |
| least band overlap (of the smaller fine range) | band_overlap | at least 0.25 | schematic | 0.402 | 0.390 | 0.401 | 0.398 | 0.399 | 0.395 | met |
| largest voltage across a bank switch (% of vdd) | switch_v (project) | at most 110 | schematic | 107.46 | 106.89 | 107.73 | 107.30 | 107.01 | 106.46 | met |
| largest drain-source voltage of an off switch (% of vdd) | none | | schematic | 95.1 | 93.1 | 95.5 | 93.6 | 94.3 | 92.4 | |
| supply sensitivity near 4 GHz (% per %) | none | | schematic | 1.29 | 1.16 | 1.50 | 1.26 | 1.11 | 1.06 | |
| header drop near 4 GHz (mV) | none | | schematic | 30.4 | 37.9 | 28.0 | 35.9 | 33.1 | 39.4 | |
| ring power near 4 GHz (mW) | none | | schematic | 1.81 | 1.57 | 1.22 | 1.06 | 2.70 | 2.29 | |
| CPU minutes | none | | | 2.5 | 2.6 | 3.3 | 3.8 | 2.1 | 2.5 | |

Every off bank plate sits at vdd/2 between two resistors of 4 Mohm a switch fin, the upper one on
a bias line for its bit that a PMOS holds at vdd while the bit is off, so no off switch sees more
than 95.5 % of vdd (145.4 % with the plates pulled to vdd). An on switch holds its plate at vss
only through its RC with the capacitor, and each falling node edge pulls the plate below vss
while the gate sits at vdd. Band bits 0 to 4 therefore carry 18, 30, 48, 84 and 108 switch fins
and fine bits 3 and 4 two and three, which holds the drain-gate voltage to 107.7 % of vdd (121.1 %
with 6 to 96 fins, runs SW0 and SW2). The larger switches cost 6 to 8 % of band 0's frequency
and moved every band at 4 GHz down by one, and the replica bands in injgen, the strength table
and the band guesses moved with them.

Every ring started from 0 V with no latch-up. The osc deck loads ph0 with the divider's input
stage alone (its ph0 buffer and the prescaler's first stage with its inverter), every device whose
gate is on ph0 at its own size and wire load. At tt, band 10, fine 128 that stand-in leaves the
ring 0.053 MHz from its frequency with the whole divider (run P, commit f3902e1). A short
cold-start probe reads the ring at band 0 and band 15 first, and the sweep's period model (fitted
at ss and 125 C) follows that corner's speed. Band 0 at fine 0 keeps its cold-start timing. Every
later setting waits 0.15 ns after a bank bit turns off, or 0.15 ns scaled with the ring's speed
when bits only turn on (Design failures, Ring read slow just after a bank bit turns off), and
measures over 1.3 model periods, which holds two whole periods of the eight crossing lists. The header's gate is tied to vss, so it stays near
triode (a drop of 28 to 40 mV at 4 GHz) and the ring follows its supply at 1.1 to 1.6 % per %.
The tuning curves at tt and 25 C (single wire load) are in doc/plots/tuning_curves.png. The fine
DAC's major-carry steps read 0.7, 0.6, 1.4 and 1.6 LSB at tt and 0.6, 0.3, 0.8 and 0.7 LSB at ff
(run D) for the 15-16, 31-32, 63-64 and 127-128 steps.

### Phase select and loss of reference (run CI18)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| shortest high or low time, select -1 to +2 eighths (%) | pulse_select | at least 45 | schematic | 47.24 | 47.57 | 47.02 | met |
| smallest scheduled injector gate pulse area (% of the largest) | gate_pulse_area (project) | at least 85 | schematic | 99.03 | 98.69 | 99.58 | met |
| gate pulses on an unscheduled injector | gate_pulse_wrong (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| scheduled gates without a pulse | gate_pulse_missing (project) | at most 0 | schematic | 0 | 0 | 0 | met |
| last reference edge to flag (periods) | lor_flag | at most 4 | schematic with co-simulated logic | 2.753 | 2.521 | 2.739 | met |
| gate pulses from the flag to the re-enable of injection | lor_injection_off | at most 0 | same | 0 | 0 | 0 | met |
| code changes from the flag to the reference's return | lor_codes_held | at most 0 | same | 0 | 0 | 0 | met |
| shortest high or low time through loss of reference and return (%) | pulse_lor | at least 45 | same | 49.43 | 49.06 | 49.71 | met |
| codes (band, fine, strength) | none | | | 8, 123, 2 | 1, 141, 1 | 21, 185, 1 | |
| CPU minutes (select, lor) | none | | | 2.60, 7.68 | 3.30, 7.63 | 3.69, 8.01 | |

On the rising-top driver the shortest high or low time through a select step fell by about
1.4 points against run CI9 (48.63, 48.14 and 48.54 % on the triangle driver), still above 45.

The select bench moves seld one kit flop delay after refb's rising edge, as the logic does, with
its injection edges four ring periods apart. The lor bench runs four injections in lock, stops the
reference, gives it back for one stray edge 3.5 periods after the last injection (after the flag,
which comes near 2.7 periods), and then for good a quarter period late, about 7.6 periods in all
where the plan asks for about 14 (pending, lor_run_length). A band write through the register
port is issued on the first injection edge and reaches the reference domain on the stray edge,
so that a code change shows unless the hold keeps it out. Once, outside CI, the lor bench ran at
tt on copies with two deliberate test bugs (run P, commit eaaf30d): with the watchdog's flag not
gating injection (tests/faults/hold_gate.patch) it read one pulse after the flag, on ig0 0.12 ns
after the stray edge; with the hold not holding the codes (tests/faults/codes_hold.patch) it read
one code change. Neither patch is a fault of the configuration.

### Injection beta (beta bench, run CI18)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| least ratio of net correction to error 10 to 36 ps either side of the lock point | kick_margin (project) | at least 0.05 | schematic, kick table | 0.0598 | 0.0694 | 0.0599 | met |
| the same, late and early side | none | | schematic | 0.060, 0.165 | 0.069, 0.105 | 0.060, 0.160 | |
| beta of the model fitted to the kick table, mean of 8 ps steps each way off its lock point | model_beta (project) | 0.10 to 0.16 | model | 0.1477 | 0.1533 | 0.1485 | met |
| the same, late and early step | none | | model | 0.122, 0.173 | 0.130, 0.177 | 0.136, 0.161 | |
| beta, slope of the kick curve at its zero | none | | schematic | 0.146 | 0.158 | 0.140 | |
| snapshot flip against the kick zero (ps) | tsam_skew (project) | -2 to 2 | schematic | +3.18 | +0.07 | +1.90 | missed at tt (pending) |
| lock point against tsam (ps) | none | | model | -12.06 | -17.55 | -8.98 | |
| injection window (b1 rise to a5 fall) against the ring period | none | | schematic | 0.483 | 0.500 | 0.463 | |
| injector gate's highest peak against vdd | none | | schematic | 0.75 | 0.66 | 0.82 | |
| codes (band, fine, strength) | none | | | 8, 123, 2 | 1, 141, 1 | 21, 185, 1 | |
| CPU minutes (preset, kick, total) | none | | | 1.48, 3.22, 4.71 | 2.14, 2.88, 5.04 | 2.40, 3.35, 5.77 | |

Run F2 (the same bench on commit 0f7f57d, before the kick table reached past both unstable zeros)
read kick_margin 0.0596, 0.0673 and 0.0596 and a skew of +2.11, +0.16 and +1.63 ps. The wider
table moves the fitted zero by about 1 ps at tt.

The driver holds the injector gate on a rising top for the whole window: a source follower lifts
it a threshold under vdd about 30 ps into the window, a 4-fin PMOS keeps raising it, and a 36-fin
pull-down ends it at the window's close. The window runs four replica stage delays, from the
stage 1 output to the stage 5 output, and the injector has 19 fins. The late side of the kick,
which limits the margin at every corner, now peaks 25 to 40 ps late of the zero and holds its
ratio out to 36 ps from the lock point. The strength code only slows the follower's and the
PMOS's rise, so beta moves by about 0.003 a code, and the table gives codes 1 and 2. tsam comes
from an interpolation of replica stages 3 and 4 followed by two gates. The trials that led there
are in Design failures, from Flat top on the present ring, late side still short at ff, to tsam
between stages 3 and 4, and the triangle driver before it read kick_margin 0.029, 0.030 and 0.027
at tt, ss and ff (run KM, commit 69860dc).

The table reaches past both unstable zeros, for the model's half-period closure: sixteen aims,
the last four at -70, +60, -80 and +92 ps from the zero's guess, with the four outer kicks in the
second run. The kick's slope differs on its two sides, so the model's step is taken both ways and
averaged. The beta bench's kick run places its edges two ring periods apart (three after an edge
aimed late of tsam) with the reference high for 0.2 ns, in two runs side by side. The beta bench
replaces the kick bench in sign-off. The kick bench (`make kick-bench`) keeps the whole curve,
code 0 and the other codes, outside sign-off. With the code this weak, the varactor fault
(strength bits reversed) takes model_beta out of its row at ss only (0.1808, runs CI16 and CI18). The skew
at both temperature ends and at words 14 and 18 (next section) was measured on the triangle
driver and has not been rerun.

### Sampler skew over temperature and word (beta bench, run SK, outside CI)

The beta bench ran once at both temperature ends of every corner (`signoff sim ... beta --corner X
--at temp=T`) and at words 14 and 18 at each corner's sign-off temperature (`python3
benches/beta.py --word W --corner X`), on the circuits of commit 04ee460 (the triangle driver,
not rerun on the rising top), each finding its own preset. The skew is the snapshot's flip less the kick zero, both against tsam, from the
schematic; the limit of the project row tsam_skew is 2 ps either way.

| Point | Band | Strength | Ring off the word (MHz) | model_beta | Kick zero (ps) | Flip (ps) | Skew (ps) | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt 25 C, word 16 | 8 | 3 | -0.91 | 0.125 | -19.48 | -15.40 | +4.08 | 2.40 |
| tt -40 C, word 16 | 11 | 1 | -0.01 | 0.136 | -19.83 | -11.37 | +8.47 | 2.44 |
| tt 125 C, word 16 | 6 | 5 | -0.59 | 0.124 | -17.66 | -15.24 | +2.42 | 2.26 |
| ss 125 C, word 16 | 1 | 13 | +0.28 | 0.133 | -17.42 | -16.69 | +0.73 | 2.17 |
| ss -40 C, word 16 | 4 | 8 | +0.24 | 0.130 | -22.09 | -17.47 | +4.63 | 2.88 |
| ff -40 C, word 16 | 22 | 1 | +0.21 | 0.135 | -13.08 | -11.60 | +1.48 | 2.46 |
| ff 125 C, word 16 | 14 | 1 | -0.26 | 0.134 | -15.55 | -12.49 | +3.06 | 3.72 |
| tt 25 C, word 14 | 11 | 1 | +0.16 | 0.143 | -21.32 | -15.57 | +5.75 | 2.56 |
| tt 25 C, word 18 | 6 | 5 | +0.75 | 0.106 | -17.51 | -10.80 | +6.70 | 2.41 |
| ss 125 C, word 14 | 3 | 10 | -0.19 | 0.122 | -21.01 | -17.06 | +3.96 | 3.15 |
| ss 125 C, word 18 | 0 | 14 | not run | | | | | |
| ff -40 C, word 14 | 27 | 1 | +0.19 | 0.138 | -11.72 | -10.99 | +0.73 | 2.91 |
| ff -40 C, word 18 | 18 | 1 | -0.43 | 0.141 | -13.84 | -8.48 | +5.35 | 2.53 |

The sampler decides late of the kick zero at every point, by +0.73 to +8.47 ps, a spread of
7.7 ps, so no fixed shift of tsam holds 2 ps over them: centred on the spread it would leave about
3.9 ps either way, and the points at the sign-off corners alone (+4.08, +0.73, +1.48) differ by
3.4 ps. The skew does not follow the band: band 6 reads +2.42 at tt 125 C and +6.70 at tt, word
18, with the same strength code. At ss, word 18, the bench stopped before its kick run: band 0
reads 4.50152 GHz at fine 128 and 4.49853 GHz at fine 129, a step of 2.99 MHz at the fine DAC's
major carry, wider than twice the finder's tolerance of 1.41 MHz, so no code lies within it.
model_beta stays inside 0.10 to 0.16 at every point that ran, lowest at tt, word 18 (0.106).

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
crossing from both sides out to 30 ps. These runs are from before the preset finder and the beta
bench, whose figures at tt, ss and ff are above.

### Loop model (model bench, run CI18)

| Figure | Row | Limit | Source | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| reset to lock flag, worst of 14.0, 16 + 1/64, 18.0 (us) | lock_time | at most 5 | model | 2.90 | 2.89 | 2.89 | met |
| integrated jitter, 10 kHz to 125 MHz, 4.0 GHz integer mode (ps rms) | jitter | at most 4 | model estimate from .noise and the impulse sensitivity | 0.84 | 1.23 | 0.56 | met |
| worst fractional spur at 16 + 1/64 (dBc) | frac_spur | at most -30 | model | -35.3 | -36.6 | -35.5 | met |
| FLL bandwidth, worst of the words that give a fit (MHz) | fll_bandwidth | at most 1 | model | 0.435 (2 words fit) | 0.496 | 0.547 | met |
| injection bandwidth (MHz) | injection_bandwidth | at most 25 | model | 6.36 | 6.59 | 6.39 | met |
| self-test failures, items | selftest, selftest_items | 0, at least 5 | model with co-simulated logic | 0, 5 | 0, 5 | 0, 5 | met |
| supply step held, lost (mV) | none | | model | 0.5, 1.0 | 0.25, 0.5 | 0.5, 1.0 | |
| CPU minutes | none | | | 11.7 | 11.5 | 12.3 | |

Every figure of this table but the CPU minutes equals, to the digits shown, run CI16's at tt and
ss and run FX's at ff, which ran the word-16 kick table unscaled at words 14.0 and 18.0: the FLL
settles before injection, and the lock flag rises on a reference edge, so the small change of the
kick at those words moved neither. The model moves the kick table from the word
it was measured at to the word it runs, scaling offsets and kicks by the ratio of the ring
periods, because the replica-timed window lasts a fixed fraction of the period (Design failures,
Model bench table past word 18's half period). The injector's strength against the ring's drive
at another word is not scaled; the loop bench at words 14.0 and 18.0 (run OW3) is the transistor
check there.

On the rising-top driver the model's beta rose to about 0.15, which widens the injection
bandwidth and lowers frac_spur by 2 to 3 dB against run CI9 (-38.8, -36.3, -37.5 dBc on the
triangle driver), still inside its row. With the new presets the band search leaves every word
some codes from the end of the FLL at ss, so fll_bandwidth is fitted there again.

The FLL starts every band from fine 128, so its bandwidth can be fitted only where a word's
target lies some codes from mid-scale. In run CI9 the band search at ss left words 14.0 and 18.0
within 2 and 0 codes of the end (Design failures, FLL bandwidth with nothing to fit at ss); at
tt in runs CI16 and CI18 word 14.0 gives no fit, and words 16 + 1/64 and 18.0 give the figure.
The cold starts at words 16 + 1/64 and 18.0 and the self-test run the model at a relative
tolerance of 1e-4. The cold start at word 14.0 runs on into the supply steps, and it and the
settling and step runs take 1e-6, because at 1e-4 and 1e-5 the supply run lost the lock flag on a
0.25 mV step that it holds at 1e-6 (Design failures, Supply step held only at a tight tolerance).
The model over 8192 periods at word 16 + 2^-16 (run MP) read a worst spur of -22.37 dBc at
30.5 kHz with the error between -44.9 and +16.2 ps. The MASH's whole pattern at that word is 16384
periods, and run PW (next section) takes whole patterns; frac_spur is judged at 16 + 1/64, and the
near-integer spur is pending (review_s3_model_run).

The model's kick table is the measured one, folded onto one half ring period and closed by the
half-period repeat k(e + T/2) = k(e), because injectors k and k + 4 short the same pair. Every
bench that fits the model measures past both unstable zeros, and the model refuses a table that
does not reach a quarter period past its zero on both sides. Folded points closer than 1 ps are
averaged, and the folded table takes at most 24 points. kick_at in model/loop_model.py and the
Verilog-A model interpolate it alike (a monotone cubic around the closure), which the unit tests
check against a settling run, together with the kick's reversal past a quarter period and its
repeat after half a period. Until commit 20ca3a7 the table was closed by zero kick at half a
period with the restoring sign kept everywhere, wrong in sign over most of the rest of the period
(design review X2).

The model bench at tt on commit a17b381 (run BM) read lock_time 2.95 us, jitter 0.862 ps rms,
frac_spur -38.97 dBc, fll_bandwidth 0.462 MHz, injection_bandwidth 5.83 MHz and the self-test at
0 failures and 5 items, in 9.53 CPU minutes (kick 2.52). Against run CI9 the injection bandwidth
rose from 5.47 MHz and the jitter fell from 0.89 ps with the model's step beta, 0.1362 against
0.128, which follows the beta bench's wider table of commit 69860dc, as model_beta does. The
supply steps at tt held none and lost the flag at 0.25 mV, where run CI9 held 0.25 and lost 0.5.
Run SC repeated the cold start and supply steps alone on run BM's table with the fit rounded to
its printed digits: the half-period closure held 0.25 mV and lost 0.5, and the old closure on
the old 13 points held none and lost 0.25, the reverse of runs BM and CI9, so at 0.25 mV the
outcome follows the fit's last digits and not the closure (Supply steps, below).

The longer tables cost kick-run time. The beta bench's table went from 12 to 16 points. Its kick
took 2.99 CPU minutes at tt in run BM against 1.32 in run CI13, while the same preset took 2.17
against 1.31 on a machine shared with other runs; scaled by the preset's rise, the kick grew by
about 0.5 minutes, a third, as its points did. The bench's 5.17 minutes in run BM stay within
the plan's 6 with that load. The loop bench's table went from 13 to 17 points, 3.20 and 4.49 CPU
minutes at tt for the same pilot and split kick runs at one preset (run KC), about 1.3 minutes
more on its 16.2 in run CI9 against a budget of 32; the loop bench itself was not run. The
longer plan moves where the shared edges land, and the snapshot flip read -12.96 ps with the old
offsets and -11.99 ps with the new ones in run KC, so the loop bench's skew figures can move by
about 1 ps when it next runs. The model bench and the pattern runs take the beta bench's aims and one
more point, one kick run without the split, 17 points in place of 13.

### Near-integer words (model, run PW, outside CI)

`make model-pattern WORD="16 + x/65536"` (`python3 model/pattern_run.py --corner tt --word ...`,
the word as a sum of fractions or a decimal) finds its own preset at the word's frequency and its
own kick table, moves the model to the word by the fine code and runs it with the tracker on for
200 settling periods and then whole MASH patterns, at least 64 periods. The pattern is the period
of the MASH 1-1 from reset, 2 x 8192 / gcd(x, 8192) reference periods for 16 + x/65536. The
figures are from the model at tt, the worst spur from the output's phase over the patterns and
the error at every injection after the settling periods.

| Word | MASH pattern (periods) | Worst spur (dBc) | At (kHz) | Error (ps) | Fine codes | CPU minutes (model, whole run) | Commit |
|---|---|---|---|---|---|---|---|
| 16 + 1/65536 | 16384 | -21.33 | 30.518 | -42.37 to +18.13 | 157 to 158 | 20.92, 25.30 | 20ca3a7 |
| 16 + 16/65536 | 1024 | -20.95 | 488.281 | -42.39 to +17.70 | 157 to 158 | 0.53, 4.65 | a17b381 |
| 16 + 64/65536 | 256 | -19.39 | 1953.125 | -47.04 to +19.48 | 157 to 159 | 0.18, 4.56 | a17b381 |
| 16 + 128/65536 | 128 | -25.97 | 3906.250 | -47.44 to +18.23 | 157 to 159 | 0.14, 5.22 | 20ca3a7 |
| 17 + 7/8 - 1/65536 | 16384 | -30.97 | 30.518 | -40.84 to +19.59 | 132 to 134 | 49.49, 53.55 | 20ca3a7 |

Every word reads its worst spur at twice the pattern's fundamental, the rate of the first
accumulator (8192 / gcd(x, 8192) periods), and the error spans about 60 ps, two eighths of the
ring period, so the injection rectifies the pointer's eighth steps into an offset that follows
the first accumulator, as design review X1 expects. The four words next to 16 read -19.4 to
-26.0 dBc. The word below 17 + 7/8 reads -30.97 dBc, about 10 dB lower with the same error span;
it runs at band 6 and strength 5 (4.469 GHz), where the kick table was measured on its own
preset, and why its spur is lower was not analysed. At 16 + 1/65536 the whole pattern reads about
1 dB above run MP's half pattern. The model run over 16384 periods took 20.9 CPU minutes next to 16
and 49.5 below 17 + 7/8, where the pointer moves five to eight eighths every period; the cause of
the difference was not looked into. No row judges these words yet.

### Starts beyond the unstable zero (model, run ST, outside CI)

`make model-starts CORNER=X` (`python3 benches/model.py --start-ps 70 110 --corner X`) finds its
own preset and kick table as the model bench does, then runs the model at word 16 in manual mode
with the tracker on from 70 and 110 ps late of the crossing (tsam less the crossing of the
selected pair), each for 1250 reference periods (5 us, the lock-time limit). It prints the error,
fine code and pointer every 50 periods, the periods spent on either crossing's side with the
tracker's direction over each, the lock flag and the count of half-period slips. A stretch counts
as the tracker pushing against injection when the fine code moved by two codes or more and the
drift that it added has the sign opposite to the mean kick. The runs were made on the present
logic, which keeps its pointer wherever the ring settles.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes (band, fine, strength) | 8, 159, 3 | 1, 172, 13 | 22, 73, 1 |
| kick zero against tsam, unstable zeros from it (ps) | -19.48, -68.0 and +57.0 | -17.24, -68.4 and +56.6 | -13.05, -71.5 and +53.5 |
| 70 ps start: first period within 10 ps of the other crossing's zero | 19 | 10 | 10 |
| 110 ps start (ps past the other crossing's zero), first period there | +4.5, 0 | +2.2, 0 | -2.0, 0 |
| fine code while the ring sat on the other crossing's side (70 ps start) | 159 to 162 over 100 periods | 172 to 175 over 100 periods | 73 to 80 over 237 periods |
| the same, 110 ps start | as the 70 ps start | 172 to 170 over 73 periods | as the 70 ps start |
| tracker against injection there | yes | yes, both starts | yes |
| lock flag within 5 us | none | none | none |
| half-period slips in 5 us (70 ps, 110 ps) | 41, 41 | 58, 59 | 27, 27 |
| fine code at the end (70 ps, 110 ps) | 164, 164 | 176, 168 | 82, 82 |
| CPU minutes (preset, kick table and both starts) | 5.27 | 4.78 | 5.49 |

Both starts lie past the late unstable zero, so injection pulls the ring onto the other crossing
within 19 periods at every corner, as the measured half-period kick says it must. There the
snapshot reads the pair in the opposite sense, and the tracker walks the fine code 2 to 7 codes
away from the preset, 3.9 to 6.8 MHz, which is more than the 2 MHz that injection holds. The ring
then slips a half period every 20 to 45 periods for the rest of the run. The tracker's steps
nearly cancel over each slip, so the fine code stays within a few codes of where it was left and
never returns to the preset, and no lock flag rises. The run at tt was on commit 8c70558 and
those at ss and ff on commit d69291b, where the beta bench's last late aim moved from 80 to 92 ps,
which moves only the table's outermost late point. These runs show the
present logic, not the relabelling or realignment that is planned for a ring held at the other
crossing (design review X2); `make model-starts` is the rerun after that change (Design
failures, Ring held at the other crossing walked off by the tracker).

Run ST2 repeated the same command at tt, ss and ff on commit d2e7ea9, the first with the logic
that re-labels the pointer by four eighths when the ring is held at its pair's other crossing and
holds the tracker while the ring lies nearer that crossing (Logic, below). Every start now locks.

| Figure (run ST2) | tt | ss | ff |
|---|---|---|---|
| lock flag (70 ps, 110 ps start), us | 0.316, 0.292 | 0.304, 0.292 | 0.308, 0.292 |
| pointer at the end (both starts) | 4 | 4 | 4 |
| tracker against injection | none | none | none |
| half-period slips | none | none | none |
| end, ps from the held crossing's zero (70 ps, 110 ps) | +4.24, +3.94 | +0.04, -1.05 | +2.12, +1.94 |
| fine code at the end (70 ps, 110 ps) | 158, 158 | 172, 172 | 72, 73 |
| CPU minutes | 4.61 | 3.96 | 4.42 |

The ring settles half a period from where the pointer first put it, the pointer follows by four,
and the fine code stays within one code of the preset. The end points sit at the sampler's skew
from the kick zero (beta bench), as a tracker that holds the snapshot's flip must leave them.

### Noise budget (model bench, run CI9)

The jitter is an estimate, as ngspice has no periodic noise analysis and its devices are silent
in transient. Twenty 3 fC kicks on ph0 in one transient give the ring's impulse sensitivity, and
.noise at 16 bias points of the cycle (without KLU) gives the white and flicker noise of every
ring device, header included. The other seven nodes take shifted copies of ph0's sensitivity.
refbuf, injgen and outbuf give the timing noise of their switching edges from .noise at each
crossing. The injection high-passes the ring's noise and low-passes the reference path's, at the
beta of the corner, and the tracker's dither comes from a bit-true model of its fine code. The
assembly (device weights, node mapping, the header's weight) and the dither are pinned by
known-answer tests on a small netlist and a hand-derived cycle.

| Source (ps rms, 10 kHz to 125 MHz) | tt | ss | ff |
|---|---|---|---|
| ring devices, white and flicker, after the injection high-pass | 0.722 | 0.957 | 0.503 |
| header | 0.083 | 0.122 | 0.051 |
| refbuf and injgen | 0.101 | 0.162 | 0.072 |
| tracking dither | 0.496 | 0.834 | 0.263 |
| outbuf | 0.080 | 0.129 | 0.053 |
| total | 0.889 | 1.292 | 0.577 |

The ring dominates at every corner, and the tracker's dither comes second, above the plan's
0.35 ps at tt and ss, because it scales with the fine step. `make noise` at tt (run P, commit
eaaf30d, beta 0.13) gives the free-running ring L(1 MHz) of -92.6 dBc/Hz and a figure of merit of
-162.2 dBc/Hz, taken with the whole analog supply's 1.76 mW. Phase noise by source at tt (run N)
is in doc/plots/phase_noise.png.

### Supply steps (model bench, runs CI6, CI9 and MZ)

| Figure | Source | tt | ss | ff |
|---|---|---|---|---|
| ring supply sensitivity at the model's codes (% per %), CI6 and CI9 | schematic, reduced deck | 1.27, 1.24 | 1.27, 1.26 | 1.11, 1.10 |
| largest supply step that keeps the lock flag, both directions (mV), CI6 and CI9 | model | none (0.25 lost), 0.25 | 0.25, 0.25 | 0.25, 0.25 |
| smallest step that drops it (mV), CI6 and CI9 | model | 0.25, 0.50 | 0.50, 0.50 | 0.50, 0.50 |
| relock from the band search after a +7 mV step (us), CI6 and CI9 | model with co-simulated logic | 2.91, 2.91 | 3.05, 3.05 | 2.91, 2.91 |
| largest step held and smallest lost (mV) with the model's sampler moved to the kick zero (run MZ) | model | none, 0.25 | 0.25, 0.50 | 0.25, 0.50 |
| largest step held and smallest lost (mV) with the half-period closure (run BM, tt only; run SC, rounded fit) | model | none, 0.25; 0.25, 0.50 | not run | not run |

The steps are abrupt (100 ps edges) and are taken in the cold start's own run at word 14.0, after
its lock flag: first +7 mV for the relock time, then steps of 0.25 to 3.5 mV from the relocked level.
Injection holds only about 2 MHz of frequency error, so a step of half a millivolt is already a
loss of lock, which the logic flags and relocks from the band search. Run CI6 is before the
doubled lines across the ring, the plate bias and the larger switches, and run CI9 after them.
At tt runs CI4 and CI6 lost the flag at 0.25 mV, and run CI9 holds it there. The step sits at
the edge of the hold range: 0.25 mV moves the ring about 1.8 MHz at 1.24 % per %, against the
1.5 to 2 ps a period (1.5 to 2 MHz) that the kick gives at its peak. No repaired tsam path is in
the product (pending, tsam_skew), so the effect of one was taken from the model alone: run MZ is
the model bench outside sign-off (`python3 benches/model.py --sample-at-zero X`, commit 04ee460
with that option added) with the model's snapshot flip moved onto the kick zero that its own kick
run measured, everything else as in sign-off. It holds 0.25 mV at ss and ff as before, and at tt
it holds no step and loses the flag at 0.25 mV, as runs CI4 and CI6 did. A skew of 4 ps at beta
0.13 is about 0.5 ps a period, near 0.07 mV of supply, below the 0.25 mV between the steps, so
these steps cannot show what the skew costs; the hold range is set by the ring's supply
sensitivity, which a regulated ring supply is planned to cut (design review V4). From the worst code that
the band search can leave, the fine range keeps 1.67 % of headroom at tt, about 7.3 mV of supply
or 16 C (doc/fine_range_drift.rst). No row of the specification judges these figures.

### Mismatch (mismatch bench, run CI18, tt)

| Figure | Row | Limit | Source | Value | Status |
|---|---|---|---|---|---|
| lowest output duty cycle over 10 seeds (%) | duty_low (stretch) | at least 48 | schematic | 46.26 | missed (stretch) |
| highest output duty cycle over 10 seeds (%) | duty_high (stretch) | at most 52 | schematic | 51.23 | met (stretch) |
| worst shift of the ring frequency (%) | none | | schematic | -2.11 | |
| ring without mismatch (GHz) | none | within 2 % of 4.0 | schematic | 4.002 | |
| CPU minutes | none | | | 1.94 | |

Each seed draws a 15 mV sigma threshold offset (delvtrand) for every transistor of the ring and
the output buffer. The stretch rows gate nothing. The bench runs at tt only, at band 8 fine 123,
which its run without mismatch confirms within 2 % of 4 GHz (pending, mismatch_preset). Its
earlier band 9 fine 33 read 3.919 GHz in run CI16 once the injector grew to 19 fins, and the bench
stopped there.

### Logic (logic bench, run CI18)

| Figure | Row | Limit | Value | Status |
|---|---|---|---|---|
| failures over 93 runs (words 14.0 to 18.0 in half steps, 16 + 1/64, 16 + 15/128, calibration failure, word change, loss of reference and return, self-test with clk_div near refb's falling edge, reset with no reference, reference stopping 1, 2, 3 and 13 edges after reset, a late reference, reset at sixteen refb phases, lock at the flag, a manual word write, and starts and hits 70 and 110 ps from the crossing on the half-period kick; rings fitted at ss, tt and ff) | logic_bench | at most 0 | 0, with 4 listed known misses | met |
| outputs and flops unknown after reset, of 3436 state bits | logic_reset | at most 0 | 0 | met |

The known misses are the reference stopping in the band search's first step, flagged 5.56, 5.76
and 4.71 periods after 2, 3 and 13 edges at ss and 4.21 after 2 at tt, against 4 (pending,
logic_lor_search_step). `make synth` maps the logic onto the kit's flops with no unmapped cell.
The phase detector reads the rising pre1 count in prescaler states 0 and 1 and the falling count
in states 2 and 3, so every state uses a count that stepped two ring edges before tsam (Design
failures, Count captured on refb too late at ss).

### The pair's other crossing (logic bench, run LB, outside CI)

Injectors k and k + 4 short the same complementary pair, so the kick repeats every half ring
period and injection holds the ring at either crossing of the pair. At the second one the
pointer's snapshot bit reads the opposite sign, and the tracker would push the ring away against
the kick (design review X2). The snapshot gives the ring's phase in eighths over the whole
period, and lock detection already compares it with the pointer corrected by the MASH residue,
so the logic can tell the two crossings apart:

- An offset of 2 to 5 eighths puts the ring in the other crossing's half of the period. The
  tracker's integrator holds there.
- An offset of 3 or 4 eighths for eight periods in a row, with injection on, re-labels the
  pointer by four eighths. The pulse then goes to the other device of the same pair, so the
  injection is unchanged, and the tracker and lock detection read the ring against its own
  crossing.
- A locked ring that moves there reports a loss of lock after four periods, before any relabel,
  and acquisition restarts from the band search.

We re-label rather than drop injection and realign, because the snapshot already places the ring
four eighths from the pointer, and a realignment would end on the same device as the relabel,
only after a ramp and a pull-in. The eighths put the edge of that half at the quarter period, so between the late
unstable zero (59 ps) and the quarter period (62.5 ps at 4 GHz) the tracker can still update
against a kick of at most about 0.2 ps in the bench's tables. No case of the bench dwells there.

The logic bench's ring takes the kick from a table of the saturated kick against the error, with
the half-period repeat k(e + T/2) = k(e). At tt it is the design review's measured kick at tt
(early peak 2.5 ps, late 1.60, 1.37 and 0.93 ps at 19, 29 and 40 ps, unstable zeros 67 ps early
and 59 ps late), at ss the review's ss kick on the same zeros, and the early kick 30 ps out comes
from run LF. The table sits in one function of tests/logic/tb_logic.sv (kick_table). Its repeat
puts the second stable zero at 125 ps late, against the 123.5 ps measured. The new cases run at
word 16, from a cold start (start), from manual codes (manual), and with a locked ring moved
(hit). Each places the ring 70 or 110 ps late of its pair's crossing at the next pulse. Lock is
timed from the reset release, or from the move for the hit cases. Every run also counts the
tracker's updates on a pulse that kicked from past an unstable zero, and fails on any.

| Case | Figure | tt | ss | ff |
|---|---|---|---|---|
| start, 70 ps | lock (us), relabel (periods after the move) | 3.318, 115 | 3.030, no relabel (back at its own crossing) | 3.098, 60 |
| start, 110 ps | lock (us), relabel (periods) | 2.938, 20 | 3.066, 52 | 2.922, 16 |
| manual, 70 ps | lock (us), relabel (periods) | 0.594, 82 | 0.406, no relabel (back at its own crossing) | 0.466, 50 |
| manual, 110 ps | lock (us), relabel (periods) | 0.298, 8 | 0.298, 8 | 0.298, 8 |
| hit, 70 and 110 ps | loss of lock (periods after the move), relock (us after the move) | 5, 2.920 | 5, 3.048 | 5, 2.904 |
| every case | tracker updates against the kick | 0 | 0 | 0 |

A start 110 ps late at word 16 + 15/128 (tt) re-labels after 20 periods and locks at 2.938 us.
The logic before the change (run OC) never locked from 110 ps within 8 us at any corner, with 335
to 1100 tracker updates against the kick, locked from 70 ps after 3 to 87 such updates (none at
ss from a cold start), and made 4 in the hit cases before the loss of lock (Design failures, Ring
held at its pair's other crossing). The hit cases relock through a whole acquisition after one of
about 2.9 us, so they also show that the calibration timeout restarts at the band search.

The missing and late reference cases of run LB:

| Case | Figure | tt | ss | ff |
|---|---|---|---|---|
| refb low from reset | flag (periods after the release) | 2.07 | 3.03 | 1.48 |
| refb stopping after one edge | flag (periods after the edge) | 2.31 | 3.42 | 1.66 |
| refb stopping after 2, 3 and 13 edges | flag (periods after the last edge) | 4.21 (known miss), 3.62, 3.08 | 5.56, 5.76, 4.71 (known misses) | 3.01, 2.85, 2.26 |
| reference 2 us after the release | flag (periods), lock (us after arrival) | 2.07, 2.974 | 3.03, 3.102 | 1.48, 2.958 |
| reference stopped 6 us during the FLL's settling | flag (periods), relock (us after the flag clears) | 2.74, 2.908 | 2.57, 3.036 | not run |
| reset at 16 refb phases, reference running | flags, lock of the cold start after them (us) | none, 2.742 | none, 2.838 | none, 2.726 |

No case raised cal_fail. Its timer restarts at every entry to the band search and stands still
under the watchdog's hold, so the late reference and the 6 us outage both get a whole
acquisition. The four known misses are those of run CI9, unchanged (pending,
logic_lor_search_step). The move in the bench is a phase step of about half a cycle, which the
phase detector's one-cycle correction reads as a count error when it lands in the last eighth,
so the bench leaves the three period advances after a move out of its count check. Two planted
bugs, applied to copies by tests/test_other_crossing.py, show that the cases catch a pointer that
ignores the relabel (tests/faults/relabel_ignored.patch, no lock from 110 ps) and a tracker that
keeps integrating in the other half (tests/faults/tracker_ungated.patch).

### Crossings (run X, outside CI)

Each block's shortest bench ran once at the four crossings of the corner ranges: c1 is ss at
-40 C, c2 is ff at 125 C and 0.665 V, c3 is ss with cfac and rfac at 0.85, and c4 is ff with
cfac and rfac at 1.15. The benches ran with `signoff sim ... --corner ss --at temp=-40` and the
like, and the divider bench with its own `--at` option. Every run is on the doubled wire loads.
The kick, select, lor and osc runs are from before the preset finder (commits eda44e3 to
4132170); the preset finder itself was run at c2 and at tt, -40 C (run P, 4.48 and 4.39 CPU
minutes).

| Bench (blocks) | Figure | c1 | c2 | c3 | c4 | Status |
|---|---|---|---|---|---|---|
| kick (refbuf, injgen, gating, injector, sampler) | beta | 0.146 | 0.137 | 0.144 | 0.147 | within 0.10 to 0.16, curve restoring from both sides |
| kick | tsam skew (ps) | +4.6 | +5.7 | +1.8 | +4.1 | over the 2 ps of tsam_skew (pending) |
| select (injgen, gating, retime) | pulse_select (%) | 48.46 | 48.45 | 47.85 | 48.70 | met |
| select | gate_pulse_area (%), wrong, missing | 95.0, 0, 0 | 96.1, 0, 0 | 90.9, 0, 0 | 98.8, 0, 0 | met |
| lor (whole deck, watchdog co-simulated) | lor_flag (periods), pulse_lor (%) | 2.567, 49.33 | 2.559, 49.45 | 2.567, 48.98 | 2.744, 49.72 | met, with no pulse or code change after the flag |
| osc (ring) | osc_low, osc_high (GHz), band_overlap | in CI (ss at -40 C) | 2.28, 7.76, 0.406 | 1.42, 5.59, 0.401 | 2.51, 10.32, 0.412 | met |
| divider (divider, sampler), commit 2a5d210 | reads off the ring's count, all within 2.5 ps of a ring edge | 3 | 2 | 1 | 0 | met |
| divider | largest tsam phase gap (ps, at most 6) and reset read | 5.2, ok | 5.0, ok | 5.1, ok | 5.1, ok | met |
| divider | refb lead up to which every corrected phase is right, against the measured lead (ps) | 201 against 95 (commit bc14a84) | 131 against 101 | 83 against 109 (2a5d210, before the phase detector's repair) | 108 against 85 | met at c1, c2, c4; c3 not rerun |

What the crossings found and what was mended:
- The kick bench at c1 stopped because the kick zero lay near -21 ps, far from the bench's guess.
  It now refines around the zero that its first run finds (Design failures, Kick zero too far
  from the bench's guess).
- At c2 the old calibration's band search stepped bands too slow for its run length. The preset
  finder walks outward from its estimate and found c2's codes in 4.48 CPU minutes.
- `signoff sim osc --at cfac=...` stops with "the deck of bench osc never uses {cfac}", because
  the osc deck takes its capacitors from the netlist. The osc cases c3 and c4 therefore ran the
  same deck and post-processing with plain ngspice behind the crossing's header.
- The divider bench now spaces tsam by the period measured with the divider running and reads
  the restart half way between ring edges (Design failures, Divider sweep spaced by the period in
  reset; Restart read on a ring edge). It also applies the phase detector's count choice and
  snapshot correction to every step. That found the count captured on refb too late at ss, c1
  and c3 (four ring cycles low just after the prescaler's state-3 edge), which the phase
  detector's new count choice mends (Design failures, Count captured on refb too late at ss). The
  divider bench at c1 on the mended rule (commit bc14a84) read every corrected phase right up to a
  refb lead of 201 ps against the 95 ps measured. ss and c3 were checked on the earlier runs'
  waveforms (every phase right up to 264 and 257 ps) and not rerun.

### Faults (run CI18, equal to run CI16)

| Fault | Aimed at | Caught |
|---|---|---|
| watchdog margin raised from 3 to 12 | logic_bench | yes, 20 failures in the logic bench |
| varactor bits reversed | model_beta | yes at ss, model beta 0.1808 (0.1533 without); 0.1507 at tt and 0.1536 at ff stay inside the row (pending, varactor_fault_ss) |
| retime flops clocked on refb | gate_pulse_area | yes at every corner, 15.12 % at tt, 44.22 % at ss and 1.24 % at ff |

### Block benches (run E, single wire load, and run X)

| Figure | Value | Bench |
|---|---|---|
| divider: prescaler state against the ring's count, tsam stepped by 5 ps | right at every step except within 2.5 ps of a ring edge (run X, commit 2a5d210: 3 reads at ss and 1 at ff, every one a tie) | divider-bench |
| divider: the phase detector's corrected phase at every step | right at every step at ff, c2 and c4, and at c1 on the mended count choice (run X) | divider-bench |
| sampler: ring period change between tsam high and low | -3.2 fs at tt (-84 dBc), -17 fs at ss (-69 dBc), -1.8 fs at ff (-89 dBc) | sampler-bench |
| sampler aperture offset, ph0 rising | 11.6 ps at tt | sampler-bench |

### CI

Run CI9 ran the unit and RTL tests (612 and 10, passed) while the spec check started, then the
spec check for 18.7 minutes on 8 cores and the faults for 3.7 more, 22 minutes of `make check`.
It ended SIGNOFF FAIL on two rows that were not on the pending list: fll_bandwidth, which had no
value at ss, and the mismatch bench, which stopped at its committed codes and left the stretch
rows duty_low and duty_high unmeasured. Both followed the band map's move, and both are mended or
listed (Design failures, FLL bandwidth with nothing to fit at ss; Mismatch bench off its word
after the band map moved). Run CI10, on those changes, took 22 minutes of `make check`
and 22.7 of `.ci/run` and ended SIGNOFF OPEN, with model_agreement at ss, fll_bandwidth at
ss and the three flow rows failing and pending. Every figure of run CI9 that run CI10 also
produced read the same. Run CI13, with the row tsam_skew added, took 22 minutes of `make check`
with up to three trial runs on the same machine and ended SIGNOFF OPEN, with tsam_skew at tt
pending beside the rows above; its 102 other figures equal run CI12's (on commit 04ee460), which
equal run CI10's. signoff starts the osc runs first and the loop bench's three corners next.
The loop and beta benches take their kick tables in two runs side by side, and the model bench
runs its parts after the kick run in a pool of at most three ngspice runs, so these benches use
more than the one core that signoff counts for them for part of their time.

| Bench | CPU minutes a corner (run CI18) | Sum | Plan's budget a corner |
|---|---|---|---|
| loop | tt 25.0, ss 21.9, ff 24.5 | 71.4 | 32 |
| model | tt 11.7, ss 11.5, ff 12.3 | 35.5 | 15 |
| lor | tt 7.7, ss 7.6, ff 8.0 | 23.3 | 14 |
| osc | tt 3.0 and 3.2, ss 3.9 and 4.5, ff 2.4 and 2.8 (at -40 and 125 C) | 19.7 | 8 a temperature |
| beta | tt 4.7, ss 5.0, ff 5.8 | 15.5 | 6 |
| select | tt 2.6, ss 3.3, ff 3.7 | 9.6 | 5 |
| mismatch | tt 1.9 | 1.9 | 4 |
| logic | 0.4 | 0.4 | 1 |
| faults | varactor bits (beta) tt 4.3, ss 4.9, ff 5.6; retime clock (select) tt 2.3, ss 2.8, ff 3.1; watchdog (logic) 0.4 | 23.5 | 45 in all |
| all benches and faults | | 200.8 | 280 and 45 |

Run CI18 took 34 minutes of `make check` and 34.8 of `.ci/run` (195 CPU minutes of user time
counted by the shell, the unit and RTL tests included) with nothing else on the 8 cores, and ended
SIGNOFF OPEN: the rows that failed (lock, lock_typical, tsam_skew and the three flow rows) are
every one on the pending list, and the three faults were caught. Every bench kept within its
budget. Run CI16 took 47 minutes of `make check` with the six loop runs of run OW3 beside it on
the same 8 cores (a load of up to 18), and its model bench at ff stopped on the word-14 fold that
run CI18 no longer has. Run CI17 (commit 350b097, the model bench's kick aimed 100 ps early) ended
SIGNOFF FAIL, because that point landed past word 18's half period at tt and ss (Design failures,
Model bench table past word 18's half period). The loop bench grew by about 5 CPU minutes a
corner over run CI9 with the preset's second period, the four outer kicks and the larger kick
tables.

In run CI9 every bench kept within its budget. The loop's transistor run took 7.6 to 7.9 CPU
seconds a simulated ns, against 13.0 to 14.5 in run CI6 and the plan's 12, with the same deck and
step. The machine of run CI9 was less loaded than that of runs CI6 and CI7, where the model bench
took 12.9 to 16.4 CPU minutes a corner and the beta bench up to 5.2, and the CPU minutes of one
bench have moved with the load by up to a fifth between runs, so a slower or busier machine can
take the model and beta benches back to their budgets. The loop's transistor run is 12 of its
minutes, 22 reference periods of the whole deck (the deck's 850 BSIM-CMG devices take 88 % of the
run time in their evaluation, run P on commit 49cc7be).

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
| `make synth` | the logic through Yosys onto the kit's flops, failing on any unmapped cell (also run by the unit tests) |
| `make model-behav` | the loop model's bring-up run |
| `make model-pattern WORD="16 + 1/65536"` | the loop model over whole MASH patterns at one word, outside sign-off |
| `make model-starts CORNER=ss` | the loop model started 70 and 110 ps late of the crossing with the tracker on, outside sign-off |

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, OpenVAF,
Icarus Verilog 13, Yosys with its built-in read_slang, Tcl 8.6, GNU make and patch, Python 3.11 with its venv module, the ASAP7 kit
under `$PDK_ROOT` and the flow's asap7 platform under `$FLOW_HOME` (for the kit's Liberty), and `signoff`, the sign-off command of this machine. `signoff run` compares the locked limits, runs every bench at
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
