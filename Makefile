# bosun-rail

SIGNOFF ?= signoff
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STEP_RUN := build/signoff/bosun_rail.sim.load_step/spec/load_step/typical
NO_LOAD_RUN := build/signoff/bosun_rail.sim.no_load_step/spec/no_load_step/typical

.PHONY: all plot netlists unit gds layout rules amp_corners signoff test crossings clean

all: plot

# load steps at typical and their plot
plot:
	$(SIGNOFF) sim signoff/bosun_rail.toml load_step --corner typical || echo "a row missed, the plot is still drawn"
	$(SIGNOFF) sim signoff/bosun_rail.toml no_load_step --corner typical || echo "a row missed, the plot is still drawn"
	tclsh scripts/plot_load_step.tcl doc/load_step.png $(STEP_RUN)/load_step_wave.txt $(wildcard $(NO_LOAD_RUN)/no_load_step_wave.txt)

# netlists typed out by scripts
netlists:
	tclsh scripts/divider_string.tcl circuit/feedback_divider.sp
	tclsh scripts/probe_top.tcl circuit/bosun_rail.sp > bench/bosun_rail_probed.sp

# tests of the project's own measurements and scripts
unit:
	tclsh tests/run_tests.tcl
	tclsh tests/trim_test.tcl
	tclsh tests/generated_test.tcl
	$(PYTHON_EXE) tests/kit_rules_test.py
	python3 tests/merge_fingers_test.py

# sign-off of every configuration, then the open items
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit layout rules signoff

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings:
	SIGNOFF="$(SIGNOFF)" tclsh scripts/crossings.tcl

# the error amplifier's GDS, with EXTBlock over its resistor
gds:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/error_amp.tcl </dev/null
	$(PYTHON_EXE) layout/add_extblock.py build/layout/error_amp.gds

# its extracted netlist with the fingers merged, and its picture
layout: gds
	$(SIGNOFF) extract layout/extract.toml error_amp
	python3 layout/merge_fingers.py build/extracted/error_amp.spice build/layout/error_amp_merged.spice
	$(PYTHON_EXE) layout/plot_layout.py build/layout/error_amp.gds doc/error_amp_layout.png

# the project's own measurement of LU.b and the wide-metal spacing
rules: gds
	$(PYTHON_EXE) scripts/kit_rules.py build/layout/error_amp.gds --top error_amp

# the drawn amplifier's row at every corner, outside CI
amp_corners: layout
	$(SIGNOFF) sim signoff/error_amp.toml adaptive --corner typical,slow_cold,fast_hot --samples 30

clean:
	rm -rf build
