# tap_mux first cut

The tree uses nfet_01v8_lvt (W 0.42 um, L 4 um) and pfet_01v8_lvt (W 0.42 um, L 8 um) in every transmission gate, with minimum end diffusions on the child nodes and one diffusion shared by each pair on the parent node. The six select inverters use nfet_01v8 and pfet_01v8_hvt, both W 0.42 um and L 4 um. Every figure below comes from `signoff sim signoff/terpico.toml tap_mux` with benches/tap_mux.sp (taps from 0.37 V down to 0.188 V, SEL = 32 for leakage).

## Leakage into the taps exceeds its budget

The per-polarity budget is missed by two orders of magnitude at 70 C.

| corner | leak_out_fa | leak_in_fa | budget per polarity |
|---|---|---|---|
| ff_hot (1.8 V, 70 C) | 10762 | 0 | under 1000 |
| ff_hot with `--at vdd=0.6` | 10764 | 0 | under 1000 |
| ss_cold with `--at temp=70` | 10764 | 0 | under 100 |

Cause: the kit's n+ junction model (jss 2.75e-3 A/m2, jsws 6e-10 A/m at 30 C, njs 1.29) gives about 70 fA for one minimum n+ diffusion at 70 C, whatever the process corner. The tree holds about 190 n+ diffusions (64 on the taps and two per inner node), so about 14 pA leaves the taps through n+ junctions. The p+ diffusions of pfet_01v8_lvt leak only about 12 fA each (jsws 1.45e-10 A/m), so about 3 pA returns, and every tap sees a net outflow. Subthreshold leakage of the off gates is a few fA per gate and does not matter next to this.

We chose the devices as follows:
- pfet_01v8 and pfet_01v8_hvt show gate-induced drain leakage in most W = 0.42 um bins. At 1.8 V and 70 C an off gate injects 0.2 to 0.9 pA, which rules them out. pfet_01v8_lvt has no GIDL term in the kit.
- The lvt pMOS needs L = 8 um because at 0.6 V an off gate sees only 0.23 V of gate overdrive at a 0.37 V tap.
- The lvt nMOS carries the taps below 0.35 V at 0.6 V, ss, 0 C. For the worst gate pair near 0.35 V we measured 5 Gohm or less per level, which is far below the string's tap resistance.

A variant in which every pfet diffusion is enlarged 4.38 times in area and perimeter (outside the project, generated from the same script) balances n+ against p+ at every node. The following was run with the same deck:

| corner | leak_out_fa | leak_in_fa | leak_net_fa |
|---|---|---|---|
| ff, 1.8 V, 70 C | 136 | 143 | -7 |
| ff, 0.6 V, 70 C | 168 | 167 | 2 |
| ss, 0.6 V, 70 C | 139 | 138 | 2 |
| tt, 0.6 V, 25 C | 6.5 | 0 | 6.5 |

This meets the fast-corner budget and misses the slow one (100 fA) by 40 %. It also removes the SEL dependence of the inner nodes' leakage, but it departs from minimum junction areas and doubles the junction current drawn from vdd at 70 C. Some of its operating points at ff 0.6 V, ss 70 C and tt fell back from dynamic to true gmin stepping, but none took the transient fallback. The choice stays open for the top level, where the string's n-well diodes also need a balance.

## Operating point stopped short of the tap

At ss_cold the first deck printed a 1.35 mV selection error at SEL = 62, and a 7.4 mV error at SEL = 32 with the hsa compatibility mode off. The solution was false, with the path nodes stepping away from the tap by up to 0.5 mV per level.

Cause: with reltol = 1e-4 Newton accepts a node within about 37 uV of its last value, and the gigaohm path nodes stop short. With reltol = 1e-6 alone, gmin and source stepping failed at tt SEL = 42, and the transient fallback read vref from a half-charged 2 pF capacitor (12 mV error).

Fix: the deck sets `option reltol=1e-6 vntol=1e-9 itl1=1000`. Every operating point at tt, ss_cold, ff_hot, ff_hot at 0.6 V and ss_cold at 70 C then converged without a transient fallback. With gmin lowered to 1e-19 at ss_cold the errors moved by under 0.05 uV.

## Open

- At ss, 0 C with the taps scaled to a 0.42 V or 0.49 V core (the deck's vcore parameter), Newton, gmin and source stepping all fail on several codes with either solver, and the transient fallback gives nonsense. A 0.26 V core converges and selects within 0.24 uV. The single-gate sweep shows the conduction, but the full tree has not been simulated for taps above 0.37 V.
- The readout buffer's gate load is not in the deck, which loads vref with the 2 pF MIM capacitor alone.
