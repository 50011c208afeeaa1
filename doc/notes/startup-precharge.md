# Start-up at ss, 0 C

The start-up row (1 ms ramp to 0.6 V, 1 pF outside, ss, 0 C, lowest tap and CTRL 31) is missed. The output node carries the 2 pF MIM, 1 pF outside, the readout buffer's input gate and the mux, and it settles through the Thevenin resistance of the selected tap. At ss, 0 C the string carries only tens of fA, so the lowest tap sits behind about 4 TOhm.

Runs of `signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0 --at sel_code=...` (schematic):

| attempt | SEL 0 | SEL 5 | SEL 32 | SEL 63 |
|---|---|---|---|---|
| 1. no precharge | 57.2 s | | 40.8 s | 0.06 s |
| 2. 5 pF MIM from the core node to vref | 28.7 s | 8.0 s | 47.2 s | 0.05 s |
| 3. readout buffer's input gate taken off vref (what-if, in a copy) | 44.2 s | 42.8 s | 30.5 s | |

- A precharge switch from the core node to vref, the fallback of the plan, starts vref near Vcore instead of 0.51 Vcore at the lowest tap. The error starts near +97 % and decays through the same tap, so it was not built.
- The coupling capacitor of attempt 2 starts vref at a fixed fraction of Vcore. It helps only the taps near that fraction and slows the middle taps, because it doubles the capacitance behind the tap. It was removed.
- Attempt 3 asked what an input switch on the readout buffer would buy: its 200 um2 input gate is about a third of the capacitance on vref. Without it the lowest tap still needs 44 s, so the switch was not built.
- The string's current at ss, 0 C is bounded by the string-share row at ff, 70 C, so a stronger string is not open either.

Settling from zero needs three time constants, so the lowest tap would need under about 1 TOhm behind 3 pF. The row stays pending at 57.1 s (57.2 s with the earlier Newton limit) (best 28.7 s, attempt 2, at SEL 0 only). What is left is a precharge that follows SEL to within a few percent for a short time after power-up: a coarse divider of a few strong units, tapped by the upper SEL bits and switched to vref by a power-on pulse. That is a new block, and it goes through review before it is built.
