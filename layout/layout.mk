# LAYOUT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout extract layout-plot

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tap_string.tcl

# Checks and extracts the drawn string, then simulates the string bench and the typical trim
# on its extraction.
extract: layout
	signoff extract signoff/tap_string.toml tap_string
	signoff run signoff/tap_string.toml
	signoff sim signoff/terpico.toml string --corner tt --samples 0 --out build/extract/string
	signoff sim signoff/terpico.toml trim --corner tt --samples 0 --out build/extract/trim

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
