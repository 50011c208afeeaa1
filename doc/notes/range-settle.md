# Settling after a RANGE change

The tester moves RANGE and SEL together (range 0 at SEL 16 to range 1 at SEL 39, the start
code of range 1, and back), and then waits 10 s before it reads vbuf. The settle bench
measures the time until vbuf is within 0.1 mV of its final value at ss, 25 C
(`signoff sim signoff/terpico.toml settle --corner ss_cold --at temp=25 --samples 0`).

With every pass device at W 1 um, L 0.5 um, vbuf takes 16.8 s after RANGE rises and 8.8 s after
it falls (build/settle_rw). On the way down vref must lose 144 mV of its 3 pF through the
selected path of range 1, whose seven pass devices see a source near 147 mV, their gates at 0 V
and their wells about 0.3 V higher, so each sits deep in weak inversion. On the way up the path
to a 290 mV tap is several times stronger.

## Attempts

| change to the lower half's pass devices above level 1 | after RANGE rises | range 1 error, ss_cold trim | run |
|---|---|---|---|
| none (W 1 um, L 0.5 um) | 16.8 s | 2.84 mV | build/settle_rw, build/trim_ss_rw |
| W 2 um at levels 2 to 7 (63 devices and their dummies) | 9.78 s | 5.81 mV | build/settle_w2, build/trim_w2 |
| W 2 um at levels 5 to 7 only | 15.6 s | 5.49 mV | build/settle_w2b, build/trim_w2b |
| L 0.35 um at levels 2 to 7 | 19.3 s | not run | build/settle_l35 |

The wider devices meet the 10 s with little margin, but their junctions double the leakage
into range 1's taps at ss, 70 C (mux in 901 % against 397 % of the string current,
build/leak_w2) and leave range 1's trimmed error at ss_cold 0.2 mV under its locked 6 mV, which
the 40-part yield would not survive. The shorter devices leak more, which moves the final value
and slows the tail. We kept W 1 um, L 0.5 um, and the row stays unmet at 16.8 s.

The reviewer of the built form proposed wells for the lower half on a tap near its top (n64)
rather than on n0. That cuts the body bias of the range 1 path from about 0.3 V to under 0.1 V
and the reverse bias of its junctions with it. It is a new connection between the string and
the mux, so it needs its own review before it is built.
