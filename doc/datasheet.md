# Terpico: picowatt 250 mV voltage reference on SKY130

Terpico is a MOS-only voltage reference hard macro for the always-on domain of a low-power radio
SoC. After a two-step production trim it holds 250 mV within 10 mV (or 125 mV within 6 mV on its
second range) from 0 to 70 C on a 0.6 to 1.8 V supply and draws 145 pW at 0.6 V and 25 C. It has no resistor, no bipolar device and no
clock. A native nMOS subthreshold source feeds two diode-connected pfet_01v8_lvt devices, and the
5-bit CTRL code sets the balance of their temperature coefficients. A string of 128 identical
diode-connected units divides the core node, and the 6-bit SEL code picks one of its upper 64
taps, so the level trim never moves the TC trim. A readout buffer on a separate trim supply lets
the tester read the output. The method follows "A Picowatt CMOS Voltage Reference Using
Independent TC and Output Level Calibrations" (IEEE TVLSI, 2025), Sections II and III.

Every figure below names the run that made it and says where it comes from:
- schematic: the blocks as transistor netlists with junction areas and estimated wire loads,
  with the tap string taken from its extracted layout (capacitance only);
- extracted: the drawn tap string alone, from its extraction;
- model: the Verilog-A model in models/terpico.va with parameters fitted at the corner.

The CI run is `.ci/run` on a clean clone of commit a301806 on 2026-12-25 (1680 s), which runs
`signoff run` on signoff/terpico.toml and signoff/tap_string.toml. Sign-off ends SIGNOFF OPEN,
because the rows listed under Limits are not met.

## Block diagram

```
 vdd ──┬──────────────────────────┐
       │ current_source            │
 ctrl ─┤ native units, CTRL[4:0]   │            vdd_trim  ibias  trim_en
       │                           │                 │      │      │
       └── core ──┬── diode_stack  │             ┌───┴──────┴──────┴──┐
                  │   (2 x pfet)   │   tap_mux   │  readout_buffer    │
                  └── tap_string ──┼── n0..n63 ──┤  vref ──►(+)       ├── vbuf
                      128 units    │   SEL[5:0]  │  unity-gain Miller │
                      to vss       │      │      └────────────────────┘
                                   │     tap ── startup_assist ── vref ── 2 pF cap_mim_m3_1 ── vss
```

The start-up assist copies the selected tap onto vref for a few seconds after power-up, then
isolates itself. The 2 pF MIM capacitor on vref is inside the macro.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | | core supply, 0.6 to 1.8 V |
| vss | ground | | ground and substrate |
| vref | output | vdd | reference, 2 pF on chip, at most 1 pF outside, no DC load |
| ctrl[4:0] | input | vdd | TC trim code, static, a 1 adds current |
| sel[5:0] | input | vdd | level trim code, static, 63 selects the core node |
| range | input | vdd | output range, static: 0 for 250 mV (SEL s selects tap n(63 - s)), 1 for 125 mV (n(127 - s), specified for SEL 24 to 63 only) |
| trim_en | input | vdd_trim | readout buffer enable, active high |
| vdd_trim | supply | | 1.8 V ±10 % on the tester, 0 V in the application |
| ibias | input | vdd_trim | 1 uA drawn out of the pin by the tester |
| vbuf | output | vdd_trim | buffer output to the tester, 20 pF load; the buffer is compensated for that load and oscillates with a light one |

## Operating conditions

| quantity | range |
|---|---|
| vdd | 0.6 to 1.8 V |
| junction temperature | 0 to 70 C |
| vref load | at most 1 pF, no DC path (a gate) |
| vdd_trim, trim_en, ibias | 0 V in the application |
| vdd_trim on the tester | 1.62 to 1.98 V |
| ibias on the tester | 1 uA out of the pin |
| ctrl, sel | static, driven from the vdd domain, 0 or vdd |

The process corners judged are tt (0.6 V, 25 C), ss_cold (0.6 V, 0 C, high R and C) and ff_hot
(1.8 V, 70 C, low R and C). Rows that name a supply or temperature override the corner's own.

## Characteristics

