# Yield on more mismatch draws

The yield rows run 40 mismatch parts at ss_cold and ff_hot on signoff's default draw. Two further draws were run at each corner with the start-up assist and the drawn string in place (schematic blocks, extracted string):

```
signoff sim signoff/terpico.toml trim --corner ss_cold --samples 40 --seed 2
```

and the same with `--seed 3` and at ff_hot.

| corner | draw | within 10 mV | worst error | CTRL used | SEL used | SEL sigma |
|---|---|---|---|---|---|---|
| ss_cold | default (CI's) | 40 of 40 | 6.98 mV | 16 to 27 | 1 to 11 | 2.68 |
| ss_cold | 2 | 39 of 40 | 10.07 mV | 16 to 31 | 0 to 13 | 2.77 |
| ss_cold | 3 | 40 of 40 | 6.49 mV | 17 to 30 | 0 to 10 | 2.59 |
| ff_hot | 2 | 40 of 40 | 4.25 mV | 6 to 12 | 28 to 47 | 4.03 |
| ff_hot | 3 | 40 of 40 | 3.98 mV | 6 to 11 | 30 to 43 | 2.55 |

The miss on draw 2 at ss_cold is sample 20028: it trims to CTRL 31 and SEL 0, the end of both ranges, and still reads 259.65 mV, so it ends 10.07 mV off. This is the failure of the first cut's review (F4) again: at ss the nominal part trims to SEL 5, less than two sigma of the SEL spread from the end. Two parts of draw 3 also used SEL 0 and stayed inside the window. Every row still holds (38 of 40 is the limit), but the margin at ss rests on the core's centring, which stays listed (sel_centring, note string-unit). At ff the nominal part sits at SEL 38, with room on both sides.
