PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/iguana_tick.toml

.PHONY: all setup netlist layout extract summary test test-model clean

all: summary

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e .
	touch $@

netlist: setup
	$(BIN)/iguana-tick netlist

layout: setup
	$(BIN)/iguana-tick layout

extract: layout
	$(BIN)/iguana-tick extract

summary: netlist extract
	signoff sim $(CONFIG) ltv --corner tt

test: netlist extract
	$(BIN)/iguana-tick lvs
	$(BIN)/pytest -q
	signoff run $(CONFIG)

test-model: setup
	$(BIN)/pytest -q tests/test_model.py

clean:
	rm -rf build
