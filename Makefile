# Terpico make targets. Every simulation goes through signoff, which supplies the kit, the
# corner and the mismatch seed.

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
SEED ?= 1
CSV ?= sweep.csv
TARGET_MV ?= 250

corner_name = $(or $(filter tt ss_cold ff_hot,$(1)),$(if $(filter ss,$(1)),ss_cold),$(if $(filter ff,$(1)),ff_hot),$(error unknown corner $(1): use tt, ss or ff))

.PHONY: typical trim yield core codes netlists test population plots

# GENERATED NETLISTS
netlists:
	$(PYTHON) circuits/current_source.py
	$(PYTHON) circuits/tap_string.py
	$(PYTHON) circuits/tap_mux.py
	$(PYTHON) circuits/terpico.py
	$(PYTHON) benches/replica_units.py
	$(PYTHON) benches/tap_mux_taps.py
	$(PYTHON) benches/psrr_paths.py

# SIMULATION
typical: netlists layout
	signoff sim signoff/terpico.toml trim --corner tt --samples 0 --out build/typical
	$(PYTHON) -m terpico.curve build/typical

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

# MODEL POPULATION
# Not part of CI. The model is fitted at each corner, the blocks' mismatch spreads are taken from
# transistor mismatch runs, and PARTS model parts are trimmed at each corner. Record the outcome
# in doc/population.md.
PARTS ?= 1000
population: netlists layout
	rm -rf build/population
	signoff sim signoff/terpico.toml model --corner tt,ss_cold,ff_hot --at vdd=0.6 --samples 0 --out build/population/fit
	signoff sim signoff/terpico.toml spread --corner tt,ss_cold,ff_hot --samples 10 --out build/population/spread
	signoff sim signoff/terpico.toml buffer_offset --corner tt,ss_cold,ff_hot --samples 40 --out build/population/offset
	openvaf models/terpico.va -o build/population/terpico.osdi
	$(PYTHON) -m terpico.population --build build/population --parts $(PARTS)
	$(PYTHON) doc/plots/population.py build/population

# DATASHEET PLOTS
# Each plot is drawn from the run named beside it; the runs are kept under build/plots. The trim
# run's status is ignored because signoff sim judges every row at every corner it is given, and
# the power row, set at tt only, is missed at ff_hot. doc/plots/datasheet.py fails on a missing,
# short or unreadable file from any run.
plots: netlists layout
	-signoff sim signoff/terpico.toml trim --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/trim
	signoff sim signoff/terpico.toml core --corner tt,ss_cold,ff_hot --at vdd=0.6 --samples 0 --out build/plots/core
	signoff sim signoff/terpico.toml psrr --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/psrr
	signoff sim signoff/terpico.toml noise --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/noise
	signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0 --out build/plots/startup
	signoff sim signoff/terpico.toml model --corner tt --at vdd=0.6 --samples 0 --out build/plots/model
	$(PYTHON) doc/plots/datasheet.py

# TESTER
codes:
	$(PYTHON) -m terpico.codes --csv $(CSV) --target-mv $(TARGET_MV) $(if $(RANGE),--range $(RANGE))

# CHECKS
test: netlists layout
	git diff --exit-code -- circuits/*.spice benches/*.spice
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
include layout/layout.mk
