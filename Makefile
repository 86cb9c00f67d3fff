PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) tools/tables.py
