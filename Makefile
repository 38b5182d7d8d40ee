PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/iguana_tick.toml
WORKERS ?= 2
# the checkout's own sources, also in a copy that shares the editable install
IGUANA := PYTHONPATH=$(CURDIR)/src $(BIN)/python -m iguana_tick.cli

.PHONY: all setup size netlist layout extract summary test test-model sizing-check loop loop-checks clean

all: summary

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e .
	touch $@

size: setup
	$(IGUANA) size --workers $(WORKERS)

netlist: setup
	$(IGUANA) netlist

layout: setup
	$(IGUANA) layout

extract: layout
	$(IGUANA) extract

# the main job: size from the specification, then netlists, layouts and the tt benches
summary: size
	$(MAKE) netlist extract
	signoff sim $(CONFIG) ltv --corner tt
	signoff sim $(CONFIG) decision --corner tt

test: netlist extract
	$(IGUANA) lvs
	$(BIN)/pytest -q
	signoff run $(CONFIG)

test-model: setup
	$(BIN)/pytest -q tests/test_model.py

# a short search of INV1 from the committed design, then the report test on what it wrote; the rest of
# the oscillator is kept as it stands when INV1 comes out unchanged
sizing-check: setup
	$(IGUANA) size --workers $(WORKERS) --trials 12 --refinements 0 --start-from design/iguana_tick.toml --inv1-only
	$(BIN)/pytest -q tests/test_sizing_report.py

# the loop bench on the schematic at tt, ss_cold, ff_hot, slow_rc and fast_rc, into reports/sizing.md
loop: netlist
	$(IGUANA) loop --workers $(WORKERS)

# the VREF step and time step checks of the loop at tt, on the netlists as they stand
loop-checks: setup
	$(IGUANA) loop-checks

clean:
	rm -rf build
