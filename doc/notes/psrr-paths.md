# Supply rejection by path

The psrr bench (benches/psrr.sp) runs an operating point and an AC sweep from 1 to 100 Hz at
CTRL 0, 16 and 31 against SEL 0, 32 and 63 of range 0 and SEL 24, 40 and 63 of range 1, at
0.6 V. psrr_db is the worst of the 18 readings at 10 Hz, and psrr_ctrl, psrr_sel and psrr_range
name the pair. A selection error over 1 mV at any pair withholds every figure.

At the worst pair the bench then puts the 10 Hz ripple on one block's supply at a time. The deck
includes benches/psrr_paths.spice instead of the fixture. It is written by benches/psrr_paths.py
from the top level and the fixture, with the supply pins of the current source, the mux and the
assist on ports of their own (vdd_source, vdd_mux, vdd_assist). Each CTRL driver of the fixture
follows vdd_source and each SEL and RANGE driver follows vdd_mux, so a block's pins belong to
its path. The generator fails if a leaf or driver it expects is missing, if any other line sits
on vdd, or if joining the ports again does not give the top level back line for line. The deck
joins each port to vdd through a 0 V source, so the macro is driven as on its pin when only
Vsupply carries the ripple.

| figure | meaning |
|---|---|
| psrr_path_NAME_db | that path's 10 Hz output at vref, in dB below the ripple |
| psrr_path_NAME_share_pct | the part of that output in phase with the macro's, over the macro's; the three supply paths add up to 100 % |
| psrr_path_sum_error_pct | the sum of the three supply paths against the macro's own run; above 0.1 % the bench fails |
| psrr_path_macro_db | the macro at the worst pair run again; more than 0.01 dB from the sweep fails the bench |

The readout buffer has no pin on vdd. In the application vdd_trim, trim_en and ibias sit at
0 V, and only its input pair's gate over the floating tail hangs on vref. Its path (buffer_input)
is measured with the same ripple on vdd_trim and trim_en at their 0 V level, which is what a
ripple on the board's trim ground would put on vref. It is printed against the macro's output
and stays out of the sum.

## Check against the plain top level

Before the rails, the nine range 0 pairs of the split copy at ss_cold (build/psrr_paths_ss)
agree with the previous deck on benches/fixture.spice (build/psrr_base_ss) within 0.003 dB at
every pair (17.636 against 17.638 dB at the worst). The three paths sum to the macro within
1e-13 % at every corner, since all runs share one operating point.

## Before the rails

`signoff sim signoff/terpico.toml psrr --corner C --samples 0`, schematic blocks with the
drawn string extracted, on the branch before the mux rails were merged:

| corner | run | worst pair | psrr_db | source | mux | assist | buffer input |
|---|---|---|---|---|---|---|---|
| tt | build/psrr_paths_tt | range 1, CTRL 31, SEL 63 | 22.3 | 63.7 dB, -0.8 % | 22.2 dB, 100.8 % | 145 dB | 65.8 dB |
| ss_cold | build/psrr_paths_ss | range 0, CTRL 0, SEL 63 | 17.6 | 56.1 dB, 1.1 % | 17.7 dB, 98.9 % | 202 dB | 67.6 dB |
| ff_hot | build/psrr_paths_ff | range 0, CTRL 0, SEL 63 | 47.5 | 52.3 dB, 33.7 % | 49.3 dB, 66.3 % | 157 dB | 77.9 dB |

At ss_cold the loss is the mux's, as the design review found (M0). Range 1, which the previous
bench did not cover, also missed at tt (22.3 dB at 10 Hz and 8.0 dB at 1 Hz).

## After the rails

The same runs after the merge of the mux rails (main at 292af4d), with the start-up assist
unchanged:

| corner | run | worst pair | psrr_db | 1 Hz | source | mux | assist | buffer input |
|---|---|---|---|---|---|---|---|---|
| tt | build/rails_psrr_tt | range 1, CTRL 31, SEL 63 | 32.2 | 18.3 | 67.4 dB, -1.6 % | 32.1 dB, 101.6 % | 142 dB | 65.8 dB |
| ss_cold | build/rails_psrr_ss | range 0, CTRL 31, SEL 63 | 40.9 | 41.5 | 45.2 dB, 51.8 % | 45.6 dB, 48.2 % | 192 dB | 68.1 dB |
| ff_hot | build/rails_psrr_ff | range 0, CTRL 0, SEL 63 | 52.2 | 52.2 | 52.3 dB, 99.0 % | 89.7 dB, 1.0 % | 154 dB | 75.3 dB |

The locked 30 dB is met at every corner. The 36 dB aim is met at ss_cold and ff_hot and missed
at tt by the pair in the table. The next pair at tt is range 0, CTRL 31, SEL 32 at 37.5 dB.

## The remaining loss at tt

At tt the worst pair's output comes through the mux, and its rejection falls towards low
frequency (18.3 dB at 1 Hz), so the path is a conductance into the tap, not a capacitance. It
grows with CTRL: range 1 SEL 63 reads 63.9, 40.2 and 32.2 dB at CTRL 0, 16 and 31. We ran the
worst pair's operating point and a 10 Hz point on a copy of the run's deck (build/diag_psrr_tt):

| CTRL | n0 | rail0 | rail0 ripple over vdd's, 10 Hz |
|---|---|---|---|
| 0 | 308 mV | 523 mV | 0.04 |
| 16 | 390 mV | 578 mV | 0.46 |
| 31 | 419 mV | 589 mV | 0.66 |

At CTRL 31 rail0 is 11 mV under vdd, on its clamp, and carries two thirds of the ripple. vref
then moves 0.0245 of the ripple, while n0 moves 0.0052 and the string alone would put half of
that on n64. In the same copy, with the gate of the upper half's RANGE device (Xp7_0, W 1 um,
L 0.5 um, off at VSG = -0.17 V) on a quiet source at rail0's level, vref moved 0.0134 (37.5 dB),
and with its well quiet as well 0.0111 (39.1 dB). With that device at L 1.5 um, as the lower
half's RANGE device already is, the pair reads 38.6 dB, and n64 falls from 215.5 to 211.4 mV
against Vcore/2 = 209.4 mV, so the same device lifts range 1's top tap by about 4 mV at tt,
25 C. The rest enters through the other off gates on rail0 and through rail1.
