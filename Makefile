SHELL := bash
CONFIG := signoff/ricochet.toml
LOOP_TT := build/signoff/ricochet.sim.loop/spec/loop/tt
PLOTS := doc/plots
CORNER ?= tt

# PYTHON ENVIRONMENT
# The pinned packages go into a virtual environment under build/, and every recipe (signoff's
# bench commands among them) finds its python3 there first, so a system Python that refuses
# pip does not stop the build.
BASE_PYTHON := $(shell command -v python3)
VENV := build/venv
PYDEPS := $(VENV)/.installed
PYTHON := $(abspath $(VENV))/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
SIGNOFF ?= signoff

.PHONY: all check test test-py loop-tt loop-full model-pattern model-starts plots ring-bench kick-bench preset-bench mismatch-bench logic-bench synth divider-bench sampler-bench clean

all: $(PYDEPS) rtl loop-tt plots

# PYTHON PACKAGES
$(PYDEPS): requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "make: python3 is not on PATH" >&2; exit 1; }
	$(BASE_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

include mk/logic.mk
include mk/osc.mk
include mk/noise.mk

# TESTS
test: test-py test-rtl

test-py: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

# The tests run while sign-off starts, and sign-off's log follows them, so that its verdict stays
# the last line.
check: $(PYDEPS)
	@mkdir -p build
	@$(SIGNOFF) run $(CONFIG) > build/signoff_run.log 2>&1 & signoff_pid=$$!; \
	status=0; \
	$(MAKE) --no-print-directory test || status=$$?; \
	tail --pid=$$signoff_pid -n +1 -f build/signoff_run.log; \
	wait $$signoff_pid || status=$$?; \
	exit $$status

# LOOP AT TYPICAL
loop-tt: $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# the whole transistor loop from 30 ps off its kick zero with the tracker on, outside sign-off
loop-full: $(PYDEPS)
	@mkdir -p build
	$(PYTHON) benches/loop_full.py --corner $(CORNER) > build/loop_full_$(CORNER).log 2>&1 || { cat build/loop_full_$(CORNER).log; exit 1; }
	cat build/loop_full_$(CORNER).log

# the model over whole MASH patterns at WORD (16 + 2^-16 unless given), outside sign-off
WORD ?= 16 + 1/65536
model-pattern: $(PYDEPS)
	$(PYTHON) model/pattern_run.py --corner $(CORNER) --word "$(WORD)"

# the model started 70 and 110 ps late of the crossing with the tracker on, outside sign-off
model-starts: $(PYDEPS)
	$(PYTHON) benches/model.py --start-ps 70 110 --corner $(CORNER)

plots: $(PLOTS)/lock_transient.png

$(PLOTS)/lock_transient.png: $(LOOP_TT)/loop_phase.csv tools/plot_lock.py | $(PYDEPS)
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_lock.py $(LOOP_TT) $@

# BLOCK BENCHES
ring-bench: $(PYDEPS)
	tools/run_deck.sh benches/ring.sp build/benches/ring

kick-bench: $(PYDEPS)
	$(PYTHON) benches/kick.py --corner $(CORNER)

preset-bench: $(PYDEPS)
	$(PYTHON) benches/blocks.py --corner $(CORNER)

mismatch-bench: $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt

logic-bench: $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) logic

# the logic on the kit's flops, where no flop may stay unmapped
synth: $(PYDEPS)
	$(PYTHON) tests/rtl/synth.py

sampler-bench: $(PYDEPS)
	tools/run_deck.sh benches/sampler.sp build/benches/sampler

divider-bench: $(PYDEPS)
	$(PYTHON) benches/divider.py --run build/benches/divider

clean:
	rm -rf build
