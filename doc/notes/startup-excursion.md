# Start-up excursions at ss, 0 C

The start-up bench (benches/startup.sp) prints beside settle_s the figures below. settle_s
itself is computed as before. Every run in this note is at ss_cold, 0.6 V, CTRL 31, 1 ms ramp,
1 pF outside, schematic blocks with the drawn string extracted.

| figure | meaning |
|---|---|
| settle_1mv_s | time after which vref stays within 1 mV of its final operating point; when vref is still outside at 100 s the bench prints how far instead |
| release_s | the assist lets go: the first sample with hold below vdd/2 after hold has risen above it |
| release_vref_mv | vref at release |
| excursion_over_mv, excursion_under_mv | the most vref rises above and falls below its final value from release on, negative when it stays on the other side |
| pulse_over_mv | the most vref rises above its final value before release |

The clean-clone CI run at range 0 SEL 0 read 221 mV at 3 s, 172 mV by 4.5 s, 244.4 mV at 7.8 s
against a final 239.0 mV, and 5.2 mV low at 100 s. The bench as it was reproduces this
(build/su_base_r0s0: 220.9 mV at 3.4 s, 178.3 mV at 5.0 s, 244.4 mV at 7.84 s, 5.22 mV low at
100 s). The pulse lasts 7.9 s at ss, 0 C, so the assist was still driving vref through the fall
and the overshoot. Three separate effects are at work.

## The fall is an integration artefact

We ran copies of that run's deck with ngspice, changing only the integration method and the
largest step (build/diag_r0s0, diag_gear, diag_probe, diag_gear100m, diag_gear20m,
diag_trap20m, diag_step10m). vref in mV:

| time | trapezoidal, 0.5 s (the bench) | Gear, 0.5 s | Gear, 0.1 s | Gear, 20 ms | trapezoidal, 20 ms | trapezoidal, 10 ms |
|---|---|---|---|---|---|---|
| 3 s | 202.4 | 203.6 | 205.0 | 205.1 | 204.8 | 205.3 |
| 4 s | 211.3 | 244.3 | 246.0 | 246.2 | 243.9 | 246.7 |
| 5 s | 178.9 | 257.1 | 256.6 | 257.2 | 255.6 | 258.1 |
| 6 s | 217.5 | 251.5 | 249.9 | 250.6 | 250.8 | 251.8 |
| 8 s | 244.2 | 238.8 | 239.0 | 239.4 | 239.6 | 241.1 |
| 12 s | 240.5 | 236.4 | 236.7 | 236.9 | 237.4 | 238.6 |
| 30 s | 233.7 | 232.0 | 232.8 | 232.5 | 233.5 | |

The string nodes carry femtofarads behind hundreds of GOhm at ss, 0 C, so their time constants
are far below a 0.5 s step. The trapezoidal rule then rings from step to step on those nodes
(the tap swung between 203 and 327 mV in consecutive steps), and the follower copied the
ringing tap. At 20 ms steps the trapezoidal rule still carried a false current of 0.4 pA
through the off sense switch after release. Gear shows neither, and at 0.5 s its waveform
stays within 2.5 mV of the 10 and 20 ms runs during the pulse and within 1.6 mV at 30 s. The bench now uses Gear with the same 0.5 s
largest step, which costs about the same CPU.

## The overshoot is the follower's gate charge

With Gear, vref rises without a fall and overshoots to 257 mV (+18 mV) at 4.9 s, well before
release. The tap and the string around it overshoot first: n63 reaches 263 mV against a final
239 mV and n32 364 mV against 352 mV, a profile that falls linearly towards n0, as from a current
put into the tap. A 0 V meter in series with the sense switch (build/diag_probe) reads about
10 fA flowing from the follower's gate into the tap from 1.4 to 4.4 s, while copy catches up with
sense.

During the first second the tap rises faster than the follower can slew 3 pF, and copy lags
sense by up to 50 mV. The follower (W 80 um, L 2 um) then holds its gate in depletion over a
channel and well at copy. As copy catches up, that charge returns through the sense switch into
the tap, which sits behind a few TOhm. Two experiments on copies of the deck show it:

| copy | vref before release | after release | run |
|---|---|---|---|
| as built | peak 257.3 mV at 4.9 s | sags to 231.5 mV at 40 s | build/diag_probe |
| follower gate fed from an ideal copy of the tap | rises to 236.9 mV, no overshoot | sags to 231.2 mV at 40 s | build/diag_bufsense |
| follower pair at W 40 um, L 1 um (a quarter of the gate area, same W/L) | no overshoot, settle_s 2.41 s | 7.7 mV under at 37.9 s | build/diag_l1, build/l1_su_r0s0 |

The pair at L 1 um was also put through the assist_idle bench (build/l1_ai_*, against
build/l2_ai_* as built):

