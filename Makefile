# henlay: one target per view; `make` builds every case, `make test` checks them.
SHELL := /bin/bash
VENV := .venv
PYTHON ?= $(VENV)/bin/python
SWEEPS := $(wildcard tests/cases/*.toml)
BUILD := build
JOBS ?= 2

.PHONY: all gds spice cdl xschem config views klvs pytest signoff-primitives \
	signoff-rr_opamp crossings tables check-placement rules test pending clean

all: $(VENV)/stamp
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD)
	$(PYTHON) -m henlay.signoff_config --out $(BUILD)/config

# Make the venv from requirements.txt; the stamp is newer than both inputs once done.
$(VENV)/stamp: requirements.txt pyproject.toml
	python3.11 -m venv $(VENV) 2>/dev/null || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --upgrade pip
	$(VENV)/bin/python -m pip install -r requirements.txt
	$(VENV)/bin/python -m pip install --no-deps -e .
	touch $@

gds spice cdl xschem: $(VENV)/stamp
	$(PYTHON) -m henlay.build $(SWEEPS) --out $(BUILD) --view $@

# The primitives' signoff configuration and bench decks, generated from the sweeps.
config: $(VENV)/stamp
	$(PYTHON) -m henlay.signoff_config --out $(BUILD)/config

# Refresh the committed views from the built ones (signoff's [[rebuilt]] compares them).
views: all
	mkdir -p views/spice views/xschem signoff/benches
	rm -f views/spice/*.spice views/xschem/*.sym signoff/benches/*.sp
	cp $(BUILD)/views/spice/*.spice views/spice/
	cp $(BUILD)/views/xschem/*.sym views/xschem/
	cp $(BUILD)/config/signoff/primitives.toml signoff/
	cp $(BUILD)/config/signoff/benches/*.sp signoff/benches/

# The kit's KLayout LVS on every drawn case.
klvs: all
	$(PYTHON) -m henlay.check.klvs $(SWEEPS) --build $(BUILD) --jobs $(JOBS)

# The placement checker: every matched group of every drawn case shares one centroid.
check-placement: gds
	$(PYTHON) -m henlay.check.placement $(SWEEPS) --build $(BUILD)

# The project's own measure of LU.b and the space beside wide lines, beside the kit's DRC.
rules: gds
	$(PYTHON) -m henlay.check.rules $(SWEEPS) --build $(BUILD)

pytest: $(VENV)/stamp
	$(PYTHON) -m pytest tests

# Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN passes here only because
# signoff ends OPEN when every failing item is a row of signoff/pending.
signoff-primitives: all
	mkdir -p $(BUILD)
	set -o pipefail; signoff run signoff/primitives.toml | tee $(BUILD)/signoff-primitives.txt
	tail -n 1 $(BUILD)/signoff-primitives.txt | grep -qE '^SIGNOFF (PASS|OPEN)'

signoff-rr_opamp:
	mkdir -p $(BUILD)
	set -o pipefail; signoff run signoff/rr_opamp.toml | tee $(BUILD)/signoff-rr_opamp.txt
	tail -n 1 $(BUILD)/signoff-rr_opamp.txt | grep -qE '^SIGNOFF (PASS|OPEN)'

# The benches at the crossings the table allows, outside CI; rewrites doc/crossings.md.
crossings: all
	$(PYTHON) -m henlay.crossings

# The op-amp's gm/Id and npn13G2 tables from the kit's models, written beside their
# generator in blocks/rr_opamp/gmid and committed.
tables: $(VENV)/stamp
	$(PYTHON) -m blocks.rr_opamp.gmid.generate --build $(BUILD)/gmid --jobs $(JOBS)

pending:
	@echo "signoff/pending: $$(grep -cvE '^\s*(#|$$)' signoff/pending) open rows"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: pytest klvs check-placement rules signoff-primitives signoff-rr_opamp pending

clean:
	rm -rf $(BUILD)
