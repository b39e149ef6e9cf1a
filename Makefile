# ----------------------------------------------------------------------------
# Makefile  Set-up, default study and tests of onqrit
# ----------------------------------------------------------------------------
PYTHON ?= python3
VENV   := .venv
BIN    := $(VENV)/bin
STUDY  ?= studies/sky130_bitcell.toml
CORES  := $(shell nproc)

.PHONY: study test install install-test

$(BIN)/python:
	$(PYTHON) -m venv $(VENV)

install: $(BIN)/python
	$(BIN)/pip install --no-cache-dir -q -e .

install-test: $(BIN)/python
	$(BIN)/pip install --no-cache-dir -q -e '.[test]'

study: install
	$(BIN)/python -m onqrit study $(STUDY)

# One pytest worker per core that this process may use
test: install-test
	$(BIN)/python -m pytest -q -n $(CORES)
