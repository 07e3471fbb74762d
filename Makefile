# Waiquad build and test

SHELL := /bin/bash
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
CELLS := $(basename $(notdir $(wildcard xschem/cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps netlists run test unit signoff pending bench-pump bench-loop bench-divider plots clean logic params flow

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
	$(PYTHON) benches/lock.py --corner $(CORNER) --whole --plot doc/plots/lock_$(CORNER).png

# PLOTS FROM A SIGN-OFF RUN (RUN is its folder)
RUN ?= build/signoff/waiquad
plots:
	$(PYTHON) dev/tuning_plot.py doc/plots/tuning_corners.png tt=$(RUN)/spec/loop/tt/params.json \
		ss=$(RUN)/spec/loop/ss/params.json ff=$(RUN)/spec/loop/ff/params.json
	$(PYTHON) dev/phase_noise_plot.py $(RUN)/spec/loop/tt/phase_noise.json doc/plots/phase_noise_tt.png
	$(PYTHON) dev/spacing_histogram.py doc/plots/spacing.png tt=$(RUN)/spec/spacing/tt/samples.json \
		ss=$(RUN)/spec/spacing/ss/samples.json ff=$(RUN)/spec/spacing/ff/samples.json \
		"ss, wires doubled=$(RUN)/spec/spacing/ss_wirex_2/samples.json"
	$(PYTHON) dev/tracking_plot.py doc/plots/tracking.png $(RUN)/spec/drift/tt/drift \
		ss:hot_high:cold_low:21 tt:cold_high:hot_low:20

# HAND BENCHES
bench-pump: deps netlists
	$(PYTHON) benches/pump.py --corner $(CORNER)

bench-loop: deps netlists
	$(PYTHON) benches/loop.py --corner $(CORNER) --plot doc/plots/tuning_$(CORNER).png
	$(PYTHON) dev/phase_noise_plot.py build/hand/loop_$(CORNER)_w1/phase_noise.json doc/plots/phase_noise_$(CORNER).png

bench-divider: deps netlists
	$(PYTHON) benches/divider.py --corner $(CORNER)

# LOGIC AGAINST THE MODEL
# The model's parameter files are committed with the loop bench that writes them. Each names the
# netlists it was benched on by digest, and the benches that read it fail once any differs. Run
# make spacing-records first, because the loop bench also reads those records and fails on stale ones.
params: deps netlists
	for corner in tt ss ff; do \
		$(PYTHON) benches/loop.py --corner $$corner --params tests/cases/params_$$corner.json || exit 1; \
	done

logic: deps
	$(PYTHON) benches/logic.py

# LOGIC THROUGH THE STOCK FLOW
flow: deps
	$(PYTHON) benches/flow.py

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

# CROSSINGS (outside CI, recorded in doc/crossings.md)
# Each record is kept when its bench fails, so the failure is written into the document.
CROSSINGS := slow_cold fast_hot slow_rc_low fast_rc_high
CROSSING_DEPS := build/.deps $(NETLISTS) $(wildcard waiquad/*.py spice/*.spice rtl/*.sv)
CROSSING_RECORDS := $(foreach bench,loop pump divider,$(CROSSINGS:%=build/crossings/$(bench)_%.json))

.PHONY: crossings

crossings: $(CROSSING_RECORDS)
	$(PYTHON) dev/crossings.py report

$(CROSSINGS:%=build/crossings/pump_%.json): build/crossings/pump_%.json: benches/pump.py $(CROSSING_DEPS)
	$(PYTHON) dev/crossings.py run pump $*

$(CROSSINGS:%=build/crossings/loop_%.json): build/crossings/loop_%.json: benches/loop.py $(CROSSING_DEPS)
	$(PYTHON) dev/crossings.py run loop $*

$(CROSSINGS:%=build/crossings/divider_%.json): build/crossings/divider_%.json: benches/divider.py $(CROSSING_DEPS)
	$(PYTHON) dev/crossings.py run divider $*

# DRIFT AFTER CALIBRATION
# The drift bench benches its own twelve ends in build/drift. drift-params writes the committed
# cold (0 C, 0.735 V) and hot (105 C, 0.665 V) sets of each process that logic cases read.
.PHONY: drift drift-params

drift: deps netlists
	$(PYTHON) benches/drift.py

drift-params: deps netlists
	for process in tt ss ff; do \
		$(PYTHON) benches/loop.py --corner $$process --vdd 0.735 --temp 0 \
			--params tests/cases/params_drift_$${process}_cold.json || exit 1; \
		$(PYTHON) benches/loop.py --corner $$process --vdd 0.665 --temp 105 \
			--params tests/cases/params_drift_$${process}_hot.json || exit 1; \
	done

# SPACING RECORDS FOR THE LOOP MODEL'S QUARTER SPUR
.PHONY: spacing-records

spacing-records: deps netlists
	for corner in tt ss ff; do for wirex in 1 2; do \
		$(PYTHON) benches/spacing.py --corner $$corner --wirex $$wirex \
			--record tests/cases/spacing_$${corner}_w$${wirex}.json || exit 1; \
	done; done
