# Operating points of the 128-tap tree

Every operating point of the macro on the real string, and every point of every DC sweep, ended
in dynamic gmin stepping. A point cost about 330 Newton iterations at tt and up to 1300 at ss, so
a trimmed part cost 107 s of one core at tt and 321 s at ss_cold (build/base_trim_tt and
build/base_trim_ss, `signoff sim signoff/terpico.toml trim --corner tt|ss_cold --samples 0`, 2026-12-25,
schematic blocks, extracted string).

## Cause

Two things meet here.

- The kit runs ngspice in its HSPICE mode (`set ngbehavior=hsa` in the kit's init file and in
  every deck's `.spiceinit`), which the kit needs for its nf and W handling and its `scale`.
  In that mode ngspice starts every point of a DC sweep from a cold start, with the junction
  guesses of each device, instead of from the previous point's solution. A sweep of a source
  that changes nothing therefore costs as much as the same number of separate operating points.
- From a cold start, plain Newton does not settle the tree, so each cold start ends in gmin
  stepping.

The first was found by counting iterations (`rusage totiter`) on a chain of eight pass devices
and on cut-down trees, with each compatibility mode in `.spiceinit`:

| deck, mode | operating point | 10-point DC sweep |
|---|---|---|
| chain of 8 pass devices, hsa or hs | 16 | 160 |
| the same chain, a, ps, lt, ki or spe | 16 | 34 |
| tree cut to 3 levels, taps on ideal sources, hsa | 61 | 610 |

The second was narrowed on copies of the tree with every tap on an ideal source (build/op_exp,
`.control` decks, one op and a 4-point sweep of a source that changes nothing):

| copy | gmin stepping |
|---|---|
| the whole tree on the real string, core forced at 0.38 V | every point |
| taps on ideal sources, string n-well diodes removed, or their series resistance removed | every point |
| tree cut to 1, 2 or 3 levels | none (61 iterations a point at 3 levels) |
| tree cut to 4 levels | every point |
| 4 levels over taps n16 to n47 only | every point |
| 4 levels over n0 to n31, n32 to n63, n24 to n39 or the lower half | none |
| 4 levels with every dummy removed | none |
| the whole tree with every dummy removed | every point |
| reltol 1e-2, vntol 1e-3, abstol 1e-6, gmin 1e-12 | every point |
| pivrel 0.01 to 0.99, pivtol 1e-30 | every point |

So the cold Newton fails once the tree reaches four levels with the dummies that join its
subtrees, and no tolerance or pivoting setting moves it. We could not read which node fails:
the operating point's only per-node report is printed when every aid, the transient fallback
included, has failed, and with the aids switched off (`gminsteps=0 srcsteps=0`, `optran` with a
zero step) it listed every node at 0 V. The instance that ngspice names when the transient
fallback fails (`d.xdut.dwell22`, a string n-well diode) is not the cause either, because the
tree on ideal taps without any diode steps just the same.

## What the stepping path did to the answer

The default path spends 100 plain Newton iterations and then steps. At ss, 25 C (SEL 32, buffer
on, CTRL 0 to 9) its answer for vbuf sat 0.08 to 0.15 mV below the answer of eight other paths
(no plain Newton first, gmin factors from 10 to 1000, reltol 1e-4 and 1e-5), which agree with each
other within 5 uV. The end state of the failed Newton biases the stepped answer. The cold paths
also showed a second DC state: with reltol 1e-6 the stepping ended with the start-up assist in its
pulse state (timer at 10 mV, n31 above n0), which is a solution of the DC equations but not the
state of a powered part.

## Attempts

1. Straight to gmin stepping (`noopiter`) with a larger gmin factor. On a 10-point CTRL sweep at
   ss, 25 C the iterations fell from 13033 to 4075 with a factor of 100, and the part from 321
   to 144 s at ss_cold (build/g100_trim_ss). The best factor is not the same at every corner: at
   tt the same sweep took 3261 iterations with the default factor of 10 and 8337 with 100, and
   the part stayed at 104 s (build/g100_trim_tt). Kept for the cold starts that remain, because it
   removes the biased path, but not enough alone.
2. Warm starts. ngspice takes a DC sweep through XSPICE's event-driven path when the circuit holds
   any event-driven instance, and that path starts each point from the previous one, in HSPICE
   mode too. One digital pull-up on a node of its own, which touches no analog node, is enough.
   A 15-point temperature sweep fell from 10406 to 1069 iterations at tt and from 14920 to 739 at
   ss, with every point but the first continued, and the values agree with the cold ones within
   the 25 uV that reltol 1e-4 allows (0.5 uV at tt). A CTRL sweep continues only about half of its
   points, where a carry changes several groups at once. The part, still reading all 32 codes at
   both temperatures, fell to 30.6 s at tt and 41.8 s at ss_cold (build/ev_trim_tt,
   build/ev_trim_ss), and the model bench at tt from 587 to 78 s of CPU (9.8 to 1.8 minutes of wall
   time, build/ev_model_tt).

3. The gmin factor with warm starts. With a factor of 100 the model's divider block at ss, 0 C
   met a singular matrix at xassist.hold during stepping (build/ev_model_ss_cold). The stepping
   recovered, but the session fails a run on that warning, and we keep that rule. With the default
   factor of 10 the cold starts at ss cost twice as much (part 88.2 s, build/g10_trim_ss). A factor
   of 30 ran every bench without a warning:

| factor 30, warm starts, full 32-code TC sweep | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim cpu_s (tc_step, level0, level1, check, reread) | 19.2 (10.6, 4.0, 1.1, 1.6, 0.7) | 43.6 (29.6, 5.3, 1.9, 4.8, 0.9) | 18.1 (8.0, 4.4, 1.6, 2.0, 1.0) |
| trim cpu_s before | 107.4 | 320.9 | 127.7 |
| model bench cpu_s | 65.2 | 66.5 | 48.4 |
| model bench cpu_s before | 587.1 (tt) | | |

   Runs: build/trim_CORNER and build/model_CORNER of a copy of the tree with the factor at 30,
   `signoff sim signoff/terpico.toml trim|model --corner CORNER --samples 0`, 2026-12-25. The
   model bench at tt took 9.8 minutes of wall time before and 1.8 minutes after.

The trimmed codes did not move at any corner. Against the runs before, tc_mv moved by 11 to
21 uV, error_mv and the range 1 figures by at most 1 uV, the string share not at all, and the
model row by 0.5 uV at tt and not at all at ff_hot (1.967 against 2.02 mV at ss_cold, where it is
still missed). The factors we tried moved tc_mv at ss_cold over 35 uV (3.650 to 3.684 mV), which
is the solver noise of that figure at reltol 1e-4.

## Fix

terpico/spice.py holds the three lines (`noopiter`, `gminfactor=30` and the pull-up), and every
command-bench deck with the tree includes them: the macro in terpico/bench.py and the model's
divider block. The deck benches are unchanged.

## The tap_mux deck on the rails

With the tree on rail0 and rail1, the tap_mux deck met the transient fallback at ss, 0 C, both at
0.6 and at 1.8 V (build/r1_mux_ss_cold). The failing point is the operating point at CTRL 31 that
follows the code sweep at CTRL 0. Plain Newton from the sweep's last state fails, then dynamic and
true gmin stepping and source stepping fail from where it stopped, and the transient fallback
leaves the core node at 198 mV against 472 mV. Every figure of that run after the point is wrong
(rail margins of -117 to -227 mV, selection errors of 0.1 to 0.2 V). A fresh deck with the same
operating point alone converges by dynamic gmin stepping.

On a copy of that deck (/tmp, not kept), the order of the code sweep (0 to 63 or 63 to 0) and a
single sink device in place of the stack of four both still fell back. `.option noopiter
gminfactor=30`, the setting the command benches already use, converged to 471.7 mV at the
first try. The tree's select inverters now run on rail0, a node held by a follower at picoamps,
so every gate of the tree moves with it during a Newton step, where before it sat on vdd.

Fix: the tap_mux deck carries `.option noopiter gminfactor=30`.

## Trim CPU on the rails

The first trims on the rails cost 105.4 s at tt, 136.9 s at ss_cold and 98.4 s at ff_hot for the
nominal part (build/r2_trim_CORNER), against 16.6 to 27.6 s before, and the 40-part draw at
ss_cold averaged 69 s (slowest 173 s, build/r2_yield_ss). Every read of the trim bench starts a new
analysis, and the first point of an analysis is a cold operating point.

`rusage totiter` on copies of the trim deck (/tmp, not kept), tt, a read at SEL 20, 21 and 22 and
one CTRL read:

| deck | iterations per SEL read |
|---|---|
| tree before the rails (wells on n0, inverters on vdd) | 410 to 650 |
| rails as built | 1950 to 2210 |
| rail0 and rail1 on ideal fixed sources | 520 to 2020 |
| rail0 alone on an ideal fixed source | 520 to 590 |
| rail1 alone on an ideal fixed source | 1300 to 2150 |
| sinks of 233 pA or 36 pA in place of 9 pA | 880 to 2800 |
| rails on ideal sources that follow n0 | transient fallback |
| a guess (`.nodeset`) of rail0, well0, rail1 and well1 | 690 to 860 |

Cause: dynamic gmin stepping starts with a large conductance on every node. The core node n0
falls to near 0 V under it, rail0 follows n0, the select inverters on rail0 lose their supply, and
every gate of the tree turns on, so the stepping has to undo a tree that joins all the taps. The
rail's stiffness does not matter (the larger sinks did not help); its dependence on n0 does.

Other attempts on the same decks: a sweep of the SEL code in one analysis (each point fell back
to gmin stepping, 2000 iterations a code), the same with the bits ramped between codes (3260 a
code), `itl2=1000` (no change), `gminsteps=0` and KLU (transient fallback). The gmin factor
gave, on the trim bench with the guess (single runs, 2026-12-25, shared machine):

| gmin factor | tt cpu_s | ss_cold cpu_s | codes and figures |
|---|---|---|---|
| 30 | 66.6 | 80.7 | CTRL 12, SEL 20 and 41 at tt; CTRL 13, SEL 8 and 35 at ss_cold |
| 10 | 60.3 | 73.3 | the same |
| 3 | 52.9 | 72.1 | the same, tc_mv and error_mv within 4.3 uV |

Fixes: the macro deck carries the rail guess (terpico/bench.py), the command benches step gmin by
3, and the range 0 level step walks from the code that the TC step's reading at SEL 32 predicts,
as range 1 already does (level step at tt from 23.6 to 7.4 s).

## The psrr deck at ss_cold

Each code pair of the psrr deck takes two cold operating points (the `op` and the AC sweep's
own). On the rails with the output's drain balance, the clean-clone CI run of fb1851a met the
transient fallback at six of them at ss_cold (range 1, CTRL 16, SEL 24), so the corner gave no
figure. The same deck before the drain balance had none with `noopiter gminfactor=3` and the rail
guess (build/r8_psrr_ss_cold, 40.9 dB). On copies of the final form, at ss_cold: gmin factors of
10 (2 fallbacks) and 30 (4), factor 3 without the guess (6), and factor 3 with XSPICE's DC path
added, with and without the guess (6 each). The row stays listed until the deck's operating
points are found without the fallback.
