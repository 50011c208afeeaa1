# Readout buffer for the second range

The buffer keeps its form: a PMOS-input two-stage Miller amplifier wired as a follower, on
vdd_trim, biased from the tester's 1 uA and gated by trim_en. For the 125 mV range we enlarged
the input pair, made the load a long series stack and doubled the output stage to win back the
phase margin that the larger devices cost.

## Sizes

| device | before | now | reason |
|---|---|---|---|
| XM1, XM2 input pair | W 50, L 4 | W 150, L 4, three fingers | 600 um2 each, the pair's offset term falls from 0.59 to 0.34 mV |
| XM3A/B, XM4A/B load | one W 4, L 16 | two W 6, L 20 in series | 40 um of channel per side, the load term falls from 0.47 to about 0.2 mV |
| XM6 output | W 8, L 2 | W 12, L 2 | x sits within 20 mV of d1 at every corner, so the systematic offset stays under 0.06 mV |
| XM7 output load | W 32, L 4 | W 64, L 4, two fingers | twice the current, which lifts the output pole at 20 pF |
| XRZ nulling resistor | L 60 (about 20 kOhm) | L 180 (about 60 kOhm) | its zero sits near the output pole |
| XMB, XMT, XMEN, XCC | | unchanged | |

The offset of this amplifier is set by the threshold mismatch of the pair and of the load, the
latter scaled by gm3/gm1. The kit draws only delvto for mismatch (5.86 mV um for pfet_01v8,
3.36 mV um for nfet_01v8), so the input-referred sigma is the root sum of each device's
sensitivity times its sigma. At 0.5 uA the pair is deep in weak inversion and gm1 does not grow
with W, so only area helps the pair. For the load the term goes as 1/L at fixed current, so the
load was made longer rather than wider. The kit's nfet bins stop at L 20 um, hence the stack.

Device area is 1993 um2 of gate (pair 1200, load 480, XM7 256, the rest 57), 180 um2 of poly
resistor and 2025 um2 of MIM, 4198 um2 in all against 2790 um2 before. The MIM can be placed
over the pair.

## Results

All figures are from the schematic (transistor netlists with junction areas), 40 mismatch
samples where a sigma or mean is given. Each run used one or two cores (`-j 1` or `-j 2`).

| figure | tt | ss_cold | ff_hot | command |
|---|---|---|---|---|
| offset sigma, 250 mV | 0.425 mV | 0.424 mV | 0.422 mV | `signoff sim signoff/terpico.toml buffer_offset --corner tt --samples 40 --out build/offset_tt` (and ss_cold, ff_hot) |
| offset mean, 250 mV | 0.036 mV | 0.042 mV | 0.022 mV | same runs |
| offset sigma, 125 mV | 0.425 mV | 0.424 mV | 0.422 mV | same runs |
| offset mean, 125 mV | 0.047 mV | 0.051 mV | 0.038 mV | same runs |
| offset mean plus three sigma, 250 mV | 1.31 mV | 1.31 mV | 1.29 mV | same runs |
| phase margin, 250 mV | 71.8 deg | 77.5 deg | 65.5 deg | `signoff sim signoff/terpico.toml buffer_loop --corner tt --out build/loop_tt` (and ss_cold, ff_hot) |
| phase margin, 125 mV | 72.4 deg | 77.6 deg | 67.3 deg | same runs |
| unity gain, 250 and 125 mV | 222, 191 kHz | 222, 196 kHz | 222, 179 kHz | same runs |
| loop gain at 0.1 Hz, 250 and 125 mV | 90.0, 66.7 dB | 91.2, 69.7 dB | 87.5, 61.0 dB | same runs |
| worst follower error, 0.1 to 0.48 V | | 0.023 mV | | `signoff sim signoff/terpico.toml buffer_range --corner ss_cold --out build/range_ss_cold` |
| vref current, unpowered buffer, 70 C | | 0 fA | 0 fA | `signoff sim signoff/terpico.toml buffer_idle --corner ff_hot --out build/idle_ff_hot`, and `--corner ss_cold --at temp=70 --out build/idle_ss_cold` |
| settling after trim_en, after SEL 32 to 16, 25 C | | 8.09 s, 8.00 s | | `signoff sim signoff/terpico.toml settle --corner ss_cold --out build/settle_ss_cold` |
| start-up at SEL 0, 32, 63 | | 2.39, 2.57, 8.16 s | | `signoff sim signoff/terpico.toml startup --corner ss_cold --out build/startup_ss_cold` |
| trimmed output at 25 C, worst error 0 to 70 C | 1.28 mV, 2.24 mV | | | `signoff sim signoff/terpico.toml trim --corner tt --samples 0 --out build/trim_tt` |

