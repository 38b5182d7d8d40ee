PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
CONFIG := signoff/iguana_tick.toml
WORKERS ?= 2
# the checkout's own sources, also in a copy that shares the editable install
IGUANA := PYTHONPATH=$(CURDIR)/src $(BIN)/python -m iguana_tick.cli

.PHONY: all setup size netlist layout extract summary test test-model sizing-check loop loop-checks ring-baseline trim-sweep trim-range osc phase-noise crossings nm2-shrink supply-budget attempts clean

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

# the loop-open RC oscillator against a 5-stage ring through the supply and temperature steps, at tt,
# ss_cold and ff_hot, into reports/ring_baseline.md
ring-baseline: netlist
	$(IGUANA) ring-baseline --workers $(WORKERS)

# the osc bench on the schematic at every corner, into reports/osc.md and the design file's trim codes
osc: netlist
	$(IGUANA) osc --workers $(WORKERS)

# the frequency at every fine code and every range code at tt, into reports/trim_sweep.csv and its plot
trim-sweep: netlist
	$(IGUANA) trim-sweep --workers $(WORKERS)

# the untrimmed bench at every corner and in 40 samples at tt against the reach of the trim sweep's
# codes, into reports/trim_range.md, with at most three ngspice runs at a time
trim-range: netlist
	$(IGUANA) trim-range --workers $(WORKERS)

# the pn bench and the long noise runs, loop closed and open, at tt into reports/phase_noise.md; the
# noise sources raise the cost to about 16 s per simulated us, so the full 4 ms takes about 18 hours
PN_LENGTH ?= 4m
phase-noise: setup
	$(IGUANA) phase-noise --length $(PN_LENGTH) --workers 3

# the ltv, decision, dac and startup benches, and the osc bench at a fixed code, at crossings of the
# specification's ranges that its corners leave out, into reports/crossings.md; outside CI
CROSSING_BENCHES ?= ltv,decision,dac,startup,osc
crossings: netlist
	$(IGUANA) crossings --workers 3 --benches $(CROSSING_BENCHES)

# NM2 of INV1 shrunk on the ltv bench at every corner, the loop bench at tt and the tightest corner and
# the osc bench at tt, from netlists of its own in build/nm2_shrink, into reports/nm2_shrink.md; outside CI
nm2-shrink: setup
	$(IGUANA) nm2-shrink --workers 2

# one part's supply stepped at a time on iguana_tick_split at tt, slow_rc, ss_bcs_low and slow_cold_low,
# INV1's share split by slope and bias on the decision_split bench, and the osc bench's staircase at
# slow_rc against settled runs of each level, into reports/supply_budget.md; needs `make osc` first and
# runs outside CI (about 8 schedules of 146 us and 10 runs of 14 us, some 290 CPU-minutes)
supply-budget: netlist
	$(IGUANA) supply-budget --workers $(WORKERS)

# the three attempts at INV1's decision term and the committed design on the osc bench at slow_rc and
# the worst crossings, into the attempts section of reports/supply_budget.md
attempts: setup
	$(IGUANA) attempts --workers $(WORKERS)

clean:
	rm -rf build