| assist_idle, copy offset | L 2 um (built) | L 1 um |
|---|---|---|
| worst at ss_cold, 0.6 and 1.8 V, taps 0.125, 0.25 and 0.47 V (row at most 2 %) | 0.95 % | 1.99 % (0.125 V, 1.8 V) |
| worst at tt, same grid | 0.89 % | 2.35 % (0.125 V, 1.8 V) |
| idle current at ff_hot | 0.847 pA | 0.847 pA |

The shorter pair leaves the copy offset at the row's limit and over it at tt, because the
follower's drain sits near vss while the cascode holds the source device's drain near vdd. It
was not adopted. The overshoot has decayed by release at every code (below), and it costs
settle_s at most about 3 s, so the assist is left as built.

## The sag after release is the buffer's floating tail

After release vref falls 7 to 14 mV below its final value over 25 to 45 s and then recovers with
a time constant of minutes. In the application the readout buffer is unpowered, and the tail of
its input pair, which is also the pair's n-well, floats. vref drives it through the gate of the
input device on vref (600 um2), so while vref rises the tail rises with it, to 147 mV at 4.9 s
at SEL 0. Its operating point is 0 V, and after release it decays only through the forward
biased drain junction of the tail device (80 mV at 100 s). Through the same gate it pulls vref
down, and the string restores vref far more slowly than that at ss, 0 C.

| copy | vref at 100 s against the final value | within 1 mV from | run |
|---|---|---|---|
| as built | -5.7 mV | never in 100 s | build/diag_probe |
| buffer input on a fixed 239 mV instead of vref | -0.4 mV | 19.6 s | build/diag_nobuf |
| tail held at vss by an nfet_01v8 (W 0.42 um, L 4 um) on hold during the pulse | +0.6 mV | 81.5 s | build/diag_tailreset |

Holding the tail removes the sag, but the input pair's gate then loads vref fully during the
pulse, the follower slews more slowly, and its overshoot arrives at release (vref released
15.5 mV high). The buffer's missing n-well diode (pending list, buffer_well_diode) adds a small
capacitance beside the gate and would not remove it.

## Scan after the mux rails

`signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0 --at vdd=0.6 --at
sel_code=S --at range_code=R --at dip_at=0`, after the merge of the mux rails, with the Gear
bench and the assist as built (runs build/rails_su_rRsS):

| range, SEL | settle_s | settle_1mv_s | pulse_over_mv | release_s | vref at release, from final | excursion_over_mv | excursion_under_mv |
|---|---|---|---|---|---|---|---|
| 0, 0 | 6.24 s | 5.69 mV off at 100 s | 20.8 at 5.3 s | 7.90 s | -0.44 mV | -0.44 | 7.39 at 41.3 s |
| 0, 32 | 4.59 s | 5.80 mV off at 100 s | 12.7 at 5.9 s | 7.90 s | +3.34 mV | 3.34 at release | 13.53 at 24.7 s |
| 0, 63 | 7.81 s | 7.90 s | -12.6 | 7.87 s | -3.96 mV | -0.01 | 3.96 at release |
| 1, 24 | 2.30 s | 1.47 mV off at 100 s | 3.5 at 3.3 s | 7.91 s | +0.15 mV | 0.35 at 8.0 s | 1.72 at 42.1 s |
| 1, 40 | 4.95 s | 3.00 mV off at 100 s | 9.7 at 4.3 s | 7.91 s | -1.41 mV | -1.39 | 3.41 at 46.1 s |
| 1, 63 | 6.31 s | 5.08 mV off at 100 s | 26.2 at 4.8 s | 7.88 s | -0.65 mV | -0.66 | 7.33 at 36.6 s |

The rails change neither effect: before the merge the same bench read 6.06 s, an 18.3 mV pulse
overshoot and a 7.45 mV sag at range 0 SEL 0 (build/su_gear_r0s0), and 4.60 s, 11.6 mV and
13.8 mV at SEL 32 (build/su_gear_r0s32). SEL 63 of range 0 is the core node itself, which the
stack holds with nS, so vref reaches it within 0.03 s of release and the buffer's tail cannot
move it. Every 5 % figure meets the 10 s budget. The 1 mV figure is met only at range 0 SEL 63.

## Other start-up rows on the Gear bench

The rows at other settings, after the rails (runs build/rows_su_NAME). Two of them were also run
as plain ngspice copies of the same decks with the trapezoidal rule (build/trapcheck_NAME).

| row | setting | settle_s, Gear | trapezoidal | run name |
|---|---|---|---|---|
| startup_high_supply | 1.8 V, range 0, SEL 32 | 6.72 s | | hs18 |
| startup_range1 | 0.6 V, range 1, SEL 0 | 34.2 s | 29.3 s | r1s0 |
| startup_high_supply_range1 | 1.8 V, range 1, SEL 0 | 38.9 s | | r1s0_18 |
| startup_dip_high_supply | dip from 1.8 V at 30 s, range 1, SEL 63 | 0 s | 0 s | dip18 |

After the dip from 1.8 V vref now stays within 5 % (7.2 mV under its final value at the end of
the ramp back) with either integration, so the rails, not Gear, removed that miss. Range 1 SEL 0
lies below the trim window and still misses 15 s.
