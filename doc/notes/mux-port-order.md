# 128-tap mux: vdd read as a parameter on a long line

The first run of the 7-level mux behaved as if its select inverters were shorted: the inverters
drew nA, and the selected tap did not follow SEL.

Cause: the mux's subcircuit line and its instance line are long (n0 to n127, six SEL bits,
range, tap, then vdd and vss). signoff writes `.param vdd=...` into every deck, and ngspice 45
replaced a node named `vdd` by that parameter's value when the node stood past about the
128th place of such a line. The inverters' source was then a node called after a number, not
the supply. `vss` is not a deck parameter and was not touched.

Fix: the ports lead with the supplies, `tap_mux vdd vss sel0 ... sel5 range tap n0 ... n127`,
in circuits/tap_mux.py, in the top level's Xmux line and in the tap_mux bench. A test in
tests/test_netlists.py fails any subcircuit or instance line whose `vdd` stands past the 100th
place. The string's line still has `vss` at place 130; that name is not a parameter.

Run after the change: `signoff sim signoff/terpico.toml tap_mux --corner tt`; the inverters
draw fA and every code selects its tap.
