# Trim bench CPU

The first full run took 80 to 140 s of one core for each trimmed part, against the 60 s that keeps CI near 30 minutes. With the buffer on, nearly every operating point fails plain Newton and is found only by dynamic gmin stepping. The configuration had `itl1=1000`, so each point first spent up to 1000 Newton iterations before the stepping began.

A standalone run of 32 CTRL codes at ss, 25 C (buffer on) showed:

| setting | iterations | analysis time |
|---|---|---|
| itl1 = 1000, DC sweep of the code | 41978 | 46.2 s |
| itl1 = 100 (default), DC sweep of the code | 17258 | 20.7 s |

Fix: `itl1` is back at its default. The codes are now the voltages of two sources in benches/fixture.spice, decoded into bits by behavioural sources, so the TC step is two DC sweeps of the CTRL source (at 25 and 65 C) instead of 64 separate operating points. A part now takes 35 to 48 s (tt, ss_cold, ff_hot, `signoff sim ... trim --samples 0`, with other runs beside it).

## Second range

With the 128-tap mux the part costs 123 s at tt (`signoff sim signoff/terpico.toml trim --corner tt --samples 0`, build/trim_tt: tc_step 85.7 s, level steps 7.7 s, check 26.8 s, reread 2.0 s), and 145 s at ff_hot and 188 s at ss_cold in the first runs of the range. The TC step's 64 readings cost 1.3 s each, because every point of every sweep needs dynamic gmin stepping (about 326 iterations, the same as a fresh operating point).

The cause lies in the mux joined to the real string. On a copy of the bench's deck at tt (build/exp_cpu), a sweep of a source that changes nothing (RANGE code 0 to 0.3) steps at every point:

| copy of the deck | points that need gmin stepping |
|---|---|
| as built | 4 of 4 |
| mux replaced by a resistor from n31 to the tap | 0 of 4, 53 iterations a point |
| mux wells on vdd, dummies removed, or both | 4 of 4 |
| select inverters replaced by ideal sources | 4 of 4 |
| every inner node of the tree tied to n0 through 1e13, 1e15 or 1e17 ohm | 4 of 4 |
| 10 GOhm or 1 TOhm load on vref, no buffer, no assist | 4 of 4 |
| gmin 1e-15, 1e-16 or 1e-17; abstol 1e-15 to 1e-21; vntol 1e-6; reltol 1e-3 | 4 of 4 |

With itl2 at 3000 the points still fail Newton from the previous solution, so the iteration does not settle at all rather than settling slowly. The tolerances do not move the iteration count (abstol from 1e-15 to 1e-18 gives exactly the same count), so no node is merely missing a tolerance by a little. A tree cut down to its first taps, with the assist replaced by a resistor, continues without stepping over n0 to n3 (72 iterations for the operating point) and steps again over n0 to n7, so the trouble grows with the tree rather than sitting in one device.

Attempts at the bench's cost, each on that copy:

1. itl2 of 200 and 1000 in place of 50: one 32-point CTRL sweep took 72 s and longer against 52 s. Dropped.
2. Code decoders made piecewise linear between codes, swept in steps of 0.5 and 0.25 so that each point moves the circuit a little: every intermediate point still steps (63 and 86 steppings for 32 codes), 104 s against 76 s. Dropped.
3. Solver and stepping options: pivtol, pivrel, gminfactor 30 to 1000, itl2 15 (no gain); gminsteps 6 (174 iterations a point, but 3 and 10 fail outright, so it is too fragile for 40-part yields); KLU in place of Sparse 1.3 (singular-matrix warnings at n0 during stepping at its default pivot threshold, none with pivrel 1e-6, but no gain in the whole bench: tc_step 85.1 s against 85.7 s, and the 30 to 80 uV difference between the two solvers' answers moved the nominal part from CTRL 12 to 13). Dropped.

The 60 s budget a part stays unmet at 123 s (tt) and stands in signoff/pending.

## Cause found

Each reading cost a cold start because the kit's HSPICE mode makes ngspice start every DC point
cold, and a cold start never settles the tree without gmin stepping. With the sweeps on XSPICE's
DC path, cold starts sent straight to gmin stepping, and the TC step bisected, the part costs
17.1 s at tt, 27.6 s at ss_cold and 20.1 s at ff_hot alone, and 48.2 s (ss_cold) and 18.8 s
(ff_hot) as the mean of 40 yield parts run eight at a time (doc/notes/operating-point.md,
doc/notes/tc-bisection.md).
