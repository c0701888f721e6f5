# bosun-rail

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STEP_RUN := build/signoff/bosun_rail.sim.load_step/spec/load_step/typical

.PHONY: all plot netlists unit signoff test crossings clean

all: plot

# load step at typical and its plot
plot:
	$(SIGNOFF) sim signoff/bosun_rail.toml load_step --corner typical || echo "a row missed, the plot is still drawn"
	tclsh scripts/plot_load_step.tcl $(STEP_RUN)/load_step_wave.txt doc/load_step.png

# netlists typed out by scripts
netlists:
	tclsh scripts/divider_string.tcl circuit/feedback_divider.sp
	tclsh scripts/probe_top.tcl circuit/bosun_rail.sp > bench/bosun_rail_probed.sp

# tests of the project's own measurements and scripts
unit:
	tclsh tests/run_tests.tcl
	tclsh tests/trim_test.tcl
	tclsh tests/generated_test.tcl

# sign-off of every configuration, then the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings:
	SIGNOFF="$(SIGNOFF)" tclsh scripts/crossings.tcl

clean:
	rm -rf build
