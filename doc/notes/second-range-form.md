# Second range: the form given to review

This is the change to the architecture for the second output range, as it was given to one
reviewer before the mux was built. The reviewer's cases and what became of them are in
doc/design_review.rst under "Second range review".

## New pin

`range` is a static input in the vdd domain, driven like SEL. 0 keeps today's window
(SEL = s selects n(63 − s), about 250 mV), 1 selects n(127 − s) for about 125 mV. It enters the
mux only.

## tap_mux

- Ports: n0 to n127, sel0 to sel5, range, tap, vdd, vss.
- Levels 1 to 6 are two copies of today's six-level tree, one over n0 to n63 and one over n64
  to n127. Both copies share the six select inverters, so in each half SEL = s selects the
  child index 63 − s.
- Level 7 joins the two roots onto node tap: one pass device gated by range (on at range = 0)
  for the upper half, one gated by its complement for the lower half. A seventh inverter makes
  the complement.
- Every pass device and every dummy is a pfet_01v8_lvt whose n-well is on the core node n0.
  No junction of the tree sees vdd. Dummies (gate on vdd) sit between neighbouring pairs, so
  every tap diffusion lies between two gates.
- Inverters: nfet_01v8 and pfet_01v8_hvt, W 0.42 um, L 4 um, on vdd, as today.
- Sizes: W 1 um, L 0.5 um at every level as the first cut. The lower half's nodes run from
  Vcore/128 (about 3 mV) to Vcore/2.
- Junction balance: at ss, 70 C the string carries about 6.4 pA, and each string n-well takes
  about 15 fA out of its tap (28 to 30 % of the string current in all). A minimum pfet_01v8_lvt
  diffusion (W 1 um, 0.29 um2) pushes about 20 fA into a node 0.1 V or more below its n-well.
  Each tap's level-1 diffusion is sized so that its own push-in, plus the tap's average share of
  the push-in of the 126 inner nodes (each inner node's junction current flows through on
  devices to one tap), equals that tap's n-well loss at ss, 70 C. The p+ junction at tap k is
  reverse biased by Vcore k/128, so above about n30 (under 3 VT) its push-in falls off and
  cannot balance the n-well there. Those taps sit next to the core node, which the stack holds
  at a few hundred MOhm.
- DC state of the inner nodes: at every level one device of each pair is on, so every inner
  node reaches one tap through on devices. The weakest such path serves range 1's lowest taps
  (n120 to n127, 3 to 25 mV): each on device there has a VSG of a few mV with its well 0.3 to
  0.47 V above its source, tens of TOhm. A first check is whether ngspice finds every operating
  point at ss, 0 C, at 0.6 and 1.8 V, without the transient fallback.

## Top level

- The mux's n-wells on n0 get one ps2nw diode on n0, sized from the mux's wells, as the string's
  wells have. First estimate: 540 um2 of well and 780 um of edge, about 0.4 pF on n0.
- The start-up assist's isolation switch (Smain, tap to vref) moves its well from vdd to n0,
  which gives the assist a new port on n0.

## Trim

- TC step as today in range 0 at SEL 32. Both ranges share its CTRL.
- Range 1's level step at 25 C starts at s1 = (63 + s0)/2, rounded down, and walks one code at a
  time toward 125 mV until two neighbouring codes bracket it. The nearer one is kept, and a tie
  goes to the lower code.
- The tester's CSV gains a range column.
