# Corner crossings

Each block's shortest bench was run once outside CI at the crossings that the ranges allow: slow and cold at the highest supply, fast and hot at the lowest, and passives against transistors. The passive corners came from a copy of signoff/terpico.toml in build/ with two extra corners (ss transistors with low resistance and capacitance, ff transistors with high ones). Schematic throughout.

| block and bench | crossing | result |
|---|---|---|
| core (`core`) | ss, 0 C, 1.8 V | TC zero at CTRL 23.3, Vcore 459 mV, as at 0.6 V |
| core (`core`) | ff, 70 C, 0.6 V | TC zero at CTRL 7.8, Vcore 309 mV |
| whole macro (`trim`) | ss, 0 C, 1.8 V | CTRL 22, SEL 5, worst error 2.3 mV, tc 3.3 mV |
| tap_mux (`tap_mux`) | ss, 0 C, 1.8 V | with the ss core (0.46 V): selection error up to 616 uV at SEL 0 (0.26 uV at 0.6 V). With a 0.26 V core, the bottom of the range, which ss parts do not reach, the operating points fall back to ngspice's transient solution, so the 35.7 mV they print is not a valid figure |
| readout_buffer (`buffer_loop`) | ss, 0 C, vdd_trim 1.98 V | 69.4 deg |
| readout_buffer (`buffer_loop`) | ff, 70 C, vdd_trim 1.62 V | 62.6 deg |
| readout_buffer (`buffer_loop`) | ss transistors, low R and C | 62.4 deg |
| readout_buffer (`buffer_loop`) | ff transistors, high R and C | 69.5 deg |
| whole macro (`startup`) | ss transistors, low R and C | 50.5 s (57.1 s at ss_cold) |

The mux is the one block that degrades. At 1.8 V its pMOS wells sit 1.3 V or more above the low taps, and the body effect raises the path resistance until the p+ junction leakage from the other taps shows as a selection error. With the core that an ss part has, the error stays under half a tap and the trimmed part at that crossing meets the window, so the case is kept as a project row (mux_select_high_supply, SEL 0 with the corner's core) with half a tap as its bound. With a core as low as 0.26 V at ss, 0 C and 1.8 V the mux has no converged operating point at all. No ss part reaches that core, but an nMOS path for the low taps would remove the hazard, at the cost of n+ leakage; that choice is open.

## Start-up assist and string bench, after the assist was added

Run once outside CI on the built form of the assist, schematic with the drawn string extracted. The passive crossings come from a copy of signoff/terpico.toml in build/ with two extra corners (ss transistors with low R and C, ff transistors with high R and C).

| block and bench | crossing | result |
|---|---|---|
| startup_assist (`assist_idle`) | ss, 0 C, 1.8 V | 1.25 pA after release, released at 14.9 s |
| startup_assist (`assist_idle`) | ff, 70 C, 0.6 V | 0.91 pA |
| startup_assist (`assist_idle`) | ff transistors, high R and C | 1.67 pA (1.67 pA at ff_hot) |
| whole macro (`startup`) | ss transistors, low R and C | 2.4, 2.1 and 6.4 s at SEL 0, 32 and 63 |
| whole macro (`startup`) | ff, 70 C, 0.6 V | 2.7, 2.3 and 0.9 ms |
| whole macro (`startup`) | ss, 0 C, 1.8 V | 71.4 s at SEL 0, 25.5 s at SEL 32, 1.6 s at SEL 63 |

The slow, cold start at 1.8 V misses 15 s. The 1 ms ramp to 1.8 V kicks every tap upward through the p+ junctions of the mux, whose n-wells sit on vdd: n63 reads 0.369 V half a second after the ramp against its final 0.240 V. The follower copies that wrong tap faithfully, and after release the string itself needs tens of seconds at ss, 0 C to drain the kick (n63 still 0.247 V at 60 s). An assist cannot help, because the tap itself is wrong. The mux's wells are the cause, as in the high-supply selection error, so the case is listed (startup_high_supply) beside mux_select_high_supply. The string bench has no supply, so its crossings are the temperature ends, which its rows already cover.
