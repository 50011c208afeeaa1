# Terpico make targets. Every simulation goes through signoff, which supplies the kit, the
# corner and the mismatch seed.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SEED ?= 1
CSV ?= sweep.csv
TARGET_MV ?= 250

corner_name = $(or $(filter tt ss_cold ff_hot,$(1)),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error unknown corner $(1): use tt, ss or ff))

.PHONY: typical trim yield core codes netlists test

# GENERATED NETLISTS
netlists:
	$(PYTHON) circuits/current_source.py
	$(PYTHON) circuits/tap_string.py
	$(PYTHON) circuits/tap_mux.py
	$(PYTHON) circuits/terpico.py
	$(PYTHON) benches/replica_units.py

# SIMULATION
typical: netlists layout
	signoff sim signoff/terpico.toml trim --corner tt --samples 0 --out build/typical

# signoff's smallest mismatch run is two parts, so this trims the two parts of draw SEED
# (mismatch seeds SEED * 10000 + 1 and + 2) beside the nominal part.
trim: netlists layout
	signoff sim signoff/terpico.toml trim --corner $(call corner_name,$(CORNER)) --samples 2 --seed $(SEED) \
		--out build/trim/$(CORNER)_$(SEED)

yield: netlists layout
	signoff sim signoff/terpico.toml trim --corner $(call corner_name,$(CORNER)) --samples 40 \
		--out build/yield/$(CORNER)

core: netlists layout
	signoff sim signoff/terpico.toml core --corner tt,ss_cold,ff_hot --at vdd=0.6 --samples 0 --out build/core

# TESTER
codes:
	$(PYTHON) -m terpico.codes --csv $(CSV) --target-mv $(TARGET_MV)

# CHECKS
test: netlists layout
	git diff --exit-code -- circuits/*.spice benches/*.spice
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
include layout/layout.mk
