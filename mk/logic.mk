RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_IMAGE   := build/rtl/loop_logic.vvp

.PHONY: rtl test-rtl model-behav

rtl: $(RTL_IMAGE)

$(RTL_IMAGE): $(RTL_SOURCES) benches/loop_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s loop_logic -o $@ $(RTL_SOURCES) benches/loop_logic.sv

test-rtl:
	tclsh tests/rtl/run.tcl

# ngspice lowers the case of sim_args, so the deck names the image in lower case
# and it is linked into the run folder under that name.
model-behav: $(RTL_IMAGE)
	mkdir -p build/model
	cp model/loop_behav.sp build/model/loop_behav.sp
	ln -sf ../rtl/loop_logic.vvp build/model/loop_logic.vvp
	printf 'set num_threads=1\n' > build/model/.spiceinit
	cd build/model && ngspice -b loop_behav.sp > loop_behav.log 2>&1 || { cat loop_behav.log; exit 1; }
	@grep -E '^(error_ps_period|lock_error_ps|static_offset_ps)' build/model/loop_behav.log
	@if grep -E 'Unable to open|mismatched XSPICE|^ERROR' build/model/loop_behav.log; then exit 1; fi
	@grep -q '^lock_error_ps' build/model/loop_behav.log

# LOGIC BENCH
# The loops closed around a behavioural ring and divider in Icarus, every case.
.PHONY: logic-bench
logic-bench:
	tclsh tests/logic/run.tcl
