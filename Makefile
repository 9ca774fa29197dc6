SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ricochet.toml
LOOP_TT := build/signoff/ricochet.sim.loop/spec/loop/tt
PLOTS := doc/plots

PYDEPS := build/.python-packages
CORNER ?= tt

.PHONY: all check test test-py loop-tt loop-full plots ring-bench kick-bench mismatch-bench logic-bench divider-bench sampler-bench clean

all: $(PYDEPS) rtl loop-tt plots

# PYTHON PACKAGES
$(PYDEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@)
	@touch $@

include mk/logic.mk
include mk/osc.mk
include mk/noise.mk

# TESTS
test: test-py test-rtl

test-py: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

check: $(PYDEPS) test
	$(SIGNOFF) run $(CONFIG)

# LOOP AT TYPICAL
loop-tt:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# the whole transistor loop from a 30 ps error with the tracker on, outside sign-off
loop-full: $(PYDEPS)
	$(PYTHON) benches/loop.py --full $(CORNER) > build/loop_full_$(CORNER).log 2>&1 || { cat build/loop_full_$(CORNER).log; exit 1; }
	cat build/loop_full_$(CORNER).log

plots: $(PLOTS)/lock_transient.png

$(PLOTS)/lock_transient.png: $(LOOP_TT)/loop_phase.csv tools/plot_lock.py
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_lock.py $(LOOP_TT) $@

# BLOCK BENCHES
ring-bench:
	tools/run_deck.sh benches/ring.sp build/benches/ring

kick-bench:
	$(SIGNOFF) sim $(CONFIG) kick --corner $(CORNER)

mismatch-bench:
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt

logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic

sampler-bench:
	tools/run_deck.sh benches/sampler.sp build/benches/sampler

divider-bench:
	$(PYTHON) benches/divider.py --run build/benches/divider

clean:
	rm -rf build
