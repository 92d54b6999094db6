# Husotherm build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# Python packages go into the project's own virtual environment, because a distribution's
# Python may refuse pip outside one. Its bin comes first on PATH, so that the benches'
# scripts, which signoff starts as python3, find numpy and scipy too.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist deps unit test report conversion crossings clean

all: deps netlist logic-build

# Make the virtual environment with the Python packages, and stop early if a tool is missing
deps: $(VENV)/installed
	@for tool in ngspice xschem iverilog vvp yosys magic klayout signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# The package list lives here, so an environment made before a change to it is topped up
$(VENV)/installed: Makefile
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	@touch $@

# Run the unit tests of the project's scripts
unit: deps
	$(PYTHON) -m pytest -q tests

# Sign off every configuration, then print what is still open
test: deps all unit
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# Refit A and B from a front-end temperature sweep at typical
conversion: netlist
	$(PYTHON) scripts/conversion_sweep.py model/conversion_sweep_tt.csv
	$(PYTHON) scripts/fit_conversion.py model/conversion_sweep_tt.csv rtl/husotherm_conversion.svh

# Simulate one whole report at typical and print the decoded temperature
report: deps all
	bash scripts/report.sh

# Run each block's shortest bench at the crossings of the specification's ranges
crossings: deps all
	$(PYTHON) scripts/crossings.py doc/crossings.md

# Netlist each leaf schematic as a subcircuit
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch xschemrc
	@mkdir -p build/spice build/xschem_home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem_home xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }
	@! grep -q -i 'error' build/spice/$*.log || { cat build/spice/$*.log; exit 1; }

clean:
	rm -rf build

-include mk/*.mk
