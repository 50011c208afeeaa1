# Model: failures on the way to the model row

The model row asks that the Verilog-A model follow the transistors within its limit from 0 to 70 C at nine CTRL and SEL pairs. The model is fitted from block benches at the corner being judged (terpico/blocks.py, terpico/model.py) and compiled by OpenVAF. Each failure below was met while building it, with its cause and fix.

## 1. Bench hung on a long netlist

Cause: terpico/spice.py wrote the whole command list into ngspice's stdin before reading stdout. With several thousand lines of output, both pipes filled and both processes waited for ever.

Fix: the commands are written from a thread while the main thread reads.

## 2. Surfaces read back with four digits

Cause: the first block benches read their currents with ngspice `print`, which gives five significant digits; the logarithm of a 3 pA current then carries a 1e-4 relative step, and the least-squares fit of a cubic surface turned it into 1 mV of core error.

Fix: `sweep_table` writes each sweep with `wrdata` (full double precision) and `read_table` refuses short, garbled or header-only files.

## 3. Source law as one straight line in ln I (first attempt)

Cause: ln of the native unit's current was first fitted as linear in the body voltage and quadratic in temperature. The residual was 0.04 in ln I (4 % in current), which moves the core by about 1 mV through the stack's slope.

Fix: a 4 x 4 surface in t and body voltage, held inside +-0.15 V of 0.4 V and carried on straight with its edge slope outside; supply terms added from the 1.2 and 1.8 V sets.

## 4. Mux leakage with a law per temperature

Cause: the mux's four leakage terms (per tap, per routed level, and the output node's constant and slope) were first given a free amplitude at every temperature. Between 0 and 30 C the terms are below a femtoampere and the nine-code least-squares problem is ill-conditioned: amplitudes of both signs at 1e-13 A cancelled, and the model's vref error at 0 C grew to several mV at codes the fit had not seen.

Fix: one temperature law exp(t1 t + t2 t^2) shared by the four terms, found on a grid; only the four amplitudes are fitted by least squares.

## 5. Divider bench at a 0.5 V core

Cause: the divider bench forced the core at 0.30, 0.40 and 0.50 V. At 0.50 V the mux's inner nodes sit within 100 mV of the supply and their junctions leave the exponential region the leakage terms assume, which pulled the fit away at the cores the macro uses (0.33 to 0.42 V).

Fix: the bench forces 0.30 and 0.40 V only, the range the trimmed macro covers at every locked corner.

## 6. Model operating point did not converge

Cause, three faults found one after another in a deck with the model alone:
- `pow(x, 2)` with x = 0: the compiled derivative of pow is pow(x, y) y / x, a NaN at zero supply offset;
- the string's chord conductance I/V at a zero core voltage, 0/0 at the first Newton step;
- a function call nested inside another call (`cubic(cubic(...), ...)`) returned a wrong value (ln I of -0.32 in place of -26.2); the installed OpenVAF does not evaluate such nesting correctly.

Fix: products in place of pow, the unit's current written as Is (1 - exp(-V/VT)) (finite at zero), each inner polynomial into its own variable, and an exponential held linear above an argument of 40. The model's core voltage and vref then match the Python equations to five digits at CTRL 16, SEL 32, tt, 25 C (0.38966 V and 0.29538 V).

## 7. Stack mismatch read at a fixed current

Cause: the first spread bench fed the diode stack 50 pA and took the spread of its voltage. At ff, 70 C that current barely lifts the stack off its junctions' zero-bias leakage (14 mV across it), so the spread came out at 1.3 mV against 9 mV at tt and ss, and the population would have drawn ff parts with too little stack mismatch.

Fix: the stack is held at 0.4 V, where the core sits, and the bench prints ln of its current and that log's slope per volt. The population draws a stack offset of sigma(ln I) over the slope (9.4 mV at ff_hot on four parts).

## 8. Population and plot runs could not load their decks

Cause: terpico/spice.py started ngspice inside the run folder but gave it the deck's path as the caller wrote it. `make population` and `make plots` pass folders relative to the project, so ngspice looked for build/... inside build/... and every command answered "no circuit loaded". The benches under signoff were not hit, because signoff hands them absolute folders.

Fix: a Session resolves its folder first, and a test starts one from a relative folder.
