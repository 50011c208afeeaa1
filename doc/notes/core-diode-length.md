# Core diodes at L = 0.35 um

The specification places the core on two diode-connected pfet_01v8_lvt at L = 0.35 um. In this kit that device conducts far too much to sit near 0.18 V at 200 pA. A W = 1 um, L = 0.35 um diode carries 1.1 nA at VSG = 50 mV and 55 nA at 0.2 V at tt, 25 C, so at 200 pA it drops only 17.5 mV and the core node sits near 40 mV.

## Attempts at L = 0.35 um

Each attempt was a plain ngspice run at tt, 25 and 65 C, with 20 native units in parallel (exploration only) and both diodes at L = 0.35 um. None reaches the 0.26 to 0.48 V window inside the 300 pW budget.

| attempt | Vcore at 25 C | core current | slope |
|---|---|---|---|
| diode width bin, W = 0.42 um | 141.8 mV | 1611 pA | -54 uV/K |
| diode width bin, W = 1 um | 131.9 mV | 1734 pA | -289 uV/K |
| diode width bin, W = 7 um | 106.6 mV | 2097 pA | -612 uV/K |
| native flavour, nfet_03v3_nvt W 0.42 L 0.9 | 421.7 mV | 63205 pA | +149 uV/K |
| stacked units, two nfet_05v0_nvt in series | 103.9 mV | 1069 pA | -350 uV/K |
| stacked units, four nfet_03v3_nvt in series | 324.1 mV | 22376 pA | -214 uV/K |
| fallback, native gates on the stack's middle node | 84.2 mV | 731 pA | -147 uV/K |

The width bin moves the zero-TC condition, as the plan expected, but no bin moves the level. The 3.3 V native reaches the window only at 60 nA or more, and the fallback of the plan lowers the level further because it starves the source. The zero-TC condition itself is not the problem: at longer L the native with its gate on its source puts the TC zero inside the CTRL range at tt, ss and ff.

## Fix

The two diodes are drawn at W = 2 um, L = 4 um. At 200 pA each drops about 0.19 V, the core's TC zero falls at CTRL 12.9 (tt), 24.0 (ss) and 6.9 (ff), and Vcore there is 381, 458 and 306 mV (core bench, `make core`, schematic). The native units stay at VGS = 0 with the gate on the source, so the fallback of the plan was not applied. The longer diodes depart from the 0.35 um length of the specification's description, which no binding row names.
