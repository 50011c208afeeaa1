# Population of 1,000 trimmed model parts

We trimmed 1,000 model parts at each of ss_cold, tt and ff_hot with the tester's rule in
terpico/trim.py and checked each from 0 to 70 C at 0.6 V. At tt and ff_hot every part stays
within 10 mV of 250 mV. At ss_cold 993 of 1,000 do, and the seven that miss all end at SEL 0, the
bottom of the level range.

The run is `make population PARTS=1000` of 2026-12-24 (7 min 31 s wall time on this machine).
The figures are the model's, not the transistors'. The record was read from
build/population/parts_<corner>.csv and summary.json, which the run writes and which are not
committed.

## How the parts are made

- The model's nominal parameters come from the model bench at each corner, at 0.6 V, on the same
  blocks as CI (the string extracted). Its worst difference from the transistors over the nine
  CTRL and SEL pairs was 0.13 mV at tt, 0.67 mV at ss_cold and 0.38 mV at ff_hot.
- The mismatch spreads come from transistor mismatch runs of the blocks at the same corner. The
  spread bench (10 mismatch parts) gives the ln-current sigma of a string unit over its 128 units
  and of a native unit over its 35 units, and the spread of the stack's ln-current at 0.4 V with
  its slope. The buffer_offset bench (40 parts) gives the readout offset.
- Each part is drawn inside the model from its seed (1 to 1,000): 35 native units, 128 string
  units, one stack offset and one buffer offset, each Gaussian.
- Each part is trimmed through its buffer model with vdd_trim at the corner's trim supply (1.62,
  1.8 and 1.98 V), then checked at vref from 0 to 70 C in 5 C steps with the buffer off.

| spread | ss_cold | tt | ff_hot |
|---|---|---|---|
| string unit threshold sigma | 10.1 mV | 10.2 mV | 8.7 mV |
| native unit threshold sigma (1/n of 0.75) | 5.5 mV | 5.4 mV | 5.2 mV |
| stack voltage sigma | 9.2 mV | 9.1 mV | 8.9 mV |
| buffer offset sigma | 0.75 mV | 0.75 mV | 0.76 mV |

## Results

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| parts within 10 mV, 0 to 70 C | 993 of 1,000 | 1,000 of 1,000 | 1,000 of 1,000 |
| parts that failed to trim or simulate | 0 | 0 | 0 |
| worst error, median | 3.76 mV | 1.57 mV | 1.09 mV |
| worst error, 90th percentile | 5.85 mV | 2.84 mV | 2.10 mV |
| worst error, 99th percentile | 9.24 mV | 3.95 mV | 3.16 mV |
| worst error, largest | 15.58 mV | 4.44 mV | 3.68 mV |
| max minus min, median | 4.11 mV | 1.08 mV | 0.55 mV |
| max minus min, largest | 8.62 mV | 3.28 mV | 2.14 mV |
| CTRL codes used | 12 to 31 | 8 to 17 | 6 to 10 |
| parts at CTRL 0 or 31 | 0 and 3 | none | none |
| SEL codes used | 0 to 17 | 10 to 29 | 28 to 46 |
| parts at SEL 0 or 63 | 52 and 0 | none | none |

Parts by worst error in 2 mV bins:

| worst error | ss_cold | tt | ff_hot |
|---|---|---|---|
| 0 to 2 mV | 65 | 679 | 873 |
| 2 to 4 mV | 487 | 312 | 127 |
| 4 to 6 mV | 363 | 9 | 0 |
| 6 to 8 mV | 62 | 0 | 0 |
| 8 to 10 mV | 16 | 0 | 0 |
| 10 to 12 mV | 1 | 0 | 0 |
| 12 to 14 mV | 3 | 0 | 0 |
| above 14 mV | 3 | 0 | 0 |

The seven parts outside the window at ss_cold:

| seed | CTRL | SEL | reading at trim | worst error | error at 25 C | max minus min |
|---|---|---|---|---|---|---|
| 770 | 29 | 0 | 264.1 mV | 15.58 mV | 13.56 mV | 7.06 mV |
| 533 | 30 | 0 | 262.5 mV | 14.79 mV | 13.01 mV | 6.35 mV |
| 93 | 29 | 0 | 262.4 mV | 14.78 mV | 12.46 mV | 7.59 mV |
| 487 | 30 | 0 | 262.0 mV | 13.82 mV | 11.78 mV | 7.09 mV |
| 778 | 27 | 0 | 262.5 mV | 13.53 mV | 11.18 mV | 8.24 mV |
| 578 | 31 | 0 | 261.7 mV | 12.29 mV | 11.22 mV | 4.94 mV |
| 614 | 27 | 0 | 259.6 mV | 10.75 mV | 8.96 mV | 6.92 mV |

Every one of them reads above 250 mV at SEL 0, so the level trim has run out of range. At ss the
core sits high (the nominal part trims to SEL 5), and 52 parts (5.2 %) land on SEL 0. The other
45 at SEL 0 still end inside the window. The top of the SEL range and both ends of CTRL have room
at tt and ff_hot, where the nearest part is 10 codes from an end.

The histogram is doc/plots/population.png, drawn by doc/plots/population.py from the same run.

## Against the 40-part transistor yields

The transistor yields are the trim bench on 40 mismatch parts (schematic blocks, extracted
string). The default draw is CI's, and draws 2 and 3 are recorded in doc/notes/yield-draws.md.

| corner | transistors, 40 parts | model, 1,000 parts |
|---|---|---|
| ss_cold | 40, 39 and 40 of 40 on three draws (119 of 120); worst 6.98, 10.07 and 6.49 mV; CTRL 16 to 31, SEL 0 to 13; the one miss at CTRL 31 and SEL 0 | 993 of 1,000; 99th percentile 9.24 mV; CTRL 12 to 31, SEL 0 to 17; every miss at SEL 0 |
| tt | not run (the specification judges yield at ss and ff) | 1,000 of 1,000 |
| ff_hot | 40 of 40 on three draws; worst 3.48, 4.25 and 3.98 mV; SEL 28 to 47; CTRL 6 to 12 on draws 2 and 3 | 1,000 of 1,000; largest 3.68 mV; CTRL 6 to 10, SEL 28 to 46 |

Where they agree: the share within the window at ss_cold (99.2 % against 99.3 %), the way a part
fails there (out of SEL range at the bottom), and the code ranges.

Where they disagree:
- At ff_hot the model's largest error over 1,000 parts (3.68 mV) is below the worst transistor
  part of draw 2 (4.25 mV, one of 40), and the model's CTRL spread is narrower (6 to 10 against
  6 to 12 on draws 2 and 3). The model draws no mismatch in the mux devices, the n-well junctions or the switch
  drivers, which weigh most at 70 C, where the leakage is largest. Its ff tail is likely
  optimistic.
- The stack offset sigma rests on 10 parts, so it is known only to about 25 %.
- The model row checks the nominal part only. A mismatch part of the model has not been compared
  with the same part in transistors, because the model's draw and signoff's mismatch draw are
  independent.

The ss_cold margin is listed in signoff/pending (sel_centring), and this run is one more case of
it.
