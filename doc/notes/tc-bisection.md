# TC step by bisection

The TC step keeps the CTRL code whose vbuf readings at 25 and 65 C (range 0, SEL 32) differ least. The difference d rises with CTRL, because a CTRL group's threshold offset shifts Vcore by an amount that does not depend on temperature. The search in terpico/trim.py (`search_ctrl`) therefore finds the first code k with d(k) >= 0 by bisection over 0 to 31, and then reads k - 2 to k + 1, the two codes on each side of the crossing. Each code is read at both temperatures through a read function, and no reading is taken twice.

When the 32 differences rise strictly, the smallest |d| lies at k - 1 or k, and |d| grows away from them on both sides. Codes tied within TIE_MV (1e-9 mV) form one run around the crossing, so the tie rule needs the codes beyond k - 1 and k only if one of them lies within TIE_MV of its neighbour. The search therefore checks every pair of neighbouring codes that it read:
- If each difference rises by more than TIE_MV over the one before, the rule is applied to the codes read, and the code equals that of `choose_ctrl` on the full table.
- Otherwise (a difference that falls, two equal differences, or a step smaller than TIE_MV), every code is read and `choose_ctrl` is applied to all 32.

The ends need no special case. With every difference positive the crossing is at 0 and codes 0 and 1 are read, and with every difference negative codes 30 and 31 are read. A difference of exactly zero at a code makes that code the crossing, and the code below it is read as its neighbour.

On rising tables with the crossing at every quarter code from -1.5 to 33.25, the search reads 5 to 7 codes, that is 10 to 14 readings against 64, and 12 on most tables (tests/test_trim.py).

## Tester flow

Each bisection step needs both temperatures, so a tester that bisected at both would move the chuck at every step. The tester reads all 32 codes at 25 C first and then bisects at 65 C, which takes 37 to 39 waits against 64. `make codes` accepts such a table. It needs every code at 25 C and the 65 C codes that the search visits (8, 12, 13, 14, 15 and 16 for the model table of the tests), and stops with a one-line message and exit status 1 at the first reading that the search needs and the file lacks. Where the search falls back to every code, that is the first 65 C code that the tester left out.

## Trim bench

The bench bisects at both temperatures after altering the CTRL source. The first cut read each point as an operating point of its own. Once the DC sweeps continued from their neighbours (doc/notes/operating-point.md), each code was read through one temperature sweep from 25 to 65 C, whose 65 C point continues from the 25 C one, and the search takes both readings of a code from it. The first reading (CTRL 16 at 25 C) is taken again at the end by the same sweep, and the bench fails if it moved by more than 1 uV. It passed in every run below.

The CPU of the nominal part at tt, all from `signoff sim signoff/terpico.toml trim --corner tt --samples 0` on 2026-12-25 (blocks as schematics, the string extracted). The two runs marked loaded had two other engineers' ngspice jobs running beside them. Every run gave CTRL 13, SEL 19 (range 0) and 41 (range 1), error_mv 1.1108 and range1_error_mv 2.4232.

| run | TC step | cpu_s | setup | tc_step | level0 | level1 | check | reread |
|---|---|---|---|---|---|---|---|---|
| build/trim_before_tt | full sweep | 126.1 | 1.0 | 74.5 | 8.1 | 2.6 | 37.0 | 2.7 |
| build/trim_before_tt2 (loaded) | full sweep | 132.3 | 1.1 | 61.3 | 7.2 | 2.8 | 56.9 | 2.9 |
| build/trim_bisect_tt | bisection, 12 readings | 75.0 | 1.1 | 14.4 | 7.3 | 1.9 | 49.1 | 0.9 |
| build/trim_bisect_tt2 | bisection, 12 readings | 56.1 | 1.0 | 11.1 | 5.7 | 1.8 | 35.3 | 1.0 |
| build/trim_bisect_tt3 (loaded) | bisection, 12 readings | 86.2 | 1.2 | 13.0 | 7.8 | 2.3 | 60.1 | 1.5 |

The TC step falls from 61 to 75 s to 11 to 14 s. The check step is unchanged by the search and still spreads from 35 to 60 s with the load on the machine, so a single cpu_s figure is good to about 25 %. At tt the part now lies near the 60 s budget, and the check step is most of what is left.

## Agreement with the full sweep

The bench's `--compare-tc` option (bench tc_compare, which no row reads, so `signoff run` does not run it) bisects with real operating points and then sweeps all 32 codes at both temperatures in the same session, and prints both codes (ctrl_bisect, ctrl_sweep), tc_agree, the largest difference between the two analyses' d at the codes that the search read (tc_gap_uv), whether the swept differences rise at every code (sweep_rising) and the CPU of each (cpu_bisect_s, cpu_sweep_s). The level steps and the check are skipped. The draws are the yield rows' 40 parts at vdd 0.6 V.

| corner | command, 2026-12-25 | parts that agree | ctrl_sweep | tc_gap_uv, largest | cpu_bisect_s, mean (range) | cpu_sweep_s, mean (range) |
|---|---|---|---|---|---|---|
| ss_cold | `signoff sim signoff/terpico.toml tc_compare --corner ss_cold --samples 40 -j 3 --out build/tc_compare_ss` | 40 of 40 | 11 to 23 | 9.73 | 25.2 (13.6 to 44.2) | 143.0 (87.0 to 205.9) |
| ff_hot | `signoff sim signoff/terpico.toml tc_compare --corner ff_hot --at vdd=0.6 --samples 40 -j 3 --out build/tc_compare_ff` | 40 of 40 | 6 to 10 | 0.05 | 13.1 (8.7 to 23.6) | 69.8 (54.2 to 89.0) |

The same record was taken again after the DC sweeps were made to continue from their neighbours and the bench read both temperatures of a code in one sweep (doc/notes/operating-point.md), eight parts at a time:

| corner | command, 2026-12-25 | parts that agree | ctrl_sweep | tc_gap_uv, largest | cpu_bisect_s, mean | cpu_sweep_s, mean |
|---|---|---|---|---|---|---|
| ss_cold | `signoff sim signoff/terpico.toml tc_compare --corner ss_cold --at vdd=0.6 --samples 40 -j 8 --out build/tcc_ss_cold` | 40 of 40 | 11 to 23 | 6.70 | 16.1 | 56.3 |
| ff_hot | `signoff sim signoff/terpico.toml tc_compare --corner ff_hot --at vdd=0.6 --samples 40 -j 8 --out build/tcc_ff_hot` | 40 of 40 | 6 to 10 | 16.28 | 7.0 | 9.7 |

There were no misses in either record. Every part took 12 readings, none fell back to every code, and the swept differences rose at every code on all 80 parts. The two analyses' differences agreed within 1 uV on 35 of the ss_cold parts and on every ff_hot part. The largest gap (9.73 uV, ss_cold sample 3) is of the order of a near tie between two codes, so on another draw the two analyses can still split a tie that the search itself would keep. The record should be repeated when the operating point or its options change. The blocks were schematics and the string its extraction. The runs shared the machine with other jobs, so the CPU figures carry the spread noted above.

## Not yet on the same rule

The supply bench (benches/supply.sp) still trims its nominal part inside the deck with the full
rule, every CTRL code at 25 and 65 C. It returns the search's code wherever the differences rise
with CTRL, which they did on every part above, but it is a second copy of the rule in the deck's
own language and has not been moved onto the search.
