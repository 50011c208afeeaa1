# Trim bench CPU

The first full run took 80 to 140 s of one core for each trimmed part, against the 60 s that keeps CI near 30 minutes. With the buffer on, nearly every operating point fails plain Newton and is found only by dynamic gmin stepping. The configuration had `itl1=1000`, so each point first spent up to 1000 Newton iterations before the stepping began.

A standalone run of 32 CTRL codes at ss, 25 C (buffer on) showed:

| setting | iterations | analysis time |
|---|---|---|
| itl1 = 1000, DC sweep of the code | 41978 | 46.2 s |
| itl1 = 100 (default), DC sweep of the code | 17258 | 20.7 s |

Fix: `itl1` is back at its default. The codes are now the voltages of two sources in benches/fixture.spice, decoded into bits by behavioural sources, so the TC step is two DC sweeps of the CTRL source (at 25 and 65 C) instead of 64 separate operating points. A part now takes 35 to 48 s (tt, ss_cold, ff_hot, `signoff sim ... trim --samples 0`, with other runs beside it).
