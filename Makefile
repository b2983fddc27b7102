# Niaplex build and test entry points
SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlist test check lane clean
all: netlist

# the README's test command: unit tests, then the whole sign-off
# Each stage's CPU goes into build/ci/stages.tsv for the CI table (benches/cpu_time.py).
STAGE = $(PYTHON) benches/cpu_time.py run --record build/ci/stages.tsv --name
check: netlist
	@rm -f build/ci/stages.tsv
	@echo "pytest from $$(date -u +%T)"
	$(STAGE) pytest -- $(PYTHON) -m pytest -q -n auto --dist worksteal tests
	@echo "signoff run from $$(date -u +%T)"
	$(STAGE) signoff -- signoff run signoff/niaplex.toml
	@echo "signoff run ended $$(date -u +%T)"

test: netlist
	$(PYTHON) -m pytest -q -n auto --dist worksteal tests

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# the typical lane alone, as drawn
lane: setup netlist
	signoff sim signoff/niaplex.toml lane --corner tt_25c --at wire_scale=1

netlist: $(NETLISTS)

# weighted replica legs, generated from the unit leg
REP_LEGS := $(foreach w,2 4 8 16 36,xschem/rep_leg$(w).sch)
$(REP_LEGS) &: xschem/rep_leg.sch xschem/rep_leg_weights.py
	$(PYTHON) xschem/rep_leg_weights.py

build/xschem/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/sym/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem --tcl 'set undo_type memory' $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

clean:
	rm -rf build

-include benches/*.mk tb/*.mk
-include ami/*.mk
-include ibis/*.mk
