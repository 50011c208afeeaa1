# Start-up assist

The first cut missed the start-up row (57.1 s at ss_cold, SEL 0, against 15 s; note startup-precharge). The assist (circuits/startup_assist.spice) sits between the mux output (node tap) and vref. For a time after power-up a follower copies the tap onto vref while the tap, which then carries only the mux and the follower's gate, settles on its own. At the end of the pulse the follower is cut and vref is joined to the tap. The plan was reviewed before it was built (doc/design_review.rst, start-up assist review).

All runs below are `signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0` with the `--at` shown, on the schematic with the drawn string extracted, unless stated.

## Design failures met while sizing

| step | what was seen | cause | change |
|---|---|---|---|
| first sizing (charger W 0.42 L 0.5, follower W 10 L 0.5, Sout nfet_01v8_lvt) | pulse 0.8 s at ss, 0 C; vref at 0.17 V when released, 35.1 s to settle | the detector switches near 0.1 V at 0.6 V, ss, so the timer trips early | charger L 2 |
| charger L 2 | the follower left vref 5.4 mV (2.3 %) above the tap | DIBL: the source device has 0.36 V across it, the follower 0.24 V | follower pair at L 1 (offset 1.9 mV) |
| follower L 1, charger L 2 | SEL 0 settled in 5.5 s, SEL 63 in 18.0 s | the 17 s pulse, and Sout barely conducts with 0.13 V of gate drive at a 0.47 V tap, so the top tap waited for release | charger L 1 (pulse about 4 s at ss, 0 C), follower W 40, Sout W 2 |
| Sout nfet_01v8_lvt W 2 L 0.15 | 3.9 pA after release at ff, 70 C, 1.8 V (assist_idle bench) | a short lvt nMOS with copy at 1.8 V on one side leaks through DIBL, and the single off enable device leaks about 1.9 pA | Sout as two stacked nfet_01v8 L 0.5; enable and detector pull-up stacked |

| single devices after the stacks | 2 of 40 ss_cold yield parts stopped: the temperature sweep's first point needed ngspice's transient fallback (sign-off run of this change) | the middle nodes of stacks of off devices are held only by aA leakage at ss, 0 C | stacks removed; the 40-part ss_cold yield on CI's draw then ran clean |
| copy at vdd after release | PSRR at 10 Hz fell to 23.4 dB at ff_hot (row psrr, at least 30 dB) | after release the follower's 40 um2 gate sits on the tap over a channel at vdd, about 0.34 pF from the supply to a high-impedance node | the follower's gate is fed from the tap through an nMOS (Ssense) and parked at vdd after release, so the channel vanishes: 53.1 dB |
| Sout W 1 um | mux_out at ss, 70 C at 1.9 % (row leakage_mux_out, at most 1 %) | Sout's n+ junction takes current out of vref, which the bench counts at the selected tap | Sout a single minimum nfet_01v8 (W 0.42 um, L 0.5 um): 0.43 % |

## Idle current at ff, 70 C, 1.8 V

The budget is 1 pA. Attempts, each with the assist_idle bench (`signoff sim signoff/terpico.toml assist_idle --corner ff_hot --samples 0`, or a copy of the configuration in build/ for the variants):

1. Single off devices, Sout nfet_01v8_lvt: 3.88 pA.
2. Detector pull-up and enable stacked, the follower's source cut after release by a pMOS gated from the latched timer: 0.99 pA. The cut left node copy held by leakage alone, and the start-up bench's operating point at ss, 0 C failed at SEL 0 and 32, so this form was dropped.
3. Stacks without the cut, Sout two stacked nfet_01v8: 1.45 pA, but the stacks' middle nodes broke two yield parts (above) and PSRR at ff_hot fell to 23.4 dB.
4. A second inverter that cuts the source, parks copy at vss and drives a pMOS Sout: 1.51 pA, and SEL 0 then took 15.2 s because a pMOS Sout barely conducts at a 0.24 V tap at ss, 0 C. With copy at vss and an nMOS Sout instead, vref lost 20 mV at ss, 0 C to Sout's leakage at VGS = 0.
5. The built form (single devices, gate parking): 1.67 pA at ff_hot, 0.027 pA at tt.

