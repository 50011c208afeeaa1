# Start-up at ss, 0 C

The start-up row (1 ms ramp to 0.6 V, 1 pF outside, ss, 0 C, lowest tap and CTRL 31) is missed. The output node carries the 2 pF MIM, 1 pF outside, the readout buffer's input gate and the mux, and it settles through the Thevenin resistance of the selected tap. At ss, 0 C the string carries only tens of fA, so the lowest tap sits behind about 4 TOhm.

Runs of `signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0 --at sel_code=...` (schematic):

| attempt | SEL 0 | SEL 5 | SEL 32 | SEL 63 |
|---|---|---|---|---|
| 1. no precharge | 57.2 s | | 40.8 s | 0.06 s |
| 2. 5 pF MIM from the core node to vref | 28.7 s | 8.0 s | 47.2 s | 0.05 s |

- A precharge switch from the core node to vref, the fallback of the plan, starts vref near Vcore instead of 0.51 Vcore at the lowest tap. The error starts near +97 % and decays through the same tap, so it was not built.
- The coupling capacitor of attempt 2 starts vref at a fixed fraction of Vcore. It helps only the taps near that fraction and slows the middle taps, because it doubles the capacitance behind the tap. It was removed.
- The string's current at ss, 0 C is bounded by the string-share row at ff, 70 C, so a stronger string is not open either.

The row stays pending at 57.2 s. A precharge that follows SEL is the next attempt.
