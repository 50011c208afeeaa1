# Terpico

Terpico is a picowatt, MOS-only 250 mV voltage reference hard macro on SKY130 for the always-on
sleep domain of a low-power radio SoC. A native nMOS subthreshold current source feeds two
stacked diode-connected pfet_01v8_lvt. The current's rise with temperature cancels the fall of
their gate-source voltages, and a 5-bit code (CTRL) sets that balance. A string of 128 identical
diode-connected units divides the core node exactly, and a 7-level pMOS tree picks one of its
taps: the 6-bit SEL code within a window of 64 taps, and the `range` pin the window (the upper
64 taps for 250 mV, the lower 64 for 125 mV), so the level trim never disturbs the TC trim. A PMOS-input
follower on a separate 1.8 V trim supply reads the output back on the tester. The method follows
"A Picowatt CMOS Voltage Reference Using Independent TC and Output Level Calibrations" (IEEE
TVLSI, 2025), Sections II and III.

```
 vdd ──┬──────────────────────────┐
       │ current_source            │
 ctrl ─┤ native units, CTRL[4:0]   │            vdd_trim  ibias  trim_en
       │                           │                 │      │      │
       └── core ──┬── diode_stack  │             ┌───┴──────┴──────┴──┐
                  │   (2 x pfet)   │   tap_mux   │  readout_buffer    │
                  └── tap_string ──┼── n0..n127 ─┤  vref ──►(+)       ├── vbuf
                      128 units    │ SEL, range  │  unity-gain Miller │
                      to vss       │      │      └────────────────────┘
                                   │     tap ── startup_assist ── vref ── 2 pF cap_mim_m3_1 ── vss
```

A start-up assist sits between the mux output and vref. For a few seconds after power-up
(at ss, 0 C) a pMOS follower copies the selected tap onto vref while the tap settles without
vref's load, then lets go, so the output does not wait for 3 pF to charge through TOhm.

Every block is a transistor netlist. The tap string is drawn in Magic and simulated from its
extraction. Several rows are still missed; they are listed below and in `signoff/pending`.

## Results

