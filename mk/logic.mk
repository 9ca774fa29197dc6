RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_IMAGE   := build/rtl/loop_logic.vvp

.PHONY: rtl test-rtl model-behav

rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES) benches/loop_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s loop_logic -o $@ $(RTL_SOURCES) benches/loop_logic.sv

test-rtl: $(PYDEPS)
	tclsh tests/rtl/run.tcl

# the model compiles itself and the logic into its run folder
model-behav: $(PYDEPS)
	$(PYTHON) model/loop_model.py build/model
