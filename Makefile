# henlay: one target per view; `make` builds the sweep, `make test` checks it.
SHELL := /bin/bash
PYTHON ?= python3
SWEEPS := tests/cases/mirror_simple.toml
BUILD := build
JOBS ?= 2

.PHONY: all gds spice cdl xschem config views klvs pytest signoff-primitives signoff-rr_opamp test pending clean

all: gds spice cdl xschem config

gds:
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD) --view gds

spice:
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD) --view spice

cdl:
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD) --view cdl

xschem:
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD) --view xschem

# The primitives' signoff configuration and bench decks, generated from the sweep.
config:
	$(PYTHON) -m henlay.signoff_config --out $(BUILD)/config

# Refresh the committed views from the built ones (signoff's [[rebuilt]] compares them).
views: spice xschem config
	mkdir -p views/spice views/xschem signoff/benches
	rm -f views/spice/mirror_simple_*.spice views/xschem/mirror_simple_*.sym
	cp $(BUILD)/views/spice/*.spice views/spice/
	cp $(BUILD)/views/xschem/*.sym views/xschem/
	cp $(BUILD)/config/signoff/primitives.toml signoff/
	cp $(BUILD)/config/signoff/benches/*.sp signoff/benches/

# The kit's KLayout LVS on every case of the sweep.
klvs: gds cdl
	$(PYTHON) -m henlay.check.klvs $(SWEEPS) --build $(BUILD) --jobs $(JOBS)

pytest:
	$(PYTHON) -m pytest -q tests

# Only a last line SIGNOFF PASS is signed off. The op-amp is not built yet, so its run
# must end SIGNOFF OPEN (every failing item on signoff/pending) until it passes.
signoff-primitives: all
	mkdir -p $(BUILD)
	set -o pipefail; signoff run signoff/primitives.toml | tee $(BUILD)/signoff-primitives.txt
	tail -n 1 $(BUILD)/signoff-primitives.txt | grep -q '^SIGNOFF PASS'

signoff-rr_opamp:
	mkdir -p $(BUILD)
	set -o pipefail; signoff run signoff/rr_opamp.toml | tee $(BUILD)/signoff-rr_opamp.txt
	tail -n 1 $(BUILD)/signoff-rr_opamp.txt | grep -qE '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "signoff/pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) open rows"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: pytest klvs signoff-primitives signoff-rr_opamp pending

clean:
	rm -rf $(BUILD)