Each row of the specification at each corner, from the CI run (schematic blocks, the tap string
from its extraction). A row that the specification sets at one corner only is marked "not
judged" at the others.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| power, 0.6 V, 25 C, buffer off, trimmed | at most 300 pW | 145.5 pW | not judged | not judged | schematic |
| output max minus min after TC trim, 0 to 70 C, 0.6 V | at most 6 mV | 1.01 mV | 2.39 mV | 0.36 mV | schematic |
| yield, 40 mismatch parts trimmed through the buffer | at least 38 of 40 | not judged | 40 of 40 | 40 of 40 | schematic |
| line sensitivity, 0.6 to 1.8 V, 25 C | at most 1 %/V | 0.42 %/V | 0.43 %/V | 0.52 %/V | schematic |
| PSRR at 10 Hz, worst of 18 code pairs over both ranges | at least 30 dB | 37.4 dB | not measured (40.9 dB on the form before the output's drain balance) | 52.2 dB | schematic |
| start-up to 5 %, 1 ms ramp to 0.6 V, 1 pF, SEL 0 | at most 15 s | not judged | 6.30 s | not judged | schematic |
| buffer phase margin into 20 pF | at least 55 deg | 71.8 deg | 77.5 deg | 65.5 deg | schematic |
| buffer offset sigma, 250 mV input, 40 parts | at most 1.5 mV | 0.42 mV | not judged | not judged | schematic |
| string current over core current, 70 C | at most 0.1 | not judged | not judged | 0.077 | schematic |
| trimmed output at 25 C, nominal part | within 2 mV | 1.33 mV | not judged | not judged | schematic |
| worst error from 250 mV after trim, 0 to 70 C, nominal part | at most 10 mV | 2.27 mV | 1.23 mV | 0.57 mV | schematic |
| model against transistors, 0 to 70 C, nine CTRL, SEL and RANGE sets | within 1 mV | 0.13 mV | 0.80 mV | 0.28 mV | model against schematic |
| range 1: trimmed output at 25 C | within 2 mV | 0.65 mV | not judged | not judged | schematic |
| range 1: worst error from 125 mV after trim, 0 to 70 C | at most 6 mV | 0.65 mV | 1.99 mV | 1.39 mV | schematic |
| output noise, 0.1 Hz to 1 kHz, worst of nine code pairs (stretch) | at most 80 uV rms | 37.3 uV | 18.2 uV | 42.1 uV | schematic, .noise |
| max minus min after trim (stretch) | at most 3 mV | 1.01 mV | 2.39 mV | 0.36 mV | schematic |

The string's own row (signoff/tap_string.toml, extracted): the worst tap against ideal division
at 70 C stays far inside 1450 uV at every corner (SIGNOFF PASS).

The nominal part trims to CTRL 12, SEL 20 and range 1 SEL 41 at tt, CTRL 12, SEL 8 and 35 at
ss_cold and CTRL 8, SEL 38 and 51 at ff_hot (trim bench, read through the buffer). Start-up at
ss, 0 C takes 2.3 to 7.8 s to 5 % at the codes of both ranges after a ramp to 0.6 or 1.8 V, and
a dip from 1.8 V to 0.3 V does not take vref out of 5 %. After RANGE rises the tester waits at
most 9.5 s (SEL 63, ss, 25 C).

## Supply current

Current drawn from vdd by the nominal part at its trimmed codes, buffer off (vdd_trim at 0 V),
from the supply bench of the CI run (schematic). Most of it is the native source's current,
which follows the native's subthreshold current with temperature and process.

| temperature | tt, 0.6 V | tt, 1.8 V | ss, 0.6 V | ss, 1.8 V | ff, 0.6 V | ff, 1.8 V |
|---|---|---|---|---|---|---|
| 0 C | 48 pA | 55 pA | 12 pA | 20 pA | 203 pA | 212 pA |
| 10 C | 92 pA | 100 pA | 24 pA | 32 pA | 363 pA | 375 pA |
| 20 C | 169 pA | 178 pA | 46 pA | 55 pA | 620 pA | 637 pA |
| 30 C | 295 pA | 307 pA | 86 pA | 96 pA | 1019 pA | 1043 pA |
| 40 C | 497 pA | 512 pA | 153 pA | 165 pA | 1617 pA | 1653 pA |
| 50 C | 807 pA | 828 pA | 263 pA | 277 pA | 2489 pA | 2540 pA |
| 60 C | 1269 pA | 1299 pA | 436 pA | 453 pA | 3726 pA | 3797 pA |
| 70 C | 1941 pA | 1983 pA | 700 pA | 723 pA | 5436 pA | 5536 pA |

At tt and 25 C the macro draws 224 pA (134.7 pW at 0.6 V, trim bench). At ff and 70 C it draws
5.4 nA at 0.6 V, 24 times as much, and 10 nW at 1.8 V. Integrators who budget the sleep domain
must take the hot, fast figure, not the 25 C one.

## Trim

The tester trims each part in two steps through the readout buffer, with vdd at 0.6 V, vdd_trim
at 1.8 V, trim_en high and 1 uA drawn out of ibias.

1. TC step. Set SEL to 32. At 25 C read vbuf for every CTRL code from 0 to 31. At 65 C find by
   bisection the first code whose reading is not below its 25 C reading, and read the two codes
   on each side of it (five to seven codes in all). Keep the CTRL code with the smallest
   difference between the two readings. A tie goes to the code nearer 16, and a tie at equal
   distance to the lower code. Where the differences read do not rise with CTRL, read every
   code at 65 C and apply the same rule to all 32. The rule is the one of `make codes`, which
   accepts a table of just these readings.
2. Level step. At 25 C, with that CTRL and RANGE at 0, take the SEL code whose reading is
   nearest 250 mV. A tie goes to the lower code.
3. Second range. At 25 C, with the same CTRL and RANGE at 1, start at SEL (63 + s0)/2, where s0
   is the code of step 2, and walk one code at a time until two neighbouring codes bracket
   125 mV, never below SEL 24. Keep the nearer one; a tie goes to the lower code. Range 1's trim
   window is SEL 24 to 63: below SEL 24 its taps sit behind tens of TOhm of pMOS path, and the
   output there is not specified. Any core from 0.25 to 0.64 V reaches 125 mV inside the window.
4. Program CTRL and, for each range the product uses, its SEL code, bring trim_en low and remove
   vdd_trim and ibias.

The tester must wait 10 s after every change of CTRL, SEL, RANGE, temperature or trim_en
before it reads vbuf. vref settles through the selected tap, and a slow part at 25 C needs 7.9 s
after trim_en rises, 8.4 s after SEL steps from 32 to 16, 6.9 to 9.5 s after RANGE rises to
SEL 24, 40 or 63 and 9.2 s after it falls to come within 0.1 mV (settle bench, ss, 25 C, CI run,
schematic). A shorter wait leaves the 25 C readings lagging, which pushes the
TC step toward an end code. The buffer's offset cancels in the TC step and adds to the level
step (0.42 mV sigma).

The rule is in terpico/trim.py, and `make codes CSV=sweep.csv TARGET_MV=250` applies it to a
table of tester readings (header `temperature_c,range,ctrl,sel,mv`); `TARGET_MV=125` trims
range 1. The trim of a part takes 35 to 55
s of one core in simulation.

## Model

models/terpico.va is a Verilog-A model for OpenVAF with the macro's pins, continuous in time. It
holds the native source's current against temperature, body bias and CTRL, the two-diode stack,
the string's division with each node's n-well and mux leakage, the mux selection, the output
capacitance and the buffer's offset. Its parameters are fitted at each corner by the model bench
(benches/model.py) from block benches of the source, the stack, the string, one n-well junction
and the string with the mux hung from a forced core node. The instance parameter `seed` draws a
mismatch part (0 is the nominal part) with the spreads set by the model card.

The model row compares the model with the transistors from 0 to 70 C at CTRL 0, 16 and 31
against SEL 0, 32 and 63 at 0.6 V. Its worst difference is 0.13 mV at tt, 0.67 mV at ss_cold and
0.38 mV at ff_hot (CI run, model against schematic).

## Population

`make population` trims 1,000 model parts at each corner with the tester's rule, with mismatch
spreads taken from transistor runs of the blocks (doc/population.md, run of 2026-12-24, model).

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| parts within 10 mV, 0 to 70 C | 993 of 1,000 | 1,000 of 1,000 | 1,000 of 1,000 |
| worst error, median and 99th percentile | 3.76 and 9.24 mV | 1.57 and 3.95 mV | 1.09 and 3.16 mV |
| CTRL codes used | 12 to 31 | 8 to 17 | 6 to 10 |
| SEL codes used | 0 to 17 | 10 to 29 | 28 to 46 |

The seven misses at ss_cold all run out of SEL at code 0. The transistor yield on 40 parts is 40
of 40 at ss_cold and ff_hot in the CI run, and 39 of 40 on one of two more ss_cold draws.

## Curves

The curves come from `make plots` (runs kept under build/plots, drawn by doc/plots/datasheet.py)
and `make population` (doc/plots/population.py). The CI run and the plot runs use the same
netlists and benches.

![Trimmed vref from 0 to 70 C](plots/vref_trimmed.png)

vref of the nominal part at its trimmed codes at the three corners, 0.6 V (trim bench, schematic).

![Core voltage against temperature](plots/core_ctrl.png)

Core voltage from 0 to 70 C for five CTRL codes at each corner (core bench, schematic). CTRL
turns the core's slope from negative to positive, and the trim picks the code between.

![vref against SEL](plots/vref_sel.png)

vref against SEL at CTRL 12, tt, at 0, 25 and 70 C (model fitted at tt).

![PSRR against frequency](plots/psrr.png)

PSRR at vref at CTRL 16 and SEL 32 (psrr bench, schematic).

![Output noise density](plots/noise.png)

Output noise density at vref at CTRL 16 and SEL 32 (noise bench, .noise, schematic).

![Start-up at ss, 0 C](plots/startup.png)

vref after a 1 ms ramp to 0.6 V at ss, 0 C, CTRL 31, SEL 0, 1 pF outside (startup bench,
schematic).

![Trimmed model parts](plots/population.png)

Worst error of the trimmed model parts at the three corners (make population, model).

![Tap string layout](tap_string_layout.png)

The drawn tap string, 388 um by 2.24 um (layout/plot.py).

## Limits

The design misses these cases. Each stays listed in signoff/pending.

- Skewed corners. At the kit's sf corner the core has no TC zero within the CTRL range, and the
  trimmed part shows 28.5 mV max minus min and 99.9 mV worst error. At fs the core's TC zero lies
  at 67 mV and the worst error is 190 mV. The native nMOS and the lvt pMOS thresholds move in
  opposite directions there, and a native source cannot follow the pMOS shift (trim bench, sf
  and fs added to a copy of the configuration, schematic, doc/notes/skew-corners.md). The macro
  is specified at tt, ss and ff only.
- Junction leakage at 70 C. At ss, 70 C the string n-wells take 33.4 % of the string current out
  of the taps, and the mux pushes 110 % into them and takes 3.3 % out (leakage bench, CI run,
  schematic). The trimmed part therefore depends on the kit's junction model at the hot end:
  with the mux p+ leakage doubled its worst error at ss_cold is 13.96 mV in range 0 and 10.48 mV in
  range 1, against 10 and 6 mV.
- Tap steps. Over 20 mismatch parts at ss_cold the largest tap step is 1.93 to 3.49 times the
  mean step against 1.4. A larger unit would break the string share or the n-well leakage.
- Settling to 1 mV after power-up. At ss, 0 C vref is within 5 % in 2 to 8 s at every code, but
  it is still 1.5 to 5.8 mV from its final value 100 s later at every code except range 0 SEL 63
  (start-up bench, schematic, doc/notes/startup-excursion.md). The readout buffer's input-pair
  tail floats in the application and pulls vref for minutes.
- Range 1 below SEL 24 is not specified (see Pins and Trim).
- Range 1's line sensitivity is not measured; the supply bench sweeps range 0 at the nominal
  part's codes.
- PSRR at ss_cold. The psrr bench's operating points fall back at ss_cold on the final form, so
  the corner has no figure in the CI run (40.9 dB on the form before the output's drain balance).
- A second DC state at ff, 0 to 10 C, CTRL 0, with the select inverters low and vref at 107 mV,
  exists on the transistor netlist (doc/notes/model.md); power-up into it has not been simulated.
- The trim costs 71 s of one core a part at ss_cold in simulation, against the plan's 60 s.
