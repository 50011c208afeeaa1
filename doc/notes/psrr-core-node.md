# PSRR at SEL 63 with the mux wells on n0

The clean-clone CI run of the second range (see the README) gave 17.6 dB at ss_cold against
the locked 30 dB, at CTRL 0 and SEL 63, where vref is the core node n0 itself. SEL 0 and 32
gave 54 to 63 dB at the same corner, and the worst pair gave 31.2 dB at tt and 47.5 dB at
ff_hot. The 64-tap mux with its wells on vdd gave 42.0 dB at ss_cold.

## Cause

With the wells on n0, every gate of the tree that sits at vdd couples the supply onto n0 through
its gate-to-well capacitance: the 126 dummies (W 1 um, L 2 um, gates on vdd) and the off pass
devices. The design review's second-range reviewer measured n0 following 0.58 of a fast supply
step. At 10 Hz n0 is held only by the stack's few nS, so the coupled current moves it.

## Attempts

Both on a worktree copy of the design (build/psrr_dg and build/psrr_dgc in that copy), `signoff
sim signoff/terpico.toml psrr --corner ss_cold --samples 0`, schematic:

| change | worst of nine pairs, ss_cold | tt |
|---|---|---|
| as built | 17.6 dB (CI run) | 31.2 dB (CI run) |
| dummies' gates on n0 instead of vdd, still held off since every tap lies below n0 | 27.6 dB | not run |
| the same, and 2 pF of MIM (two 22.3 um plates) from n0 to vss | 30.3 dB | 41.7 dB |

With the second change start-up at ss_cold, SEL 63, stayed at 7.9 s (0.6 V) and 4.9 s (1.8 V)
in range 0 and 6.8 and 6.0 s in range 1, and the dip from 1.8 V at range 1 SEL 63 no longer left
5 % (build/su_dgc in that copy). It was not put through the trim, yield, leakage or model rows,
and a dummy with its gate on n0 conducts more between neighbouring taps near the top of the
string, so it is not in the design yet. The row stays listed at 17.6 dB until the change has
been run through the whole configuration.