The figures come from `signoff run signoff/terpico.toml` as `.ci/run` ran it on a clean clone of
commit a301806, with an empty HOME, on 2026-12-25 (the CI run; wall time 1680 s, rc 0). The blocks are
transistor netlists with junction areas and estimated wire loads (schematic), and the tap string
is its extracted layout, capacitance only. The string's own row comes from `signoff run
signoff/tap_string.toml` in the same run, which ended SIGNOFF PASS. The macro's run ended
SIGNOFF OPEN: every row and fault it failed is on signoff/pending. The model row is the model
against the schematic.

| row | limit | figure | where | status |
|---|---|---|---|---|
| power, 0.6 V, 25 C, buffer off, trimmed | at most 300 pW | 145.5 pW | tt | met |
| output max minus min after TC trim, 0 to 70 C | at most 6 mV | 1.01, 2.39, 0.36 mV | tt, ss_cold, ff_hot | met |
| yield, 40 mismatch parts trimmed through the buffer | at least 38 of 40 | 40 of 40, 40 of 40 | ss_cold, ff_hot | met |
| line sensitivity, 0.6 to 1.8 V, 25 C | at most 1 %/V | 0.42, 0.43, 0.52 %/V | tt, ss_cold, ff_hot | met |
| PSRR at 10 Hz, worst of 18 code pairs over both ranges | at least 30 dB | 37.4 dB, no figure, 52.2 dB (40.9 dB at ss_cold on the form before the output's drain balance, build/r8_psrr_ss_cold) | tt, ss_cold, ff_hot | ss_cold not measured (its operating points fall back), pending |
| start-up to 5 %, 1 ms ramp, 1 pF, SEL 0 | at most 15 s | 6.30 s | ss_cold | met |
| buffer phase margin into 20 pF | at least 55 deg | 71.8, 77.5, 65.5 deg | tt, ss_cold, ff_hot | met |
| buffer offset sigma, 250 mV input | at most 1.5 mV | 0.42 mV | tt, 40 samples | met |
| string current over core current, 70 C | at most 0.1 | 0.077 | ff_hot | met |
| trimmed output at 25 C | within 2 mV | 1.33 mV | tt | met |
| worst error from 250 mV after trim, 0 to 70 C | at most 10 mV | 2.27, 1.23, 0.57 mV | tt, ss_cold, ff_hot | met |
| model against the transistors, nine CTRL, SEL and RANGE sets, 0 to 70 C | within 1 mV | 0.13, 0.80, 0.28 mV | tt, ss_cold, ff_hot | met |
| range 1: trimmed output at 25 C | within 2 mV | 0.65 mV | tt | met |
| range 1: worst error from 125 mV after trim, 0 to 70 C | at most 6 mV | 0.65, 1.99, 1.39 mV | tt, ss_cold, ff_hot | met |
| output noise, 0.1 Hz to 1 kHz, worst of nine code pairs (stretch) | at most 80 uV rms | 37.3, 18.2, 42.1 uV | tt, ss_cold, ff_hot | met |
| max minus min after trim (stretch) | at most 3 mV | 1.01, 2.39, 0.36 mV | tt, ss_cold, ff_hot | met |

Project rows of the same run:

| row | limit | figure | where | status |
|---|---|---|---|---|
| range 1 yield, 40 mismatch parts | at least 38 of 40 within 6 mV | 40 of 40, 40 of 40 | ss_cold, ff_hot | met |
| start-up, range 0 SEL 32 and 63, 0.6 V | at most 15 s | 4.58, 7.80 s | ss_cold | met |
| start-up after a ramp to 1.8 V, range 0 SEL 32 | at most 15 s | 6.73 s | ss_cold | met |
| start-up in range 1, SEL 24, 40 and 63, 0.6 V | at most 15 s | 2.32, 4.93, 6.21 s | ss_cold | met |
| start-up in range 1, SEL 24, 40 and 63, after a ramp to 1.8 V | at most 15 s | 3.28, 5.00, 6.16 s | ss_cold | met |
| back within 5 % after a dip from 1.8 V, range 1 SEL 63 | at most 15 s | 0 s (never left 5 %) | ss_cold | met |
| assist copy offset at release, 0.6 and 1.8 V, taps 0.125 to 0.47 V | within 2 % | 0.95 % | ss_cold | met |
| assist current after release | at most 1 pA | 0.015, 0.85 pA | tt, ff_hot | met |
| core slope at CTRL 0, negative | -5000 to 0 uV/K | -362, -429, -282 uV/K | tt, ss_cold, ff_hot | met |
| core slope at CTRL 31, positive | 0 to 5000 uV/K | 196, 55, 288 uV/K | tt, ss_cold, ff_hot | met |
| TC-zero code | 3 to 28 | 12.5, 23.7, 7.8 | tt, ss_cold, ff_hot | met |
| Vcore at the TC zero | 260 to 480 mV | 380, 458, 309 mV | tt, ss_cold, ff_hot | met |
| n-well leakage over the string current, 70 C | at most 1 % | 33.4, 0.45 % | ss_cold, ff_hot | missed at ss, pending |
| mux leakage out of the taps, 70 C | at most 1 % | 3.32, 0.31 % | ss_cold, ff_hot | missed at ss, pending |
| mux leakage into the taps, 70 C | at most 1 % | 110.2, 2.41 % | ss_cold, ff_hot | missed, pending |
| trimmed error with n-wells doubled, range 0 and range 1 | at most 10 and 6 mV | 7.04 and 5.85 mV at ss_cold, 0.57 and 1.35 mV at ff_hot | ss_cold, ff_hot | met |
| trimmed error with mux p+ doubled, range 0 and range 1 | at most 10 and 6 mV | 13.96 and 10.48 mV at ss_cold, 0.63 and 1.29 mV at ff_hot | ss_cold, ff_hot | missed at ss, pending |
| buffer offset, mean plus three sigma | at most 3.3 mV | 1.31 mV | tt, 40 samples | met |
| buffer offset sigma at 125 mV | at most 1.5 mV | 0.42 mV | tt, 40 samples | met |
| buffer phase margin at 125 mV | at least 55 deg | 72.4, 77.6, 67.3 deg | tt, ss_cold, ff_hot | met |
| buffer follower error, 0.1 to 0.48 V | at most 0.3 mV | 0.023 mV | ss_cold | met |
| vref current into the unpowered buffer, 70 C | at most 1 fA | 0 fA | ff_hot | met |
| vbuf settling after trim_en rises, after SEL 32 to 16 | at most 10 s | 7.93, 8.44 s | ss, 25 C | met |
| vbuf settling after RANGE rises to SEL 24, 40 and 63, after RANGE falls | at most 10 s | 6.92, 8.58, 9.51 s, 9.18 s | ss, 25 C | met |
| mux selection error, eight codes of range 0, two cores | at most 1450 uV | 4.61, 0.84, 65.4 uV (1.8 V at ff_hot) | tt, ss_cold, ff_hot | met |
| mux selection error, eight codes inside range 1's window, two cores | at most 1450 uV | 4.30, 11.8, 11.8 uV | tt, ss_cold, ff_hot | met |
| mux selection error at 1.8 V, range 0 SEL 0 and range 1 SEL 24 | at most 1450 uV | 0.70, 10.9 uV | ss_cold | met |
| mux selection error, range 1 SEL 63 at the CTRL 0 core, 1.8 V | at most 1450 uV | 2.26 uV | ff_hot | met |
| rail0 over n0, both ranges, both cores, 70 C | at least 100 mV | 169, 126, 254 mV at the corner's supply; 206, 172, 254 mV at 1.8 V | tt, ss_cold, ff_hot | met |
| rail0 over n0 at the fast corner, 0.6 and 1.8 V | at least 200 mV | 203.8, 254.1 mV | ff_hot | met |
| rail1 over n64, smallest and largest | 50 to 150 mV | 84 to 112 mV at every corner and supply (107 to 121 mV at ff_hot) | tt, ss_cold, ff_hot | met |
| largest tap step over mean step, 20 parts | at most 1.4 | 1.93 to 3.49 | ss_cold | missed, pending |
| string division at 70 C (signoff/tap_string.toml, extracted) | at most 1450 uV | met, SIGNOFF PASS | tt, ss_cold, ff_hot | met |

Other figures of the same run:
- Trimmed codes of the nominal part: CTRL 12, SEL 20 (range 0) and 41 (range 1) at tt; CTRL 12,
  SEL 8 and 35 at ss_cold; CTRL 8, SEL 38 and 51 at ff_hot. Range 1's trim window is SEL 24 to 63.
- A trimmed part (both ranges) took 71.3 s of one core at ss_cold and 46.8 s at ff_hot (means of
  the 40 yield parts, eight at a time with the rest of CI; slowest 92.9 and 64.2 s), and the
  nominal part 42.1 s at tt, against the 60 s of the plan (listed as trim_cpu). On the rails
  every cold operating point costs about four times the iterations of the tree on n0
  (doc/notes/operating-point.md).
- The drawn string is 388 um by 2.24 um (868.7 um2), with 120.9 fF of wiring capacitance.

The mux's rails, the review of the built form and the changes after it are in
doc/notes/mux-rails.md and doc/design_review.rst ("Review of the mux rails").

Recorded runs outside CI (schematic): the start-up excursions and the time to 1 mV at SEL 0, 32
and 63 of range 0 and SEL 24, 40 and 63 of range 1 (doc/notes/startup-excursion.md), the PSRR
share of each supply path (doc/notes/psrr-paths.md), the rail sizing probes and the review's
cases (doc/notes/mux-rails.md), the settling after a RANGE change (doc/notes/range-settle.md),
the yield on two more mismatch draws of the first range (doc/notes/yield-draws.md) and the corner
crossings (doc/notes/corner-crossings.md).

## Ports

| port | direction | domain | function |
|---|---|---|---|
| vdd | supply | | core supply, 0.6 to 1.8 V |
| vss | ground | | ground and substrate |
| vref | output | vdd | reference, 2 pF on chip, at most 1 pF outside, no DC load |
| ctrl[4:0] | input | vdd | TC trim code, static, 1 adds current |
| sel[5:0] | input | vdd | level trim code, static, 63 selects the core node |
| range | input | vdd | output range, static: 0 for 250 mV (SEL s selects tap n(63 - s)), 1 for 125 mV (n(127 - s)) |
| trim_en | input | vdd_trim | readout buffer enable, active high |
| vdd_trim | supply | | 1.8 V ±10 % on the tester, 0 V in the application |
| ibias | input | vdd_trim | 1 uA drawn out of the pin by the tester |
| vbuf | output | vdd_trim | buffer output to the tester, 20 pF load |

## Blocks

| file | contents |
|---|---|
| circuits/current_source.spice | 4 base and 31 switched nfet_05v0_nvt units (W 0.42 um, L 3.5 um), gate on source, each under its own pfet_01v8_hvt drain switch, and five switch drivers. Written by circuits/current_source.py |
| circuits/diode_stack.spice | two diode-connected pfet_01v8_lvt, W 2 um, L 4 um, bodies on their sources |
| circuits/tap_string.spice | 128 diode-connected pfet_01v8_lvt, W 1 um, L 0.5 um, each body on its own source. Written by circuits/tap_string.py. Drawn by layout/tap_string.tcl (128 units and two end dummies, each unit in its own 2.33 um2 n-well, 388 um by 2.2 um) and simulated from its extraction, capacitance only |
| circuits/tap_mux.spice | 7-level tree of pfet_01v8_lvt pass gates over all 128 taps (254 pass gates and dummies between the pairs, W 1 um, L 1.5 um where every tap below lies in n0 to n31 and on both RANGE devices, else 0.5 um). The upper half's wells sit on rail0, a native follower from n0 clamped by vdd; the lower half's on rail1, a follower of its own from n64; the lower RANGE device in a minimum well on the output. Each rail has a sink of four long native units in series. Fourteen select inverters on rail0 drive every gate of the tree, dummies included. Written by circuits/tap_mux.py |
| circuits/startup_assist.spice | timer (MIM charged by two lvt devices at VSG = 0), detector and latch, a pMOS follower pair at VSG = 0 (W 80 um, L 2 um) with a cascode on its source device and the cascode's bias replica, the follower's gate parked inside its own well after release, and the switches between tap, copy and vref (Smain with its well on vref) |
| circuits/readout_buffer.spice | PMOS-input two-stage Miller amplifier as a follower, biased from ibias, gated by trim_en |
| models/terpico.va | Verilog-A model of the whole macro for OpenVAF, continuous in time: the native source against temperature, body bias and CTRL, the two-diode stack, the string's division with each node's leakage, the mux selection, the output capacitance and the buffer's offset. Its parameters are fitted at each corner by the model bench, and the instance parameter `seed` draws a mismatch part |
| circuits/terpico.spice | top level: the leaves, the 2 pF output MIM, the 128 string n-well junctions (the kit's ps2nw model, sized from the drawn wells), the mux wells' 1 kOhm and junctions on rail0 and rail1, the lower RANGE device's well junction on the mux output, and the wire loads of the core node and vref. Written by circuits/terpico.py |

The drawn string (doc/tap_string_layout.png, made by layout/plot.py):

![tap string layout](doc/tap_string_layout.png)

The macro has no clocked or synthesised logic. CTRL, SEL, RANGE and trim_en are static pins
decoded by the mux tree and nineteen transistor-level inverters inside the analog blocks, so the logic
checks (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) have
nothing to judge.

## Deviations from the specification's description

- The core diodes are L = 4 um, not 0.35 um. In this kit a pfet_01v8_lvt at L = 0.35 um drops
  only about 20 mV at 200 pA, so the core would sit near 40 mV. The three attempts at 0.35 um
  are in doc/notes/core-diode-length.md. The native keeps its gate on its source, so the
  fallback of the plan (native gates on the stack's middle node) was not needed.
- The mux is built from pMOS pass gates only, with their wells and the high level of every gate
  on two rails that follow the string (rail0 from n0, rail1 from n64), each reaching its wells
  through the wells' own resistance (1 kOhm in the top level). The first cut, with transmission
  gates, let 10.8 pA of n+ junction leakage out of the taps at 70 C
  (doc/notes/tap_mux-first-cut.md), wells on vdd put junctions on the supply (design review S1),
  and wells on n0 under gates at vdd coupled the supply onto the core node (design review M0,
  doc/notes/mux-rails.md).
- Range 1 is specified from SEL 24 to 63 only. Below SEL 24 its taps (2 to 90 mV) sit behind
  tens of TOhm of pMOS path, and the output there is not specified; the trim rule never leaves
  the window. Any core from 0.25 to 0.64 V reaches 125 mV inside it.
- The string unit stays at W 1 um, L 0.5 um, short of the tap-step bound of the plan. A unit
  large enough for it either leaves the string share's window or makes its n-well leak more than
  the string carries at ss, 70 C (doc/notes/string-unit.md).
- The mux output reaches vref through the start-up assist rather than directly.

## Set-up

The project needs, on the PATH: `ngspice` (45), `magic` (8.3), `openvaf` (the OpenVAF
Verilog-A compiler), `signoff` (the sign-off command), `make`, `git` and Python 3.11 with pytest
and numpy (`requirements.txt`). `make plots` and `make population` also need matplotlib
(`doc/plots/requirements.txt`). The kit is sky130A under `$PDK_ROOT`.
`signoff` is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off.
The last clean-clone run (commit a301806, see Results) ended `SIGNOFF OPEN`, with every row it
missed listed in `signoff/pending`, so the macro is not signed off.

```
make typical      # the whole reference at 0.6 V, tt, trimmed and checked from 0 to 70 C
make test         # unit tests and signoff run on every configuration in signoff/
```

Other targets:

| target | what it runs |
|---|---|
| `make trim CORNER=ss SEED=17` | mismatch parts of draw 17 trimmed at a corner (tt, ss or ff); signoff's smallest mismatch run is two parts, and the nominal part runs beside them |
| `make yield CORNER=ss` | 40 mismatch parts trimmed at a corner |
| `make core` | the core bench at tt, ss and ff: Vcore against CTRL and temperature |
| `make codes CSV=sweep.csv TARGET_MV=250` | the trim rule on a tester's readings |
| `make population PARTS=1000` | fits the model at tt, ss_cold and ff_hot, takes the mismatch spreads from transistor runs of the blocks, trims PARTS model parts at each corner (recorded in doc/population.md, not part of CI) |
| `make plots` | the runs behind the datasheet's curves (kept under build/plots) and the PNG files in doc/plots/ |
| `make layout` | draws the tap string in Magic (build/layout/tap_string.gds) |
| `make extract` | draws, checks (DRC, LVS), extracts the string, runs signoff/tap_string.toml, then the string bench and the tt trim on the extraction |

## Trim

The tester trims through the readout buffer, with vdd_trim up, trim_en high and 1 uA drawn
out of ibias.

- TC step in range 0 at SEL = 32: keep the CTRL code whose readings at 25 and 65 C differ
  least. A tie goes to the code nearer 16, and an exact tie at equal distance to the lower code.
  Both ranges share this CTRL. The difference rises with CTRL, so the first code whose
  difference is not negative is found by bisection, and the two codes on each side of that
  crossing are read as well. Where the differences read do not rise by more than 1e-9 mV from
  one code to the next, every code is read and the rule is applied to all 32.
- Level step of range 0 at 25 C with that CTRL: take the SEL whose reading is nearest 250 mV.
  A tie goes to the lower code. The tester may bisect; the trim bench starts at the code that the
  TC step's reading at SEL 32 predicts, 250 (65 + 32)/reading - 65, and walks one code at a time
  until two neighbouring codes bracket 250 mV, which reads two to four codes.
- Level step of range 1 at 25 C, inside its window SEL 24 to 63: start at SEL (63 + s0)/2, where
  s0 is range 0's code, and walk one code at a time until two neighbouring codes bracket 125 mV.
  The nearer one is kept, and a tie goes to the lower code. The walk never reads below SEL 24,
  and `make codes` applies the same window.
- After every change of CTRL, SEL, RANGE, temperature or trim_en the tester must wait 10 s
  before reading. vref settles through the selected tap. A slow part at 25 C needs 7.9 s after
  trim_en rises, 8.4 s after SEL steps from 32 to 16, 6.9 to 9.5 s after RANGE rises to SEL 24,
  40 or 63 and 9.2 s after RANGE falls (settle bench, ss, 25 C, CI run, schematic). A faster wait
  leaves the readings lagging, which pushes the TC step toward an end code.

The trim bench bisects at both temperatures, reading both temperatures of a code in one sweep
from 25 to 65 C, and takes at most 14 readings in place of 64. A tester reads every CTRL code at 25 C first and then bisects at 65 C,
because a bisection at both temperatures would move the chuck at every step. That is about 38
waits in place of 64. The bisection chose the same CTRL as the full sweep of both temperatures
on 40 of 40 parts at ss_cold and 40 of 40 at ff_hot, at 0.6 V (bench tc_compare, blocks as
schematics and the string extracted, `signoff sim ... tc_compare --samples 40 -j 3` on 2026-12-25,
doc/notes/tc-bisection.md).

One module, `terpico/trim.py`, holds the rule. The trim bench imports it, and so does the
tester front end:

```
make codes CSV=sweep.csv TARGET_MV=250            # range 0
make codes CSV=sweep.csv TARGET_MV=125            # range 1
python3 -m terpico.codes --csv sweep.csv --target-mv 250
```

The CSV has the header `temperature_c,range,ctrl,sel,mv` and one row a reading, with the range
of each reading in its own column. The TC step needs range 0, SEL 32 at 25 C for every CTRL
code from 0 to 31, and at 65 C for the five to seven codes that its search visits, or for every
code where the search falls back to all 32. A level step needs 25 C readings of its range at
the chosen CTRL for the SEL codes that its search visits, and a full sweep of 0 to 63 covers
them. `TARGET_MV=125` trims range 1. Its CTRL still comes from range 0's TC readings, so the
file holds those too; from a table the range 1 search bisects, since every code is there to
read.

| output | meaning |
|---|---|
| range | range of the level step |
| ctrl_code | TC trim code |
| sel_code | level trim code |
| residual_mv | reading at both codes minus the target |
| tc_mv | 65 C minus 25 C reading at the chosen CTRL, SEL 32 |

A file with a bad header, field, code or temperature, or with one reading given twice with two
values, stops the command with a one-line message and exit status 1. So does a missing reading
that the search needs.

## Verification

signoff/terpico.toml includes the locked limits (signoff/terpico.limits.toml, an unchanged
copy) and names the benches.

| bench | kind | figures |
|---|---|---|
| trim | command (benches/trim.py), one ngspice session a part | ctrl_code, sel_code, tc_mv, error_mv, error_25c_mv, within, the same with range1_ for range 1, power_pw, string_ratio, tc_points, tc_bisected, cpu_s and its split by step |
| tc_compare | command (benches/trim.py --compare-tc), no row reads it | the bisected TC search and the full 32-code sweep on one part: both codes, tc_agree, the largest gap between their differences, the CPU of each |
| core | command (benches/core.py) | slope at CTRL 0, 16 and 31, 0 to 70 C spread, TC-zero code, Vcore there |
| supply | deck: trims the nominal part inside the deck by the tester's rule (read at vref), then sweeps vdd from 0.6 to 1.8 V, then temperature from 0 to 70 C at 0.6 and 1.8 V | line_pct_per_v, the codes used, supply current at each temperature |
| psrr | deck, AC at 10 Hz, worst of CTRL 0, 16, 31 against SEL 0, 32, 63 of range 0 and SEL 24, 40, 63 of range 1, on a generated copy of the top level whose leaves take vdd from ports of their own (benches/psrr_paths.py) | psrr_db and its codes and range; at the worst pair the output through each supply path (source, mux, assist) in dB and as a share, and the buffer's path from vdd_trim and trim_en |
| startup | deck, Gear integration, 1 ms ramp, 1 pF outside, CTRL 31, SEL 0 (other codes and range 1 in their rows); a slower or faster ramp and a dip to 0.3 V are parameters | settle_s, settle_1mv_s, the release instant and vref there, the excursions over and under the final value after release and during the pulse |
| assist_idle | deck, the assist alone with a tap behind 1 GOhm and 3 pF, 30 s transient | supply current after release |
| string | deck, the string alone from a 0.37 V core, mismatch parts | largest step over the mean step, worst tap against ideal division at 0 and 70 C |
| buffer_loop | deck, loop gain into 20 pF | phase_margin_deg |
| buffer_offset | deck, 250 mV input | offset_mv |
| noise | deck, .noise from 0.1 Hz to 1 kHz, worst of the nine code pairs | noise_uv and its codes |
| leakage | deck, 70 C, worst of the nine code pairs; unit currents from replicas (benches/replica_units.py), because the extracted string renumbers its devices | each leakage polarity over the string current |
| tap_mux | deck, the mux alone with its rails, wells and well junctions, taps from the corner's own core at CTRL 0 and 31 | selection error in range 0 and inside range 1's window, range 1 SEL 63 at the CTRL 0 core, rail0 over n0 and rail1 over n64 at every point, leakage of each polarity |
| settle | deck, slow part at 25 C, buffer on: trim_en rises, SEL steps from 32 to 16, RANGE rises with SEL at range1_sel (24, 40 or 63) and falls back | enable_s, step_s, range_up_s, range_down_s |
| trim_nwell2, trim_pplus2 | the trim bench with the string n-well or the mux p+ junctions doubled | as trim |
| model | command (benches/model.py): block benches at the corner (terpico/blocks.py) give the model's parameters (terpico/model.py), OpenVAF compiles models/terpico.va, and model and transistors are swept from 0 to 70 C at nine CTRL, SEL and RANGE sets | error_mv, each set's error and each side's spread (model_ and transistor_ figures), fit residuals |
| spread | deck, mismatch parts of the source, stack and string alone | ln-current sigma of a string unit and of a native unit, ln of the stack current at 0.4 V and its slope, for the population |

signoff/tap_string.toml (kind analog) holds the drawn string to the kit's DRC, to LVS against
circuits/tap_string.spice and to one row on the string alone (worst tap against ideal division at
70 C). Every deck bench runs benches/converged.py after it, which fails the run when any
operating point converged only by ngspice's transient fallback. Three planted faults are
signoff's [[fault]] entries: a swapped select line at one mux level (tests/faults/swapped_select.patch,
caught by the row mux_select), the mux inputs wired one string node down
(tests/faults/shifted_taps.patch, caught by the model row, because the model divides at the
tap that SEL names) and two neighbouring string n-wells merged (tests/faults/merged_nwell.patch,
caught by LVS).

The trim bench holds one part in one ngspice session and sets the codes by altering the pin
sources, so a mismatch part keeps its draw. The command benches take ngspice's XSPICE path for
DC sweeps (one digital pull-up on a node of its own), because in the kit's HSPICE mode every
sweep point otherwise starts cold and ends in gmin stepping, and a cold start goes straight to
gmin stepping with a factor of 3 from a guess of the mux rails, since otherwise the stepping pulls
rail0 down with n0 and turns on every gate of the tree (doc/notes/operating-point.md). The
tap_mux and psrr decks also go straight to gmin stepping. Every read also checks that
the start-up assist is released. It reads its first point again at the end and
fails if it moved by more than 1 uV. Every read starts from a sentinel, and any error, abort or
transient fallback of an operating point stops the bench with a non-zero exit.

Design failures and their fixes are in doc/notes/, and the review of the plan in
doc/design_review.rst.
