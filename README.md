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
  250 MHz   ▲ ref_en │ refbn    ▲ str[3:0], inj_en ▲ sel[7:0]             │
            │        │          │ tsam             │                      ▼
            │        │          ├──► sampler ◄─────┼──── ph[7:0] ──── ring (4 diff stages)
            │        │          │     │ snap[7:0]  │                  ▲ band[4:0], fine[7:0]
            │        │          └──► divider ◄── ph0                  │
            │        │                │ scnt[7:0], spre[1:0], pre1, clk_div
            │        ▼                ▼                               │
            └──── ricochet_ctrl (SystemVerilog, refb domain) ──────────┘
                     └► seld[7:0] ──► retime (on refbn) ──► sel[7:0]
                                  outbuf ◄── ph[7:0] ──► CLKOUT (20 fF)
```

## Results

All figures come from schematic simulation (BSIM-CMG transistors with junction areas and
estimated wire loads); nothing here comes from the model, which is not built yet. The loop
figures come from the loop bench under `signoff run` on clean clones: tt and ff from commit
7256505, ss from commit e8d32e2 (`signoff sim ... loop --corner ss`). Both commits build the
same decks with the same presets as the current one. Those runs stopped at the waveform reader
(see doc/failures.rst), so their figures were taken from the same waveforms with
`benches/loop.py --remeasure`. The block figures come from `make ring-bench` (commit e3be14a)
and `make kick-bench`, `make divider-bench` and `make sampler-bench` (commit 7256505), all at tt.

### Closed loop on transistors, N = 16, integer mode

| Figure | Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| start error at first injection (ps) | lock_start | at least 25 | 22.5 | 90.6 | 18.3 | missed at tt and ff (pending) |
| lock error, last ten periods (ps) | lock_typical | at most 5 at tt | 3.89 | | | met |
| lock error, last ten periods (ps) | lock | at most 5 | 3.89 | 26.1 | 1.32 | missed at ss (pending) |
| reference spur (dBc) | ref_spur | at most -32 | -39.4 | -37.5 | -43.5 | met |
| shortest high or low time from enable (% of period) | pulse_enable | at least 45 | 49.4 | 48.0 | 49.1 | met |
| power, both supplies (mW) | power | at most 10 at tt | 1.66 | 1.02 | 2.73 | met |
| beta seen in the first injections | none | | 0.109 | 0.051 | 0.176 | |
| presets (band, fine) | none | | 10, 105 | 3, 95 | 23, 182 | ss ran at fine 95 with timing taken at fine 96 (doc/failures.rst) |
| loop run time, one core (min) | none | | 38.7 | | | wall time of the 100 ns run, measured from file times |
| calibration time before the run (min) | none | | 11.8 | | | |

The transistor loop takes about 39 minutes for its 100 ns at tt, over the 30 minutes that one run
may take. The phase-error record of the tt run is in doc/plots/lock_transient.png.

### Block benches at tt

| Figure | Value | Bench |
|---|---|---|
| ring, band 0 fine 0 | 7.92 GHz | ring |
| ring, band 31 fine 255 | 1.90 GHz (tuning ratio 4.18) | ring |
| codes for 4.0 GHz (1.5 fF stand-in load) | band 10, fine 80 | ring |
| fine gain near 4 GHz | 1.25 MHz per code, monotonic | ring |
| fine range over largest adjacent band step | 1.59 (band 0: 1.72) | ring |
| ring power at 4 GHz | 1.57 mW | ring |
| ring supply sensitivity | 1.28 % per % | ring |
| beta at strength 0, 4, 8, 12, 15 | 0.00, 0.060, 0.124, 0.228, 0.343 | kick |
| kick at -30, -10, +10, +30 ps of offset | 3.22, 2.21, -0.67, -2.39 ps | kick |
| kick zero against sampler decision (skew) | 1.36 ps | kick |
| pulse at ig0, strength 8 | 0.648 V peak, 87 ps wide | kick |
| sampler aperture offset, both input orders | 11.9 ps (orders 0.59 ps apart) | sampler |
| sampler clock to output | 28.3 ps | sampler |
| divider count step at 4 and 7 GHz | 4 and 7, consistent at every tsam phase | divider |
| divider devices, CPU of 20 ns alone | 382, 144 s | divider |

## Use

Two commands cover the project:

| Command | What it does |
|---|---|
| `make` | builds the logic for co-simulation, runs the closed loop on transistors at the typical corner and draws the lock transient (doc/plots/lock_transient.png) |
| `make check` | runs the unit tests (measurement code, kit-cell converter, logic in Icarus), then `signoff run signoff/ricochet.toml` |

Block benches run with `make ring-bench`, `make kick-bench`, `make sampler-bench` and
`make divider-bench`, each in its own folder under build/benches.

The project needs these tools on the machine: ngspice 45 with OSDI and d_cosim, Icarus Verilog 13,
Tcl 8.6, Python 3.11 with numpy, scipy, matplotlib and pytest, the ASAP7 kit under `$PDK_ROOT`,
and `signoff`, the sign-off command of this machine. `signoff run` compares the locked limits,
runs every bench at the tt, ss and ff corners and judges each figure against the specification.
Only a last line of `SIGNOFF PASS` is signed off. Until every row is met the run ends
`SIGNOFF OPEN`, and everything that is still open is listed, with its reason, in
signoff/pending. CI (`.ci/run`) runs `make check`, prints that list and fails on `SIGNOFF FAIL`
or `SIGNOFF ERROR`.

## Layout

| Folder | Content |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the top level ricochet.sp |
| rtl/ | the reference-domain logic |
| benches/ | the loop bench (benches/loop.py) and the block benches |
| model/ | the behavioural loop used for bring-up, the first draft of the loop model |
| tools/ | measurement code, the kit-cell converter and plotting |
| tests/ | unit tests; tests/cases holds inputs written by the project |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and plots |
