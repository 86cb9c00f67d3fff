ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD  := $(ROOT)/build/logic
PYTHON ?= python3
CORNER ?= tt

# abc hangs under a dumb terminal with a long TMPDIR
export TMPDIR := /tmp
export TERM := $(if $(filter-out dumb,$(TERM)),$(TERM),xterm)

.PHONY: all ramp bench reset synth gl cells_test cosim cosim_test flow clean

all: ramp bench reset synth gl cells_test cosim cosim_test

# RTL BENCHES
ramp:
	@$(PYTHON) $(ROOT)/logic/run_tb.py ramp

bench:
	@$(PYTHON) $(ROOT)/logic/run_tb.py bench

reset:
	@$(PYTHON) $(ROOT)/logic/run_tb.py reset

# SYNTHESIS AND GATE-LEVEL BENCHES
synth: $(BUILD)/quesar_ctrl.spice

$(BUILD)/quesar_ctrl.json: $(ROOT)/rtl/quesar_ctrl.sv $(ROOT)/logic/synth.tcl
	@mkdir -p $(BUILD)
	cd $(ROOT) && yosys -q -l $(BUILD)/synth.log -c logic/synth.tcl

$(BUILD)/quesar_ctrl.spice: $(BUILD)/quesar_ctrl.json $(ROOT)/logic/spice_netlist.py
	$(PYTHON) $(ROOT)/logic/spice_netlist.py

gl: synth
	@$(PYTHON) $(ROOT)/logic/run_tb.py gl_bench
	@$(PYTHON) $(ROOT)/logic/run_tb.py gl_reset

# NGSPICE
cells_test: synth
	$(PYTHON) $(ROOT)/logic/spice_test.py cells --corner $(CORNER)

cosim:
	$(PYTHON) $(ROOT)/logic/cosim_wrapper.py

cosim_test: cosim
	$(PYTHON) $(ROOT)/logic/spice_test.py cosim --corner $(CORNER)

# OPENROAD FLOW
flow:
	@$(ROOT)/logic/flow/run.sh

clean:
	rm -rf $(BUILD)
