# Waiquad build and test

SHELL := /bin/bash
PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists run test unit signoff clean

all: netlists

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/cells/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist ../$< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
