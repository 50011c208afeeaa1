# 128-tap mux: operating points without the transient fallback

The second range asks that every inner node of the 7-level tree has a DC state that ngspice's
operating point finds without the transient fallback.

## What failed

After the port-order fix (doc/notes/mux-port-order.md), the tap_mux bench at ss_cold, 0.6 V,
which then ran one operating point per code, fell to the transient fallback at 30 of its 32
operating points. The fallback's values are not a solution; converged.py failed the run.

Every operating point of a deck with this mux needs dynamic gmin stepping: Newton alone does
not converge from the initial guess. The 64-tap mux of the first range needed it as well
(1331 iterations for one point); the 128-tap tree needs 3343 to 7059.

## Attempts

Each was a copy of the tap_mux bench in build/, run at ss_cold, 0.6 V.

1. `itl1=1000`: 5 fallbacks of 32, 5.5 minutes. It also slows every point that would have
   reached gmin stepping sooner (doc/notes/trim-cpu.md). Dropped.
2. `gmin=1e-15` with `abstol=1e-15`: every point converges directly, but a junction gmin of
   1e-15 S is a 1 TOhm shunt at every junction, as large as the leakage that the string's
   balance is about. Not acceptable for this design. Dropped.
3. gshunt, the KLU solver, noopiter, gminfactor, a looser vntol or reltol, the mux's wells on
   vdd in the copy, ideal inverters, no dummies: none removed the fallback.
4. The cause was in the bench. Its taps were copies, by E-sources, of the real picoamp core
   node, so each new code started from a core that had to be solved again through the whole
   current source. With the taps fed from an ideal source set to the measured core, each code
   continues from the one before in one DC sweep of a code source, and the sweep needs no
   stepping after its first point (580 iterations in all).

## Fix

The tap_mux bench now solves the corner's core once (CTRL 0 and CTRL 31), sets an ideal source
`vtapcore` to it with `alter`, and feeds the E-source taps from that source. SEL is one code
source decoded into bits, as in the fixture, and the selection error comes from `dc vcode 0 63 1`
for each range and core. The fixture (real string, real core) already continued its DC sweeps
well: an 8-point CTRL sweep needed two gmin steppings, and a 15-point temperature sweep 473
iterations.

Run after the change: `signoff sim signoff/terpico.toml tap_mux --corner ss_cold` (build/mux_ss,
0.6 and 1.8 V): op_failures = 0, no fallback, both rows met.
