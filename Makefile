SHELL := bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ricochet.toml
LOOP_TT := build/signoff/ricochet.sim.loop/spec/loop/tt
PLOTS := doc/plots

.PHONY: all check test test-py loop-tt plots ring-bench kick-bench divider-bench sampler-bench clean

all: rtl loop-tt plots

include mk/logic.mk

# TESTS
test: test-py test-rtl

test-py:
	$(PYTHON) -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)

# LOOP AT TYPICAL
loop-tt:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

plots: $(PLOTS)/lock_transient.png

$(PLOTS)/lock_transient.png: $(LOOP_TT)/loop_phase.csv tools/plot_lock.py
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_lock.py $(LOOP_TT) $@

# BLOCK BENCHES
ring-bench:
	tools/run_deck.sh benches/ring.sp build/benches/ring

kick-bench:
	$(PYTHON) benches/kick.py --run build/benches/kick --codes 0,4,12,15

sampler-bench:
	tools/run_deck.sh benches/sampler.sp build/benches/sampler

divider-bench:
	$(PYTHON) benches/divider.py --run build/benches/divider

clean:
	rm -rf build