An op breakdown of the released state at ff, 70 C, 1.8 V puts about 0.7 pA into node hold through the gates of the pMOS devices it holds on (their channels and wells sit at 1.8 V), and most of the rest in the off devices with 1.8 V across them. Thin-oxide devices at 1.8 V, 70 C, ff leak near 1 pA for every static inverter whatever its sizing, and the kit's thick-oxide devices are too slow at 0.6 V and give `.noise` negative noise when fully on. The row assist_idle stays listed.

## Supply ramps and the dip

Recorded runs at ss_cold, CTRL 31, with the built form (`--at` as shown):

| case | SEL 0 | SEL 32 | SEL 63 |
|---|---|---|---|
| 1 ms ramp to 0.6 V (rows startup, startup_sel32, startup_sel63) | 2.4 s | 2.2 s | 8.1 s |
| 10 us ramp (`ramp=10u`) | 2.4 s | | |
| 100 ms ramp (`ramp=100m`) | 2.5 s | | |
| dip to 0.3 V for 10 ms at 30 s, 1 ms back to 0.6 V (`dip_at=30`) | vref stays within 5 % | | |
| the same dip from 1.8 V (`vdd=1.8`, `dip_at=30`), counted from the end of the ramp back | 46.1 s | 0 s | 0.16 s |

