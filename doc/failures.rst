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
