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

RESULTS_TABLE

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
