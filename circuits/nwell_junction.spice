* The kit keeps its n-well to p-substrate junction model (ps2nw) apart from the combined library.
* Its capacitance multipliers are set at the typical values of the kit's corner files, because
* leakage, the figure that matters here, has no corner term.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 9.8286e-01
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 9.8954e-01
