# ==============================================================================
# Makefile  build, tests and sign-off of the calibrated DAC
# ==============================================================================
PYTHON ?= python3
SIGNOFF ?= signoff

RTL_BUILD := build/rtl
RTL       := rtl/calseq.sv

.PHONY: all rtl netlists nodesets tables layout layout-png plots driver-compare startup test test-meas test-rtl flow signoff check tt clean

all: rtl netlists

# ------------------------------------------------------------------------------
# Sequencer; the calibrate bench compiles its own d_cosim copy
# ------------------------------------------------------------------------------
rtl: $(RTL_BUILD)/calseq_cosim

$(RTL_BUILD)/calseq_cosim: $(RTL) rtl/calseq_cosim.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Generated netlists; committed, and checked against their generators
# ------------------------------------------------------------------------------
netlists:
	$(PYTHON) tools/gen_dac8.py
	$(PYTHON) tools/gen_csarray.py
	$(PYTHON) tools/gen_calseq_inc.py
	git diff --exit-code -- cells/dac8.sp cells/csarray.sp benches/calseq.inc benches/state.inc

# ------------------------------------------------------------------------------
# Nodesets of the model bench's decks, one a corner; committed, and written
# again after a change to a netlist that the decks hold
# ------------------------------------------------------------------------------
nodesets: rtl layout
	$(PYTHON) tools/gen_model_nodeset.py

# ------------------------------------------------------------------------------
# Drawn current-source array; the picture in doc/ is committed
# ------------------------------------------------------------------------------
PYTHON_EXE ?= python3

layout:
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON) tools/draw_csarray.py

layout-png: layout
	$(PYTHON_EXE) tools/draw_csarray.py --png doc/csarray.png

# ------------------------------------------------------------------------------
# Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
PLOT_RUN ?= build/signoff/dac
CORNERS  := tt ss_cold ff_hot

plots: layout-png
	$(PYTHON) tools/plots.py $(PLOT_RUN)

# signoff sim empties its folder on every run, so each corner is kept apart
driver-compare:
	rm -rf build/driver_compare
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/dac.toml driver_compare --corner $$corner || exit 1; \
	  mkdir -p build/driver_compare/$$corner; \
	  cp -r build/signoff/dac.sim.driver_compare/spec build/driver_compare/$$corner/; \
	done
	$(PYTHON) tools/plots.py build/driver_compare --only driver

# ------------------------------------------------------------------------------
# Power-up of the whole DAC at the three corners, outside the sign-off
# ------------------------------------------------------------------------------
# signoff sim runs at least two mismatch samples, so seeds 1 and 2 are run.
# STARTUP_NETLIST=--schematic (the default) simulates the array from its
# schematic, which halves the cost; set it empty for the extracted array.
STARTUP_NETLIST ?= --schematic

startup: rtl layout
	rm -rf build/startup
	mkdir -p build/startup
	@pids=""; for corner in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/dac.toml startup --corner $$corner --samples 2 $(STARTUP_NETLIST) \
	    --out build/startup/$$corner > build/startup/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(CORNERS); do tail -n 3 build/startup/$$corner.log; done; exit $$status

# ------------------------------------------------------------------------------
# gm/ID and delay tables from ngspice sweeps
# ------------------------------------------------------------------------------
tables:
	$(PYTHON) tools/gmid.py
	$(PYTHON) tools/delay.py

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: test-meas test-rtl

test-meas:
	$(PYTHON) -m pytest -q tests

# Sequencer bench at eight seeds and the reset test, the commands of the logic bench
test-rtl:
	@mkdir -p $(RTL_BUILD)
	$(PYTHON) benches/logic.py | tee $(RTL_BUILD)/logic.log
	@grep -q '^failures = 0$$' $(RTL_BUILD)/logic.log && grep -q '^unknown_outputs = 0$$' $(RTL_BUILD)/logic.log \
	  || { echo "sequencer bench or reset test failed"; exit 1; }

# ------------------------------------------------------------------------------
# Stock OpenROAD flow of the sequencer, run in build/orfs
# ------------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py

# ------------------------------------------------------------------------------
# Sign-off and the main job
# ------------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test signoff

tt: rtl layout
	$(SIGNOFF) sim signoff/dac.toml calibrate --corner tt

clean:
	rm -rf build
