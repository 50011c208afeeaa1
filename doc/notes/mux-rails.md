# Mux rails

The tree's n-wells and the high level of its gates sat on n0 under gates at vdd, which coupled
the supply onto the core node (PSRR 17.6 dB at ss_cold, note psrr-core-node). They now sit on two
rails that follow the string, as the plan's "Mux rails" section has them.

## Form as built

| node | made by | carries |
|---|---|---|
| rail0 | native follower nfet_05v0_nvt W 40 L 1, gate n0, drain vdd; sink of four native units W 0.42 L 20 in series, gates on vss | well0 (upper half and its RANGE device) through Rwell0 1 kOhm; supply of the 14 select inverters; gates of every dummy |
| rail1 | native follower W 1 L 4, gate n64, drain vdd; the same sink | well1 (lower half) through Rwell1 1 kOhm |
| tap | the mux output | the minimum well of the lower RANGE device (Xp7_1, L 1.5) |

Every SEL and RANGE bit goes through two inverters on rail0, so every gate of the tree swings
from 0 to rail0. No dummy joins the two halves, since their wells are apart. The top level holds
the 1 kOhm and the wells' diodes to the substrate (Dwell_rail0, Dwell_rail1, Dwell_range1).

## Sizing

The follower and sink sizes come from probe decks of the two followers alone (gate on a forced
n0, n64 at half of it, a 300 um2 well diode on each rail), at 1.8 V so that neither rail clamps:

| sink | rail0 W 40 L 1: D0 at n0 0.25 / 0.50 V | rail1: D1 | sink current at tt, ss_cold, ff_hot |
|---|---|---|---|
| one native W 0.42 L 3.5, VGS = 0 (probe with W 60 L 1) | 0.153 / 0.087 V tt | | 233 pA, 22.5 pA, 2.8 nA |
| two native W 0.42 L 10 in series | 0.201 / 0.159 tt, 0.240 / 0.198 ff | 0.125 / 0.102 tt (W 4 L 2) | 35, 3.5, 420 pA each |
| four native W 0.42 L 20 in series | 0.236 / 0.194 tt, 0.216 / 0.174 ss, 0.279 / 0.238 ff | W 1 L 4: 0.107 / 0.083 tt, 0.105 / 0.080 ss, 0.121 / 0.097 ff | 9.1, 0.9, 110 pA each |

A single native unit at VGS = 0 with its source on vss carries twenty times the current of a
source unit (whose source sits on the core), far over the plan's 50 pA for everything beside the
source. Four long units in series keep both sinks near 18 pA at tt. The follower and sink are both
natives, so D follows their threshold over the corners, and the follower's body effect at the rail
is part of D.

## Failures and fixes

1. The lower RANGE device leaked from the output into the lower half. With its well on the
   output it has no body bias, and in range 0 it is held off only by rail0 minus vref (0.32 V at
   ff, 70 C). At L 0.5 it passed 11.2 pA (threshold 0.136 V at ff, 70 C), and the range 0
   selection error at ff_hot, 0.6 V rose to 533 uV (build/r1_mux_ff06). A single-device probe
   gave 10.8, 1.2, 0.65 and 0.25 pA at L 0.5, 1, 1.5 and 2. Fix: L 1.5. The error fell to 109 uV
   (build/r2_mux_ff06), and range 1's path lost little (187 uV at ff_hot, 0.6 V).
2. The tap_mux deck needed the transient fallback at ss, 0 C (note operating-point). Fix: the deck
   goes straight to gmin stepping.

## Figures on the rails (schematic)

tap_mux bench, `signoff sim signoff/terpico.toml tap_mux --corner CORNER --samples 0` (runs
build/r2_mux_tt, build/r2_mux_ss_cold, build/r2_mux_ff_hot and build/r2_mux_ff06):

| figure | tt 0.6 / 1.8 V | ss_cold 0.6 / 1.8 V | ff_hot 0.6 / 1.8 V |
|---|---|---|---|
| rail0 minus n0, smallest | 169 / 206 mV | 126 / 172 mV | 204 / 254 mV |
| rail1 minus n64, smallest to largest | 90 to 110 / 90 to 111 mV | 84 to 111 / 85 to 112 mV | 107 to 121 / 108 to 121 mV |
| selection error, range 0 | 4.4 / 0.5 uV (SEL 0) | 0.8 / 0.7 uV (SEL 0) | 109 / 62 uV |
| selection error, range 1 (SEL 24 to 63) | 26.1 / 20.5 uV (SEL 24) | 18.5 / 16.0 uV (SEL 24) | 187 / 85 uV |
| range 1 SEL 63 at the CTRL 0 core | 7.5 uV at 1.8 V | 1.8 uV at 1.8 V | 60.7 / 41.4 uV |

At 0.6 V rail0 sits on its clamp wherever n0 + D0 exceeds vdd, so its margin there is vdd minus
n0 (126 mV at ss_cold with the CTRL 31 core of 470 mV, 204 mV at ff_hot with 387 mV).

PSRR at 10 Hz, range 0 pairs only, before the bench covered range 1 (`signoff sim
signoff/terpico.toml psrr`, build/r1_psrr_CORNER): 40.8 dB at ss_cold (CTRL 31, SEL 63),
37.3 dB at tt (CTRL 31, SEL 32) and 51.7 dB at ff_hot (CTRL 0, SEL 63), against 17.6, 31.2 and
47.5 dB on n0.

