PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff starts a configuration's runs in row order, -j at a time, and the locked rows put the power
# run (the OpenROAD flow and then the routed logic deck, CI's longest chain) 41st. So the main
# configuration starts all 47 runs of its locked rows at once, and the simulation slots, a slot a core
# with the power chain first, bound the command benches' load (benches/quesar_sim/slots.py). Only
# signoff's own decks take no slot. logic_flow and power share one OpenROAD flow
# (benches/quesar_sim/flow.py). The drawn blocks run two benches at a time beside it.
MAIN_JOBS := 48
BLOCK_JOBS := 2
# The drawn blocks' configurations run at the priority of the main configuration's benches, below
# its lead runs (benches/quesar_sim/slots.py), so that they fill the cores that the chain leaves.
BLOCK_NICE := 5

.PHONY: all tables logic layout pcd cases check signoff test demo boundary mismatch clean

all: tables logic layout

# SIZING TABLES
tables:
	$(PYTHON) tools/tables.py

# LOGIC: synthesis, transistor-level netlist and the d_cosim build
logic:
	$(MAKE) -f logic/logic.mk synth cosim

# LAYOUT of the pre-charger and the detector (GDS in build/layout, never committed)
layout:
	$(PYTHON) layout/draw.py

# GENERATED DECKS
pcd:
	$(PYTHON) benches/gen_pcd.py
	$(PYTHON) benches/gen_pcd.py --pair

# the model's frames that the RTL bench replays
cases:
	$(PYTHON) tools/model_cases.py

# TESTS
check: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) logic/run_tb.py ramp --require-clean

# every configuration at once; each prints its own verdict, and any failure fails the target
signoff: logic layout
	@mkdir -p build; status=0; pids=""; for config in $(CONFIGS); do \
	  jobs=$(BLOCK_JOBS); nice=$(BLOCK_NICE); test $$config = signoff/quesar.toml && jobs=$(MAIN_JOBS) && nice=0; \
	  nice -n $$nice $(SIGNOFF) run $$config -j $$jobs > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test: check signoff

# MAIN JOB: the whole ADC at tt against the model, code beside code
demo: logic
	$(SIGNOFF) sim signoff/quesar.toml dc_codes --corner tt --out build/demo
	@grep -v '^model: driver' build/demo/spec/dc_codes/tt/command.log

# BOUNDARY RECORD too long for CI: whole-ADC codes about four b1 b2 b3 case boundaries at tt
boundary: logic layout
	$(SIGNOFF) sim signoff/quesar.toml boundary --corner tt --out build/boundary
	@grep -E 'circuit / model|about|max_error' build/boundary/spec/boundary/tt/command.log

# MISMATCH RECORD too long for CI: the comparator's trip point over 30 fixed seeds at tt
mismatch:
	$(SIGNOFF) sim signoff/quesar.toml comp_offset --corner tt --samples 30 --out build/mismatch

clean:
	rm -rf build
