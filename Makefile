# Waiquad build and test

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps netlists run test unit signoff pending bench-pump bench-loop bench-divider plots clean logic params

all: netlists

# PYTHON PACKAGES
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# NETLISTS
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist ../$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# CLOSED LOOP AT ONE CORNER
run: deps netlists
	$(PYTHON) benches/lock.py --corner $(CORNER) --plot doc/plots/lock_$(CORNER).png

# HAND BENCHES
bench-pump: deps netlists
	$(PYTHON) benches/pump.py --corner $(CORNER)

bench-loop: deps netlists
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/tuning_$(CORNER).png

bench-divider: deps netlists
	$(PYTHON) benches/divider.py --corner $(CORNER)

# LOGIC AGAINST THE MODEL
# The model's parameter files are committed with the loop bench that writes them.
params: deps netlists
	for corner in tt ss ff; do \
		$(PYTHON) benches/loop.py --corner $$corner --params tests/cases/params_$$corner.json || exit 1; \
	done

logic: deps
	$(PYTHON) benches/logic.py

# TESTS AND SIGN-OFF
test: deps netlists unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending | sed 's/^/  /'
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
