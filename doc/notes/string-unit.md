# String unit against the tap-step bound

The error budget bounds the largest tap step beside the target at 1.4 times the mean step. The string bench (benches/string.sp) prints the largest of the 63 steps between the selectable taps over their mean. With the present unit (pfet_01v8_lvt, W 1 um, L 0.5 um) twenty mismatch parts at ss_cold give 2.05 to 3.57 (`signoff sim signoff/terpico.toml string --corner ss_cold --samples 20`, schematic string of the time). The row string_step stays listed with that figure.

A unit works at VSG near zero, so its conductance carries exp(-dVth / (n VT)) and each step carries the unit's threshold mismatch. The bound needs about nine times the gate area. In this kit the lvt current per square also falls steeply with L, so a larger unit at the same W/L carries far less current, and a larger unit at the same current needs a much larger W.

Attempts, each a copy of the string in build/probe run with the string bench at ss_cold (20 mismatch parts) and at ff_hot (nominal), core held at 0.37 V:

| attempt | unit | largest step over mean, ss_cold | string current at ff, 70 C | result |
|---|---|---|---|---|
| present | lvt W 1, L 0.5 | 2.05 to 3.57 | 501 pA | share 0.077 |
| 1 | lvt W 3, L 1.5 (nine times the area, same W/L) | 1.00 to 1.59, 7 of 20 over 1.4 | 68.7 pA | share near 0.011, string n-well leakage at ss, 70 C near six times the string current |
| 2 | lvt W 10, L 1 (same current as now, 20 times the area) | 1.00 to 1.36, but 11 of 20 operating points fell back to the transient solution | 221 pA | each n-well about eight times larger, so at ss, 70 C the wells would leak about twice the string current |
| 3 | pfet_01v8 W 9, L 0.5 (nine times the area, higher threshold) | 1.01 to 1.04, every operating point fell back | 0.044 pA | far below the share's floor, and the string stops dividing at ss |

The string-share row sets the string current at ff, 70 C, and the n-well leakage grows with the unit's well. Every unit that meets the step bound either leaves the share's window or makes the wells leak more than the string carries at ss, 70 C, where the trimmed rows (tc, function, yield) already spend most of their margin. So the unit stays at W 1 um, L 0.5 um, and the step bound stays open. The yield rows meet their limits with this unit.

## Centring Vcore

The nominal part trims to SEL 5 at ss_cold and SEL 38 at ff_hot (trim bench, schematic). The plan asks for four sigma of the SEL spread on each side. One attempt: the stack diodes at W 3.5 um instead of 2 um (L 4 um) to lower Vcore. The core bench (`signoff sim signoff/terpico.toml core --corner tt,ss_cold,ff_hot --at vdd=0.6`) then put the TC zero at CTRL 24.3 at tt and beyond CTRL 31 at ss (slope -77 uV/K at CTRL 31), and Vcore at the TC zero rose to 390 mV at tt. The zero-TC core voltage follows the devices' threshold terms, not their width, so the stack was put back.

Two more attempts changed the diodes' length at W 2 um (copies in build/, same core bench):

| stack | TC zero at tt, ss, ff (CTRL) | Vcore at the zero, tt, ss, ff |
|---|---|---|
| L 4 um (built) | 12.6, 23.7, 7.8 | 380, 458, 309 mV |
| L 2 um | 28.5, none in range, 18.0 | 371, -, 298 mV |
| L 8 um | 7.3, 14.5, 4.2 | 414, 491, 342 mV |

Shorter diodes lower Vcore, but only by about 10 mV at L 2 um, and they need more current for the TC zero, which pushes the ss zero past CTRL 31. Centring needs about 36 mV lower at both ss and ff. Moving the zero back would take a larger base group in the source, and the ss to ff current ratio then no longer fits the 2.5 : 1 CTRL span with margin. That is a redesign of the core, so the centring stays listed (sel_centring).

The yield on CI's draw and on draw 2 at ss_cold shows the cost: the SEL codes used spread with a sigma of 2.7 to 2.8 codes, the nominal part sits at SEL 5, and one part of draw 2 ran out at SEL 0 (note yield-draws).