Settling after RANGE rises at ss, 25 C (`signoff sim signoff/terpico.toml settle --corner
ss_cold --at temp=25 [--at range1_sel=S]`): 6.95, 8.54 and 8.98 s to SEL 24, 40 and 63
(build/r2_settle24, build/r2_settle, build/r2_settle63), against 14.6 s to SEL 39 on n0. With no
body bias on the lower RANGE device and rail1 only D1 over n64, range 1's path is stronger.

## Leakage at 70 C

The leakage bench (build/r2_leak) gives, at ss_cold, 70 C: string n-wells 36.0 % of the string
current (62.1 % on n0), mux out 8.4 % (20.6 %), mux in 150.9 % (396.7 %). The wells' junction no
longer draws from the core, so the core current and the string current rise at 70 C.

At ff_hot (1.8 V) mux out rose from 0.013 % to 2.8 % and mux in from 0.92 % to 5.2 %. Before, the
off gates sat at 1.8 V, 1.4 V over the taps. On rail0 an off gate of the upper half sits only D0
(0.25 V) over n0 with its well D0 over the source, so the L 0.5 devices below n31 conduct a few
hundred femtoamps each between the taps through the tree's inner nodes. The net leakage of a
tap stays at 1.6 % and the trimmed errors at ff_hot are 0.62 mV (range 0) and 1.04 mV (range 1)
(build/r2_trim_ff_hot). Both rows were already missed at ss_cold and stay listed.

## Changes after the review of the built rails

The reviewer's cases are in the design review under "Review of the built rails". What was built
from them, with the runs on the macro (schematic, `signoff sim signoff/terpico.toml BENCH`):

1. R2: every dummy gate on rail0. On rail1 the lower dummies had only D1 of off margin, and at
   ff_hot, 70 C the mux pushed 5.2 % of the string current into the taps (build/r2_leak). With
   the gates on rail0 and R1's long devices, 1.50 % (build/r6_leak).
2. R3: Dwell_range1 at 4.3 um2 and 9 um, the lower RANGE device's well as it would be drawn.
3. R1: the upper RANGE device at L 1.5. The level 6 device beside the upper half's root (Xp6_1)
   was also built at L 1.5 first. That lowered the leakage further (ss_cold, 70 C: mux out 1.4 %,
   mux in 70 %, build/r6_leak) but left a slow tail on vbuf after trim_en rises at ss, 25 C: vbuf
   undershoots by 0.33 mV at 8 s and creeps back at 0.02 mV/s, so settle_enable read 16.0 s
   against 10 s (build/r6_settle40). Each of R1, R2 and R3 was taken back alone on a copy; only
   Xp6_1 at L 0.5 brought settle_enable back (7.92 s with both R1 devices short, 7.90 s with the
   RANGE device long, build/s in the copies). Xp6_1 therefore stays at L 0.5, and the leakage
   at ss_cold, 70 C is mux out 3.3 %, mux in 110 % (build/r8_leak).

| figure, schematic | rails as first built | after R1 to R3 |
|---|---|---|
| PSRR worst pair, tt / ss_cold / ff_hot | 32.2 / 40.9 / 52.2 dB (range 1, CTRL 31, SEL 63 at tt) | 37.4 / 40.9 / 52.2 dB (build/r8_psrr_CORNER) |
| mux selection, ff_hot 0.6 V, range 0 / range 1 | 109 / 187 uV | 112 / 14.7 uV (build/r8_mux_ff06) |
| settling after RANGE rises to SEL 24 / 40 / 63, ss, 25 C | 6.95 / 8.54 / 8.98 s | 6.97 / 8.67 / 9.56 s (copy with the final form, build/s) |

## Regression on the doubled n-wells and the output's balance

The clean-clone CI run of f28a389 gave 6.055 mV for range 1's trimmed error with the
string n-wells doubled at ss_cold, against 6 mV (5.34 mV with the wells on n0). The trim ends
at CTRL 31 there, vref sits 1.58 mV low at 25 C (the nearest code) and falls 5.5 mV from 45 to
70 C. Two attempts on copies: Xp6_1 at L 1.5 and at L 1.0 both read 6.20 mV (and both left the
slow tail on vbuf after trim_en rises, 16.7 and 15.1 s).

Cause: the output carries its own leakage. At ss, 70 C the n-wells of the lower RANGE device (on
tap, 4.3 um2 as drawn, case R3) and of the assist's Smain (on vref) take about 32 fA out of it,
and the only push-in is the upper RANGE device's drain in well0 (0.29 um2, 19.1 fA). A probe at
ss, 70 C gave 19.4 fA out of the 4.3 um2 well and 13.4 fA per um2 and 5.9 fA per um of edge into
a p+ drain in a well at 0.6 V.

Fix: the upper RANGE device's drain is drawn 0.92 um long (0.92 um2, 3.84 um of edge), which
pushes in about 35 fA and balances the output in both ranges. Trim bench at ss_cold, schematic
(build/r10_n2_ss_cold, build/r10_trim_CORNER):

| figure | before | after |
|---|---|---|
| range 1 error, n-wells doubled, ss_cold | 6.055 mV | 5.85 mV |
| range 0 error, n-wells doubled, ss_cold | 7.29 mV | 7.04 mV |
| nominal part, ss_cold, range 0 / range 1 | 2.96 / 2.80 mV | 1.23 / 1.99 mV |
| nominal part, tt / ff_hot, range 1 | 0.70 / 1.10 mV | 0.65 / 1.39 mV |
| trim cpu_s, tt / ss_cold / ff_hot | | 42.5 / 59.9 / 42.8 s |

The mux p+ doubled trims did not move (13.96 and 10.48 mV at ss_cold, build/r10_p2); they end at
CTRL 31 as before.
