ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD  := $(ROOT)/build/logic
PYTHON ?= python3
CORNER ?= tt

# abc hangs under a dumb terminal with a long TMPDIR
export TMPDIR := /tmp
export TERM := $(if $(filter-out dumb,$(TERM)),$(TERM),xterm)

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RESULTS := $(BUILD)/flow/results/ihp-sg13g2/quesar_ctrl/base
ROUTED  := $(RESULTS)/6_final.v

.PHONY: all ramp bench reset synth gl cells_test cosim cosim_test decks flow routed routed_test routed_gl clean

all: ramp bench reset synth gl cells_test cosim cosim_test

# RTL BENCHES
# bench and reset print their closing figures for signoff's rows to judge; ramp and the
# gate-level runs are the project's own checks, so they fail on a non-zero closing figure
ramp:
	@$(PYTHON) $(ROOT)/logic/run_tb.py ramp --require-clean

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
	@$(PYTHON) $(ROOT)/logic/run_tb.py gl_bench --require-clean
	@$(PYTHON) $(ROOT)/logic/run_tb.py gl_reset --require-clean

# NGSPICE, through signoff sim
cells_test: synth
	$(PYTHON) $(ROOT)/logic/spice_test.py cells --corner $(CORNER)

cosim:
	$(PYTHON) $(ROOT)/logic/cosim_wrapper.py

cosim_test: cosim
	$(PYTHON) $(ROOT)/logic/spice_test.py cosim --corner $(CORNER)

# benches/logic, after a change to the scenario in logic/frames.py
decks:
	$(PYTHON) $(ROOT)/logic/spice_test.py --write-decks

# OPENROAD FLOW
flow:
	@$(ROOT)/logic/flow/run.sh $(BUILD)/flow

# the routed netlist with its clock tree, port buffers and wire capacitance, as SPICE
routed: $(BUILD)/quesar_ctrl_routed.spice

$(BUILD)/quesar_ctrl_routed.spice: $(ROUTED) $(ROOT)/logic/spice_netlist.py
	yosys -q -p "read_liberty -lib $(LIBERTY); read_verilog $(ROUTED); hierarchy -top quesar_ctrl; write_json $(BUILD)/quesar_ctrl_routed.json"
	$(PYTHON) $(ROOT)/logic/spice_netlist.py --json $(BUILD)/quesar_ctrl_routed.json --out $@ \
	  --spef $(RESULTS)/6_final.spef --title "quesar_ctrl as placed and routed by the OpenROAD flow"

routed_gl: $(ROUTED)
	@$(PYTHON) $(ROOT)/logic/run_tb.py routed_bench --require-clean
	@$(PYTHON) $(ROOT)/logic/run_tb.py routed_reset --require-clean

routed_test: routed
	$(PYTHON) $(ROOT)/logic/spice_test.py routed --corner $(CORNER)

clean:
	rm -rf $(BUILD)
