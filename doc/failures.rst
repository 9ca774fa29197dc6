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
