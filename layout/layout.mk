# LAYOUT
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout extract layout-plot

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tap_string.tcl

extract: layout
	signoff extract signoff/tap_string.toml tap_string
	signoff run signoff/tap_string.toml

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
