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

## Idle current at ff, 70 C, 1.8 V

The budget is 1 pA. Attempts, each with the assist_idle bench (`signoff sim signoff/terpico.toml assist_idle --corner ff_hot --samples 0`):

1. Single off devices, Sout nfet_01v8_lvt: 3.88 pA.
2. Detector pull-up and enable stacked, the follower's source cut after release by a pMOS gated from the latched timer: 0.99 pA. The cut left node copy held by leakage alone, and the start-up bench's operating point at ss, 0 C failed to converge at SEL 0 and 32 (ngspice's transient fallback also failed), so this form was dropped.
3. As 2 without the cut, Sout as two stacked nfet_01v8: 1.45 pA at ff_hot, 0.016 pA at tt. This is the built form.
4. A copy of 3 with a second inverter that cuts the source, parks copy at vss and drives a pMOS Sout (run from a copy of the configuration in build/): 1.51 pA, and SEL 0 then took 15.2 s because a pMOS Sout barely conducts at a 0.24 V tap at ss, 0 C. Dropped.

In the built form the op breakdown puts about 0.7 pA into the hold node through the gates of the pMOS devices it turns on (their channels and wells sit at 1.8 V), and most of the rest in the stacked off devices. Thin-oxide devices at 1.8 V, 70 C, ff leak near 1 pA each whatever the logic, and the thick-oxide devices that would not are too slow at 0.6 V and break `.noise` when fully on. The row assist_idle stays listed at 1.45 pA.

## Supply ramps and the dip

Recorded runs at ss_cold, SEL 0 and CTRL 31, with the built form:

| case | settle to 5 % |
|---|---|
| 1 ms ramp to 0.6 V (row startup) | 2.5 s |
| 10 us ramp | 2.5 s |
| 100 ms ramp | 3.1 s |
| dip to 0.3 V for 10 ms at 30 s, 1 ms back to 0.6 V | vref never leaves 5 % (settle 0 s) |
| the same dip from 1.8 V (`--at vdd=1.8 --at dip_at=30`) | 37.0 s at SEL 0, 0.17 s at SEL 32 |

The assist does not fire again after the dip, because the latch holds the timer at vdd. At 0.6 V that does no harm: vref (3 pF behind TOhm) moves less than 1 % in 10 ms. From 1.8 V the dip misses 15 s at SEL 0. After release the follower's copy node sits at vdd, so its 40 um2 channel couples the supply step onto the tap, as the review found (A4). That case is listed in signoff/pending (startup_dip_high_supply).
