# Mux well resistance

With the mux's wells on n0, every transient of the whole macro crawled. The settle bench at
ss, 25 C had covered 5.1 s of its 80 s after 26 minutes, and the start-up bench at ss, 0 C,
0.6 V (SEL 0) did not finish its 100 s within signoff's 30 minutes. With the 64-tap mux and its
wells on vdd both had run in a few minutes.

## Cause

A copy of the start-up deck at ss, 0 C, 0.6 V (build/exp_su, the assist as then built) was run
for a fixed time with one change at a time:

| copy | simulated time after 2.5 to 4 minutes |
|---|---|
| as built, Gear integration | 3.4 s |
| mux wells on vdd | 87 s |
| mux junction areas set to zero | 0.75 s |
| dummies' wells on vdd, or dummies' gates on n0 | 0.2 s or less |
| every pass device's well on one node joined to n0 through 1 kOhm | 80 s, whole run done |

Trapezoidal integration was slower still (the settle bench covered 0.9 s in 7.5 minutes; Gear
covered its first 3 s in 9 s and then crawled as well). Raising itl4 to 60 or 100 and the KLU
solver did not help; with KLU the transient stalled below 100 ns.

So the slowness comes from the several hundred bulk terminals tied directly to n0, a node held
only by the stack's few nS. We did not trace it further inside the solver.

## Fix

The wells are a port of their own (well), and the top level joins them to n0 through 1 kOhm,
the order of an n-well's resistance from a device to its taps. At the pA that the wells carry
this moves n0 by nV. The well's diode to the substrate sits on the same node. The model's divider
bench joins the port the same way. The tap_mux bench, which has no transient, first did too,
and in the CI run of the change one of its operating points at ss_cold, 0.6 V then needed the
transient fallback; it now joins the port to its ideal core tap directly, as before, and runs
clean at ss_cold (`signoff sim signoff/terpico.toml tap_mux --corner ss_cold --samples 0`,
build/mux_ss3).

The DC sweeps of the trim bench still need gmin stepping at every point with the resistor in
place (doc/notes/trim-cpu.md); it changed vbuf by 1 to 17 uV over a 32-code CTRL sweep at tt,
inside the solution's own spread between solvers.
