# Junction leakage at 70 C

At ss, 70 C the string carries 5 to 7 pA. The 128 string n-wells take 22 to 30 % of it out of the taps, and the mux's p+ junctions, in n-wells on vdd, push 19 to 67 % back in, depending on the codes (leakage bench, worst over CTRL 0, 16 and 31 against SEL 0, 32 and 63). At ff, 70 C the string carries about a hundred times more and each polarity stays under 0.5 %. The trimmed nominal part at ss_cold meets the tc and function rows, but with either junction kind doubled it leaves the 10 mV window:

| state | trim error, ss_cold | tc | with n-wells doubled | with mux p+ doubled |
|---|---|---|---|---|
| first cut (estimated wells, 3.0 um2, mux output on vref) | 2.93 mV | 3.89 mV | 15.1 mV | 12.7 mV |
| drawn wells, start-up assist in place (clean-clone CI run of this change) | 2.47 mV | 3.16 mV | 12.6 mV | 12.3 mV |

Runs: `signoff sim signoff/terpico.toml trim_nwell2 --corner ss_cold --samples 0` and the same for trim_pplus2, on the extracted string.

## Attempts

1. Smaller wells. The drawn unit's n-well is 2.33 um2 with a 6.15 um perimeter (the tap butted against the source, the smallest that the kit's rules allow), against the 3.0 um2 and 7.0 um that the first cut estimated. With it, and the assist in place, the doubled n-well case went from 15.1 to 12.6 mV (14.0 mV in a run before the assist took its final form). Not enough.
2. Smaller mux junctions. The pass gates at W 0.42 um instead of 1 um (a copy of circuits/tap_mux.py in build/, configuration build/mux042.toml): the mux's push-in at ss, 70 C fell from 66.5 to 24.4 %, but the trimmed part got worse, 4.38 mV against 2.47 mV, because the push-in had been offsetting part of the n-well loss. Doubled n-wells gave 14.8 mV and doubled p+ 13.4 mV, both at the end code CTRL 31. Dropped.
3. Mux wells on the core node n0 instead of vdd, which lowers every p+ junction's reverse bias from vdd minus the tap to the core minus the tap. The tap_mux bench then found no operating point without ngspice's transient fallback at ss, 0.6 V (ten points), because the tree's inner nodes have no DC path at all. Dropped (note tap_mux-bench-core).

The balance the plan asks for, under 1 % of the string current per polarity, would need the string to carry tens of times more current at ss, 70 C, which the string-share row at ff, 70 C forbids (note string-share). The leakage rows and the doubled-junction rows stay listed with their figures.

## With the 128-tap mux

The second range put the mux's wells on n0 and gave it 128 taps (the form chosen in the design review's S1). The leakage bench now reads range 0 at SEL 0, 32 and 63 and range 1 at SEL 32, 48 and 63, against CTRL 0, 16 and 31 (`signoff sim signoff/terpico.toml leakage --corner ss_cold,ff_hot --samples 0`, build/leak, schematic with the extracted string):

| figure, worst pair | ss_cold, 70 C | ff_hot, 70 C |
|---|---|---|
| string n-wells out of the taps | 62.1 % | 0.45 % |
| mux out of the taps | 20.7 % | 0 % |
| mux into the taps | 396.7 % | 0.92 % |
| net into the taps, range 0 | 334.6 % | 0.30 % |
| net into the taps, range 1 | 326.8 % | 0.46 % |

The worst pairs are CTRL 31 with SEL 63 of either range, where the top string unit carries only 2.6 pA against 7.1 pA at SEL 32. We have not traced it device by device. At SEL 0 and 32 the same corner gives 22 to 31 % out through the n-wells and 39 to 50 % in through the mux, so the balance per tap that S1 asks for is not reached either.

Range 1's lowest codes select taps of a few tens of mV or less (n127 at SEL 0). At 70 C the path to them is so resistive that leakage onto vref holds vref 19 to 28 mV above the tap, so the bench reads range 1 at the codes where trimmed parts land (SEL 34 to 50 at the three corners) and above.
