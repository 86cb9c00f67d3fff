PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all tables logic pcd check signoff test demo clean

all: tables logic

# SIZING TABLES
tables:
	$(PYTHON) tools/tables.py

# LOGIC: synthesis, transistor-level netlist and the d_cosim build
logic:
	$(MAKE) -f logic/logic.mk synth cosim

# GENERATED DECKS
pcd:
	$(PYTHON) benches/gen_pcd.py

# TESTS
check: all
	$(PYTHON) -m pytest -q tests
	$(PYTHON) logic/run_tb.py ramp

signoff: logic
	$(SIGNOFF) run signoff/quesar.toml

test: check signoff

# MAIN JOB: the whole ADC at tt against the model
demo: logic
	$(PYTHON) benches/dc_codes.py --corner tt --inputs 0.5,-0.25,0.1,0.7

clean:
	rm -rf build
