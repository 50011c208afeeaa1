# Model

The Verilog-A model (models/terpico.va) stands in for the whole macro on its pins, range pin
included. Its parameters are fitted at each corner from block benches run inside the model bench
(terpico/blocks.py, fitted by terpico/model.py), and the model row holds it against the macro on
transistors from 0 to 70 C at nine CTRL, RANGE and SEL sets.

## Form

- The core node balances the native source against the diode stack and what the string and the
  tree draw from it, as before.
- The string is solved with its leakage. Each pass takes every node's leakage at the last pass's
  node voltages, finds the top unit's current that brings the chain of 128 units down to vss (each
  unit's voltage by Newton's method on ln I), and puts the nodes where the chain leaves them. Five
  passes settle it.
- The leakage of a node is its own n-well, the p+ diffusions of the tree under a well above it
  (one share a tap and one share a routed level, each a fitted multiple of one pass device's
  junction), and the off devices of the tree. Each off device joins the two taps that the code
  routes onto its ends, and passes the current of its class (short, long, dummy) at its gate
  drive, drain voltage and well bias.
- The wells and gates follow the form read from the netlist: on n0 under gates at vdd, or on
  rail0 and rail1 under gates at rail0. rail0 is a quadratic in n0 and t, rail1 in n64 and t.
