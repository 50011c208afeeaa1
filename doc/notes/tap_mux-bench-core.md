# tap_mux bench: transient fallback and the corner's core

Signoff's log of the first cut noted that an operating point of the tap_mux bench converged only by ngspice's transient fallback. The row mux_select_high_supply reads that bench at ss_cold and 1.8 V.

Cause: the bench fed the mux from an ideal divider whose core was picked from the corner's vtrim value, and its second and third passes used fixed cores of 0.49 and 0.26 V. At ss, 0 C and 1.8 V with the 0.26 V core the lowest taps sit near 0.13 V. Every pass pMOS then has its n-well 1.67 V above its source, so even the selected path is cut off by the body effect, and vref and the inner tree nodes (t1 to t5) are held only by junction leakage. Those are the floating nodes. No ss part has a 0.26 V core, so the case was not a real one either.

Fix:
- The bench now builds the corner's own core from current_source and diode_stack, at CTRL 0 and at CTRL 31, which spans every core a part of that corner can trim to. At ss that is 394 and 472 mV.
- A post script, benches/converged.py, fails any deck run whose log shows the transient fallback. It is on every deck bench.
- Run after the change: `signoff sim signoff/terpico.toml tap_mux --corner ss_cold` (vdd 1.8 V for the high-supply row), no fallback.

What it showed: at 1.8 V with the ss core at CTRL 0 the lowest tap is selected with a 2315 uV error, against the half-tap bound of 1450 uV (486 uV with the core at CTRL 31). The first cut's figure of 616 uV came from the fixed 0.46 V core. The row stays listed with this figure.

## Attempts at the high-supply selection error

Each was a copy of circuits/tap_mux.py in build/ with a copy of the configuration, run with the tap_mux bench at ss_cold (0.6 and 1.8 V) and the whole-macro leakage bench at ss_cold and ff_hot, 70 C.

1. The pass gates' n-wells on the core node n0 instead of vdd, which removes the body bias that grows with vdd. The tree's inner nodes then have no DC path at any supply, and ngspice needed the transient fallback for ten operating points at ss, 0.6 V. Dropped.
2. Every pass gate at L 0.35 um (from 0.8 um in the upper half and 0.5 um in the lower): the error at SEL 0 and 1.8 V fell to 131 uV, but at ss, 70 C and 0.6 V the off gates, whose VSG is only about -0.1 V near the core, pushed 903 % of the string current into the taps (leakage bench, mux_in_pct), and the n-well share read 152 %. Dropped.
3. Only the lower half at L 0.35 um: 131 uV at SEL 0 and 1.8 V (worst code 424 uV), but the push-in at ss, 70 C was 243 % against 66.5 %. Dropped.

A longer gate keeps the off gates quiet at 0.6 V and 70 C, and a shorter one is needed to drive the low taps against the body bias at 1.8 V and 0 C. The row stays listed.
