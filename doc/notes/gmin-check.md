# gmin at a tenth

ngspice puts gmin across every junction, so the 128 string n-well diodes would draw a current that exists only in simulation. The configuration sets gmin and abstol at 1e-18. To show that this is low enough, the trim bench was run at ss_cold twice on the same schematic, once with gmin at 1e-18 and once at 1e-19 (a copy of signoff/terpico.toml in build/ with only that option changed):

```
signoff sim signoff/terpico.toml trim --corner ss_cold --samples 0 --out build/gmin_ref
signoff sim build/gmin_tenth.toml trim --corner ss_cold --samples 0 --out build/gmin_tenth
```

| figure | gmin 1e-18 | gmin 1e-19 | difference |
|---|---|---|---|
| codes (CTRL, SEL) | 22, 5 | 22, 5 | none |
| vref error at 25 C | 0.3443 mV | 0.3027 mV | 0.042 mV |
| worst vref error, 0 to 70 C | 2.9334 mV | 2.9345 mV | 0.001 mV |
| vref max minus min | 3.8889 mV | 3.8826 mV | 0.006 mV |

vref moves by under 0.1 mV everywhere, so the chosen gmin does not bend the taps.
