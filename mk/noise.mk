CORNER ?= tt
NOISE_TT := build/noise/tt

.PHONY: noise noise-plot

# the jitter budget outside sign-off: band search at the corner, then the noise runs
noise: $(PYDEPS)
	$(PYTHON) benches/noise.py --corner $(CORNER)

noise-plot: $(PLOTS)/phase_noise.png

$(PLOTS)/phase_noise.png: $(NOISE_TT)/phase_noise.csv tools/plot_noise.py | $(PYDEPS)
	@mkdir -p $(PLOTS)
	$(PYTHON) tools/plot_noise.py $< $@