Before the change the same offset bench gave a sigma of 0.752 mV and a mean of 0.068 mV at
250 mV, and 0.752 mV and 0.083 mV at 125 mV (tt, `--out build/offset_tt1`).

At 0.48 V and ss, 0 C the tail sits 154 mV below vdd_trim, about the saturation voltage of XMT,
so the top of the range has little to spare. At 125 mV the loop gain is about 20 dB lower than at 250 mV, because the output
device then has only 125 mV across it.

The idle bench reads exactly zero. vref reaches only the gate of XM2, and the kit's pfet_01v8
model has gate current switched off (igcmod and igbmod are 0). The bench therefore shows that no
junction or channel path reaches vref. Gate tunnelling through the 1.8 V oxide is outside what
it can show.

## Rows added

| row | figure | limit | corners |
|---|---|---|---|
| offset_125mv | buffer_offset.offset_125mv_mv, sigma of 40 | at most 1.5 mV | every corner |
| phase_margin_125mv | buffer_loop.phase_margin_125mv_deg | at least 55 deg | every corner |
| follow_range | buffer_range.follow_error_mv | at most 0.3 mV | ss_cold |
| vref_leakage | buffer_idle.vref_leak_fa | at most 1 fA | ff_hot, 70 C |

The follower error of the nominal part is its mean offset over the range, so it takes the
0.3 mV mean budget. The leakage limit is 0.02 % of the string's 5 pA at ss, 70 C (leakage bench,
CTRL 0).

## Failures met

- The loop bench's reference buffer shared vref with the amplifier under test. With an 800 um2
  pair its input loaded vref and lifted the margin at ff_hot from 59.3 to 67.2 deg
  (`signoff sim signoff/terpico.toml buffer_loop --corner ff_hot`). The reference buffer now has
  its own copy of vref, and every margin in this note is from the corrected bench.
- A load longer than 20 um has no model bin in the kit, and ngspice stops with "could not find a
  valid modelname". The load is two 20 um devices in series.
- With the larger pair and the stacked load, the margin at ff_hot fell below 55 deg in our hand
  sweeps (ngspice decks outside signoff, not kept). The stacked load puts its mirror pole lower,
  and the larger pair adds drain capacitance. Doubling XM7 and XM6 moved the output pole up, and
  a longer nulling resistor moved the zero onto it.
- The stacked load lifts d1, while XM6 held x where the old load had it. The systematic offset
  reached about 0.1 mV at ff_hot in the same sweeps. XM6 was set to 12 um rather than 16 um.
- A 1200 um2 pair gave an offset sigma of 0.330 mV at tt, but start-up at SEL 32 took 38.2 s
  against 15 s (`signoff sim signoff/terpico.toml startup --corner ss_cold`). In the application
  the pair's tail well floats. It is first pulled up with vref through the gate of XM2 and then
  leaks back down over seconds, which drags vref 5.6 % below its final value before the string
  recovers it. The sag grows with the gate area. An 800 um2 pair sagged 4.7 % and passed at
  2.74 s, and the 600 um2 pair sags 4.3 %. We kept 600 um2 for the margin to the 5 % line.

## Open points

- The sigma is 0.42 mV, not 0.3 mV. The pair is the larger term, and its gate area is bound by
  the start-up sag. An 800 um2 pair would give about 0.36 mV by our sensitivity estimate, with
  0.3 points of margin on the start-up row. Reaching 0.3 mV needs either an input that is cut from vref when the buffer is
  off or an offset-cancelling readout. The latter needs a new pin, so neither was built.
- The pair's n-well sits on the tail, a signal node, and its diode to the substrate is not in
  the netlist. It would hold the floating tail nearer vss in the application and change the sag.