- The output draws what its own network draws (the assist, vref's loads, the lower RANGE well)
  less what the off RANGE device brings in from the other half. The selected path is a chain of
  on devices whose strength is the reciprocal sum of their own forward currents, and the output
  sits where that path passes what the output needs.
- With the wells on n0 the core also feeds them (the feed law).

The nine sets hold both ends of each range and both ranges at every CTRL, range 1 inside its trim
window only:

| CTRL | range 0 SEL | range 1 SEL |
|---|---|---|
| 0 | 63 | 24, 63 |
| 16 | 0, 32 | 40 |
| 31 | 0, 63 | 24 |

Every sweep runs from 70 C down to 0 C, each point from its neighbour's solution (entry 20).

## Block benches

| bench | what it gives | points |
|---|---|---|
| source | one native unit's current over the core, t and vdd, from CTRL 0 and 31 | 3 supplies, 7 cores, 8 temperatures |
| stack | the two diodes' current over the core and t | 20 currents, 8 temperatures |
| string | one unit's law, from the current at the top of the drawn string | 9 cores (0.8 to 10 mV a unit), 8 temperatures |
| nwell | one string n-well's reverse current and the gmin across it | 0 to 0.6 V, 8 temperatures |
| pass devices | ln of each off class's channel current over drain saturation, above 10 aA | 11 sources at a 0.6 V gate, 5 drains, 4 well biases, 8 temperatures |
| on devices | forward current of a short and a long device with the gate at vss | 25 sources, 5 well biases, 8 temperatures |
| pass junction | one short device's diffusions under their well | 0 to 0.6 V, 8 temperatures |
| output node | current that the output's network draws from a forced output | 10 to 550 mV, 8 temperatures |
| divider | the string, its wells, the tree and the output from a forced core: every node voltage, vref, the core's current and the rails or the feed | range 0 SEL 0, 32, 63 and range 1 SEL 24, 40, 63 at three cores, 8 temperatures each |

The divider's cores span what CTRL 0 and 31 reach from 0 to 70 C with the string alone, and 5 mV
beyond. Its readings give the current out of each node into the tree from the node's balance of
its two units and its n-well by the model's own laws, so a fit to them makes the model's chain
give back the node voltages that were read. Eight amplitudes are then fitted by least squares
over every node of every reading: the tap's and the routed level's junction multiples, the
output's scale and the RANGE drains' push-in, and the scale of each off class (each within a few
percent of 1 at every corner, since the classes' laws come from their own bench).

## Results

Model row, `signoff sim signoff/terpico.toml model --corner CORNER --samples 0` (model against
the schematic with the extracted string):

| corner | error_mv (row at most 1 mV) | worst set | CPU of one core | run |
|---|---|---|---|---|
| tt | 0.128 mV | CTRL 0, range 0, SEL 63, 40 C | 74.0 s | build/m_g_tt |
| ss_cold | 0.802 mV | CTRL 31, range 0, SEL 0, 0 C | 98.9 s | build/m_g_ss_cold |
| ff_hot | 0.278 mV | CTRL 0, range 1, SEL 63, 0 C | 68.2 s | build/m_g_ff_hot |

These are on the rails as merged at 3245454, with Xp6_1 back at L 0.5. With Xp6_1 at L 1.5 (the
merge at 5665981) the model read 0.126, 0.804 and 0.134 mV (build/m_f_tt, build/m_f_ss_cold,
build/m_f_ff_hot). On the tree with its wells on n0, before either, it read 0.135, 0.799 and
0.144 mV (build/m_v6_tt, build/m_v6_ss_cold, build/m_v6_ff_hot). The first model read 0.49, 1.97
and 0.72 mV there (build/m_base_tt and build/m_base_ss give 0.4905 and 1.9671 mV).

The bench prints the CPU of each step. At ss_cold the block benches take 47.8 s, the fits 1.5 s,
compiling and running the model 15.8 s (OpenVAF takes about 11 s) and the macro 33.6 s.

The planted shifted-taps fault, applied to a copy of the worktree at 3245454, fails the row at
every set by about one tap step: 2.47 to 3.41 mV at tt, 2.92 to 4.46 mV at ss_cold and 1.85 to
3.01 mV at ff_hot, where the step is smallest (runs build/f3_tt, build/f3_ss and build/f3_ff of
that copy). On the tree before (Xp6_1 at
L 1.5) it read 2.47 to 3.36 mV at tt, 2.91 to 4.48 mV at ss_cold and 1.98 to 2.99 mV at ff_hot.

At the three corners the fitted scales of the off classes lie between 0.88 and 1.07 and the
output's scale between 0.94 and 1.06. The junction multiples come out at 0.85 to 0.89 a tap and
2.55 to 2.63 a routed level, where one pass device's two half diffusions count 1. The path's scale
lies between 0.21 and 0.53, since the chain's devices see far less drain voltage than the bench's
0.15 V.

## Failures and fixes

The entries 1 to 8 were met while building the first model (range 0, the 64-tap mux).

### 1. Bench hung on a long netlist

Cause: terpico/spice.py wrote the whole command list into ngspice's stdin before reading stdout. With several thousand lines of output, both pipes filled and both processes waited for ever.

Fix: the commands are written from a thread while the main thread reads.

### 2. Surfaces read back with four digits

Cause: the first block benches read their currents with ngspice `print`, which gives five significant digits; the logarithm of a 3 pA current then carries a 1e-4 relative step, and the least-squares fit of a cubic surface turned it into 1 mV of core error.

Fix: `sweep_table` writes each sweep with `wrdata` (full double precision) and `read_table` refuses short, garbled or header-only files.

### 3. Source law as one straight line in ln I (first attempt)

Cause: ln of the native unit's current was first fitted as linear in the body voltage and quadratic in temperature. The residual was 0.04 in ln I (4 % in current), which moves the core by about 1 mV through the stack's slope.

Fix: a 4 x 4 surface in t and body voltage, held inside +-0.15 V of 0.4 V and carried on straight with its edge slope outside; supply terms added from the 1.2 and 1.8 V sets.

### 4. Mux leakage with a law per temperature

Cause: the mux's four leakage terms (per tap, per routed level, and the output node's constant and slope) were first given a free amplitude at every temperature. Between 0 and 30 C the terms are below a femtoampere and the nine-code least-squares problem is ill-conditioned: amplitudes of both signs at 1e-13 A cancelled, and the model's vref error at 0 C grew to several mV at codes the fit had not seen.

Fix: one temperature law exp(t1 t + t2 t^2) shared by the four terms, found on a grid; only the four amplitudes are fitted by least squares. (Replaced by the tree's own laws, entry 10.)

### 5. Divider bench at a 0.5 V core

Cause: the divider bench forced the core at 0.30, 0.40 and 0.50 V. At 0.50 V the mux's inner nodes sit within 100 mV of the supply and their junctions leave the exponential region the leakage terms assume, which pulled the fit away at the cores the macro uses (0.33 to 0.42 V).

Fix: the bench forces 0.30 and 0.40 V only, the range the trimmed macro covers at every locked corner. (Replaced by cores taken from the corner's own CTRL 0 and 31, entry 20.)

### 6. Model operating point did not converge

Cause, three faults found one after another in a deck with the model alone:
- `pow(x, 2)` with x = 0: the compiled derivative of pow is pow(x, y) y / x, a NaN at zero supply offset;
- the string's chord conductance I/V at a zero core voltage, 0/0 at the first Newton step;
- a function call nested inside another call (`cubic(cubic(...), ...)`) returned a wrong value (ln I of -0.32 in place of -26.2); the installed OpenVAF does not evaluate such nesting correctly.

Fix: products in place of pow, the unit's current written as Is (1 - exp(-V/VT)) (finite at zero), each inner polynomial into its own variable, and an exponential held linear above an argument of 40. The model's core voltage and vref then match the Python equations to five digits at CTRL 16, SEL 32, tt, 25 C (0.38966 V and 0.29538 V).

### 7. Stack mismatch read at a fixed current

Cause: the first spread bench fed the diode stack 50 pA and took the spread of its voltage. At ff, 70 C that current barely lifts the stack off its junctions' zero-bias leakage (14 mV across it), so the spread came out at 1.3 mV against 9 mV at tt and ss, and the population would have drawn ff parts with too little stack mismatch.

Fix: the stack is held at 0.4 V, where the core sits, and the bench prints ln of its current and that log's slope per volt. The population draws a stack offset of sigma(ln I) over the slope (9.4 mV at ff_hot on four parts).

### 8. Population and plot runs could not load their decks

Cause: terpico/spice.py started ngspice inside the run folder but gave it the deck's path as the caller wrote it. `make population` and `make plots` pass folders relative to the project, so ngspice looked for build/... inside build/... and every command answered "no circuit loaded". The benches under signoff were not hit, because signoff hands them absolute folders.

Fix: a Session resolves its folder first, and a test starts one from a relative folder.

Further failures, met while giving the model its range pin and the tree's own leakage.

### 9. Model row missed at ss_cold with the 128-tap mux

Cause: the worst point was CTRL 0, SEL 63 at 0 C (1.97 mV), which reads n0 and so no division at
all. With the wells on n0 the tree draws a feed from the core: 0.10 to 0.17 pA at 0 C, linear in
the core (0.37 pS, the same at ss and ff), and several pA at 70 C. At ss, 0 C the source gives
about 3 pA at CTRL 0, so the missing 4 % moved the core by 2 mV. The leakage terms had also been
fitted to the first mux on vdd, and the lower half had none.

Fix: the divider bench reads the feed through a 0 V source in series with the wells' resistor,
and the model draws it from the core while the wells sit on n0, as a saturating junction plus a
conductance fitted to every reading.

### 10. Leakage terms fitted to the divider alone (three attempts)

Cause: at ss, 0 C the string carries 20 to 30 fA, and the tree's off devices, with their gates
only 0.13 to 0.3 V above sources near n0, are a large share of that. The off RANGE device alone
lifted n64 by 45 to 134 mV at a 0.47 V core at ss (forced core). We tried:
- junction terms only (a saturating and an ohmic term a tap and a level): 2.6 mV left at
  0.26 to 0.33 V cores;
- an exponential law for each class of off device with a shared slope, temperature law, body
  effect and DIBL found on a grid: 18 mV left, with a slope of 1.02 VT against 1.37 read from
  the data, since the law could not follow the drain and well dependence;
- each class's law from a bench of one device (35 terms in gate drive, t, drain and well bias)
  and a free scale a class: the scales came out at 0.92 to 0.995 and the worst bend at
  0.26 to 0.33 V cores fell to 0.36 mV at ff.

Fix: the third. The pass junction's law comes from its own bench in the same way.

### 11. Pass devices without junctions passed 10 fA

Cause: with ad = as = pd = ps = 0 the kit's model passed a constant 10 fA from the well into the
drain at every temperature and bias, which hid the channel below 1e-14 A.

Fix: the device benches give the junctions 1e-6 um2 and um.

### 12. Junction current read at the well

Cause: the well's own source read the sum of the model's body network and carried 5e-17 A of
noise either way, larger than the 0 C current of one device's diffusions.

Fix: the junction bench reads the current where it leaves the diffusions.

### 13. Sense sources on every tap

Cause: 128 zero-volt sources between the string and the mux, to read the tree's current tap by
tap, sent the divider's cold start at ss, 0 C and a 0.47 V core to the transient fallback. A
two-dimensional DC sweep (core inside temperature) to avoid cold starts restarted gmin stepping
at every point and failed at 0.40 V.

Fix: no sense sources. The current out of each node comes from its balance of its two units and
its n-well. We first read the units' drain currents and the diodes' currents device by device,
but a string without any mux showed a balance error of 2 to 8e-18 A a node at ss, 0 C that way,
so the balance is taken with the model's own unit and n-well laws, which also makes the fit give
back the node voltages that were read (entry 21).

### 14. The divider's table cost 5 s a sweep

Cause: Session.sweep_table makes a vector with `let` for each probe, and with 388 probes that
took some 5 s a sweep at ss. Handing the expressions to wrdata directly then gave 131 columns for
132 names: wrdata reads `-i(vcore)` after another column as a subtraction.

Fix: the divider writes its table with wrdata directly, probes i(vcore) and negates it, and a
probe with a space or a leading minus fails.

### 15. Leakage laid over the ideal division

Cause: the first model bent the ideal division by each node's leakage through the string's
linear response. Against the divider at ff, a 0.40 V core, range 1 SEL 63 that left 3.3 mV.

Fix: the string is solved with its leakage (the Form section); against the same readings that
left 0.28 mV.

### 16. OpenVAF with the string's nodes

Cause: a module with 128 internal nodes and the tree's contributions between them compiled in
428 s (a 5.8 MB library). An algebraic chain on real arrays took 85 s, most of it for the
device list held in integer arrays read by a runtime index.

Fix: the chain on real arrays inside the module, each device decoded from its index, the class
laws written out as macros. The module compiles in 10 to 14 s.

### 17. Compiled model with no operating point

Cause: gmin stepping, source stepping and the transient op all failed at range 1, SEL 24, 70 C
(8 minutes for two points): the chain took the top unit's current as its voltage over the core
divided by that voltage, 0/0 at the solver's zero start. Once past that, the unit's Newton
steps overshot where the leakage was many times the string current.

Fix: the chain is solved at no less than 1 mV of core, each unit's voltage by Newton's method on
ln |I| with its steps held within 30 VT, and node voltages inside 0 to vdd while far from the
solution. The bench holds the compiled model against its own equations at one set (to 20 uV).

### 18. Extreme readings set the amplitudes

Cause: readings whose leakage swamps the string (n64 lifted 100 mV at ss, a 0.49 V core) took
over the least squares, and the RANGE drains' push-in came out at -6.3 and the output's scale
at 1.13.

Fix: each reading is weighted down by its leakage over the string's current (push-in 1.6,
output scale 0.99 on the same readings).

### 19. The output's offset as a resistance

Cause: the output's offset from its tap was first taken as the path's current times a fitted
resistance. At ff, 0 C and a 0.222 V core range 0 SEL 63 read vref 97 mV below n0, which no
resistance law followed (96.9 mV left).

Fix: the path is the chain of its own on devices (a bench of its own), it passes at most its
strength once the output stands a few VT below the tap, and the output sits where the path passes
what it needs, with the output's network and the off RANGE device taken at the output itself.
That reading then turned out to be the state of entry 20.

### 20. The rails tree leaves its logic state at ff, 0 C

Cause: at CTRL 0 the macro's cold start at 0 C, ff_hot, found a second DC state: selt0 and rangeb
at 0.016 V against rail0 at 0.418 V, both RANGE devices on, n0 at 0.211 V and vref at 107.1 mV.
Swept down from 20 C the same part holds 257.1 mV with rangeb at 0.435 V, which is where the
model sits (257.12 mV). With the core forced at 0.232 V and 0 C the divider is in that state at
every code (selb0 at 0.050 V against 0.435 V). ngspice on the macro deck of run
build/m_r4_ff_hot, swept up from 0 C and down from 20 C, shows both states.

Fix in the bench: every sweep starts at 70 C and runs down, the macro's select and RANGE lines
are read at every point and a line on the wrong side of half its supply fails the bench, and
divider points in that state are left out and listed (6 at ff_hot, all at 0.232 V and 0 C). The
state itself belongs to tap_mux and is on the pending list.

### 21. About 0.5 mV of ss_cold's figure is the reference's

The row's worst point, CTRL 31, range 0, SEL 0 at 0 C, reads 0.80 mV, and the model stands
0.3 to 0.8 mV above the divider at 0 C at every code there. A string alone at ss, 0 C (a 0.408 V
core) passes 1.5 % less current out of its bottom than into its top (0.7 to 2.4 % over the
string bench's cores), and n64 sits 0.74 mV below the 0.2040 V that its n-wells leave room for
(they explain 0.09 mV). At 30 and 70 C the imbalance is under 0.1 %. It is about 1e-4 of the
unit's current a node, the size of reltol, and a tighter reltol (1e-5, 1e-6) sends even the
string alone to the transient fallback. The model keeps its balance exactly, so it reads that
much above the transistors at ss, 0 C.

### 22. Divider cores and rails

Cause: the divider first forced fixed cores. Cores from the corner's own CTRL 0 and 31 with a
15 mV margin put the lowest ff core at 0.222 V, where the tree leaves its logic state at 0 C. A
rail law linear in the core left 12 mV at rail1, since rail1 follows n64 and n64 is lifted at
SEL 63 of range 0; a rounded clamp on rail0 left 13.6 mV near vdd.

Fix: cores from CTRL 0 and 31 at 0 and 70 C with the string alone, 5 mV beyond; rail0 a quadratic
in n0 and t, rail1 in n64 (where the chain puts it) and t, each read from the divider (0.4 to
0.5 mV left).
