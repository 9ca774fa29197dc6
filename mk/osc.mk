OSC_TT := build/signoff/ricochet.sim.osc/spec/osc/tt_temp_25.0

.PHONY: osc-tt osc-divider-check tuning-plot

osc-tt: $(PYDEPS)
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --at temp=25

# the stand-in for the divider against the whole divider, outside sign-off
osc-divider-check:
	$(PYTHON) benches/osc.py --divider-check $(CORNER)

tuning-plot: $(PLOTS)/tuning_curves.png

$(PLOTS)/tuning_curves.png: $(OSC_TT)/osc_tuning.csv tools/plot_tuning.py | $(PYDEPS)
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_tuning.py $(OSC_TT) $@