The assist does not fire again after a dip, because the latch holds the timer at vdd. At 0.6 V that does no harm: vref (3 pF behind TOhm) moves less than 1 % in 10 ms. From 1.8 V the dip misses 15 s at SEL 0. The 1.5 V fall couples through every junction on vdd (the mux wells, Smain's well) onto the taps and vref, and the low taps then recharge through the string. Parking the follower's gate did not change it (37.0 s before, 46.1 s after). The case stays listed (startup_dip_high_supply).

## Start-up from 1.8 V

A scan of the built form at ss_cold (build/su_scan) missed 15 s from 1.8 V at most codes: range 0 SEL 0 took 41.2 s, range 1 SEL 32 50.4 s, range 1 SEL 63 43.4 s, and range 1 SEL 0 was still outside 5 % after 100 s. Only range 0 SEL 63 passed (5.25 s). In each failing case vref was released well above its final value and then crept down through the string.

### Cause

We ran copies of the deck for 30 s with the tap, the core node n0, the string node under the tap and the assist's internal nodes saved (build/dx2 for range 1 SEL 0, build/dx3 for range 0 SEL 0). The core node was at its final 0.47 V within a second, but the selected string node itself climbed during the pulse: n63 reached 0.40 V at 4.8 s (final 0.24 V), and the range 1 SEL 0 tap sat at 0.15 V (final 0.049 V). The follower copied this faithfully. The sense switch and the park do not overlap in any way that matters, because the excess is built up during the pulse, not at the release edge.

An operating point with the timer held low (build/opdiag, `op_old.sp`) shows where the charge comes from. XMpark has its well and source on vdd, its gate at vdd and its drain on sense, which XSsense joins to the tap for the whole pulse. With 1.65 V from gate to drain its GIDL is 0.22 pA at ss, 0 C (0.31 pA at ff, 70 C; build/gidl). At ss, 0 C the string carries tens of fA and a tap sits behind about a TOhm, so this current lifted the range 1 SEL 0 tap to 151 mV while the string node stayed at 21 mV. At 0.6 V the gate-drain field is too small for GIDL, which is why only the 1.8 V runs failed. The assist_idle bench did not see it because its tap sits behind 1 GOhm, where 0.22 pA moves the tap by 0.2 mV.

### Attempt 1: park in the follower's well

XMpark's source and well were moved from vdd to copy, so the park sits in the follower's n-well. During the pulse copy is within a few mV of sense, so the park's drain junction has no bias and no GIDL. After release the park joins the follower's gate to copy, which the source device takes to vdd, so the follower's channel still vanishes. With the timer held low the range 1 SEL 0 tap now sits at 4.9 mV over a string node at 3.7 mV (build/opdiag, `op_new.sp`).

Runs of `signoff sim signoff/terpico.toml startup --corner ss_cold --samples 0` with the `--at` shown. They were started before main's mux-well change was merged (bb82dfa), so they have the mux wells on n0 directly and must be repeated on the merged netlists.

| case | before (build/su_scan) | after | after, run folder |
|---|---|---|---|
| range 0 SEL 0, 1.8 V | 41.2 s | 5.99 s | build/fix1_su18/spec/startup/ss_cold_range_code_0.0_sel_code_0.0_vdd_1.8 |
| range 0 SEL 32, 1.8 V | not finished in 30 min | 6.53 s | build/fix1_su18/spec/startup/ss_cold_range_code_0.0_sel_code_32.0_vdd_1.8 |
| range 0 SEL 63, 1.8 V | 5.25 s | 4.51 s | build/fix1_su18/spec/startup/ss_cold_range_code_0.0_sel_code_63.0_vdd_1.8 |
| range 1 SEL 0, 1.8 V | outside 5 % at 100 s | 66.8 s | build/fix1_su18/spec/startup/ss_cold_range_code_1.0_sel_code_0.0_vdd_1.8 |
| range 1 SEL 32, 1.8 V | 50.4 s | 3.89 s | build/fix1_direct/r1s32_18 |
| range 1 SEL 63, 1.8 V | 43.4 s | 5.90 s | build/fix1_su18/spec/startup/ss_cold_range_code_1.0_sel_code_63.0_vdd_1.8 |
| range 0 SEL 0, 0.6 V | 2.4 s (table above) | still running after 60 min of CPU | build/fix1_su06_r0/spec/startup/ss_cold_range_code_0.0_sel_code_0.0_vdd_0.6 |
| range 1 SEL 0, 0.6 V | not finished in 30 min | still running after 55 min of CPU | build/fix1_su06_r1/spec/startup/ss_cold_range_code_1.0_sel_code_0.0_vdd_0.6 |

The largest tap over vref (Smain's well) was 186, 208, 558, 181, 186 and 184 mV in the 1.8 V runs, in the order of the table. It occurs during the supply ramp, before vref has moved, as before the change. Only range 0 SEL 63 came within 1 mV inside 100 s (99.5 s, where vref wanders by about 1 mV with the core node at reltol 1e-3). Every 1.8 V code but range 1 SEL 0 now meets the 10 s target.

The 1.8 V runs of range 1 SEL 32 and the 0.6 V runs did not finish within the tool's 30 minutes. They were carried on as plain ngspice runs of the same decks in the folders listed (the 0.6 V ones after their signoff process was stopped, so their convergence check has to be run by hand once they end). The 0.6 V runs of SEL 32 and 63 were not started for lack of time and stay to be run.

The assist_idle bench after the change:

| run | figure | before | after | run folder |
|---|---|---|---|---|
| ff_hot | idle current | 0.848 pA | 0.847 pA | build/fix1_ai_ff |
| tt | idle current (row) | 0.027 pA | 0.015 pA | build/fix1_ai_tt |
| ss_cold, 0.6 and 1.8 V, taps 0.125, 0.25 and 0.47 V | copy offset, worst | 0.95 % | 0.95 % | build/fix1_ai_ss |
| tt, same grid | copy offset, worst | | 0.89 % | build/fix1_ai_tt |

### What is left at 1.8 V

- Range 1 SEL 0 still misses, and no change to the follower will fix it. At ss, 0 C the string node under this tap is at 4.0 mV, but the released operating point puts the tap at 48.8 mV (45.2 mV at 0.6 V). The difference is the off current of XSsense (1.47 fA, sense at vdd) and XSout (1.45 fA, copy at vdd), which flows down the mux. With 50 mV across it the mux conducts only at the fA level, so this tap sits behind about 15 TOhm (build/opdiag, `op_rel.sp` and `op_rel06.sp`). During the pulse these leakages are absent, and the follower cannot copy a 5 mV tap anyway, because its drain is at vss and it leaves copy about 20 mV above sense there. vref is released near 25 mV and rises to the leakage-set value with a time constant near 20 s. Meeting the row here needs either a mux that conducts at the lowest taps at ss, 0 C or a decision on what the lowest range 1 tap should read at ss, 0 C. Neither is in this block.
- After release vref steps down by about 1.7 mV, the charge of the three switches at the release edge, and then sags a further 4 to 5 mV over about 30 s before it recovers with a time constant of minutes. This keeps range 0 SEL 0 and SEL 32 outside 1 mV at 100 s, though well inside 5 %. It has not been diagnosed yet (a deck that saves the string nodes around the tap is ready in build/dx7).
- The dip from 1.8 V (startup_dip_high_supply) was not rerun. The assist does not fire after a dip, so this change is not expected to move it.

### KLU

`.option klu` was tried on the 30 s copy of range 0 SEL 0 at 1.8 V. With KLU the run had not finished after 25 minutes of CPU and was stopped (build/dx1), while Sparse 1.3 finished the same deck in 5.0 minutes (build/dx3). Its operating point also put vref at 241.0 mV against 239.5 mV with Sparse. benches/startup.sp therefore keeps the default solver.

## Recorded scan after the mux-well change

The figures above were taken before the mux wells reached n0 through their well resistance
(doc/notes/mux-well-resistance.md). With both changes in place the whole scan ran in a few
minutes (`signoff sim signoff/terpico.toml startup --corner ss_cold --at vdd=0.6,1.8 --at
sel_code=0,32,63 --at range_code=0,1 --samples 0`, build/su_scan2, schematic). Time to within
5 % after a 1 ms ramp, 1 pF outside, CTRL 31:

| range, SEL | 0.6 V | 1.8 V |
|---|---|---|
| 0, 0 | 6.31 s | 5.94 s |
| 0, 32 | 4.80 s | 6.52 s |
| 0, 63 | 7.90 s | 4.49 s |
| 1, 0 | 64.1 s | 65.9 s |
| 1, 32 | 2.47 s | 3.82 s |
| 1, 63 | 6.11 s | 5.89 s |

The rows take the slowest code of each range at each supply: range 0 SEL 63 at 0.6 V
(startup_sel63), range 0 SEL 32 at 1.8 V (startup_high_supply), and range 1 SEL 0 at both
supplies (startup_range1, startup_high_supply_range1). Range 1 SEL 0 misses for the reason given
above: its tap sits behind about 15 TOhm, and 3 fA of switch leakage holds vref near 45 to 49 mV
against a string node of 4 mV. Within 1 mV only range 0 SEL 63 came in 100 s (8.8 s at 0.6 V,
12.3 s at 1.8 V).

The dip to 0.3 V for 10 ms at 30 s, counted from the end of the ramp back (`--at dip_at=30`,
build/su_dip18 and build/su_dip06):

| range, SEL | from 0.6 V | from 1.8 V |
|---|---|---|
| 0, 0 | 0 s | 23.9 s |
| 0, 32 | 0 s | 23.5 s |
| 0, 63 | 0.003 s | 0.013 s |
| 1, 0 | not settled before the dip | not settled before the dip |
| 1, 32 | 0 s | 0 s |
| 1, 63 | 0 s | 30.0 s |

From 0.6 V vref stays within 5 %. From 1.8 V the 1.5 V fall moves vref out of 5 %, and the
assist does not fire again after a dip, so vref recovers through the tap alone. We have not
traced the coupling path on this form; the reviewer's deck saw n0 follow 0.58 of a fast supply
step through the gate capacitance of the mux to its wells. The row takes range 1 SEL 63
(30.0 s) and stays unmet. The figure was
46.1 s at range 0 SEL 0 before the park moved into the follower's well.
