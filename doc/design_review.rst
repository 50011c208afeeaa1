Design review
=============

The plan was reviewed before design by working concrete cases through it at the worst corner.
Each finding below held for the plan. The table keeps the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it. A second set of cases came after
the first cut and sits under its own heading.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - tt, 25 to 65 C, any CTRL: with the plan's first sizing the core slopes near -0.8 mV/K and
       CTRL cannot zero it.
     - serious
     - The diode width and length set the zero-TC condition and CTRL trims it. At L = 0.35 um the
       kit's diode drops only 20 mV at 200 pA, so the diodes are W 2 um, L 4 um (note
       core-diode-length). The native keeps its gate on its source.
     - core bench at tt, ss and ff (rows core_slope_low, core_slope_high, core_zero_code), then
       trim.tc_mv
   * - R2
     - ff, 25 C, TC-zero code: Vcore moves with the pMOS threshold corner until no SEL code reaches
       250 mV.
     - serious
     - Vcore centred near 0.38 V at tt, wide and long stack devices.
     - core bench row core_window at each corner, trim.error_mv, yield
   * - R3
     - ss, 0 C start-up with the string sized for a small share at ff, 70 C: the lowest tap settles
       in tens of seconds.
     - serious
     - String share set near its limit at ff, 70 C. A precharge follows if start-up still misses.
     - startup at ss_cold with SEL 0 and CTRL 31, trim.string_ratio at ff_hot
   * - R4
     - ss, 70 C, trimmed part: n-well and mux junction leakage bends the taps by several mV.
     - serious
     - Minimum junctions, leakage limited per polarity, string share near its limit.
     - leakage bench at ss_cold and ff_hot (rows leakage_nwell, leakage_mux_out,
       leakage_mux_in), trim.tc_mv
   * - R5
     - ss, 0 C: ngspice's gmin across the 128 n-well diodes draws current that exists only in
       simulation.
     - serious
     - gmin and abstol at 1e-18.
     - recorded ss_cold run with gmin at a tenth (note gmin-check)
   * - R6
     - ss, 65 C: a failed operating point leaves an old value, two codes tie and the wrong one is
       kept.
     - serious
     - Every read starts from a sentinel, every batch is checked for errors and the transient
       fallback, the bench exits non-zero, and the tie rule is complete.
     - tests of terpico/trim.py and terpico/spice.py, including a failing analysis
   * - R7
     - yield at ss_cold: offset mean and 40-part statistics were left out of the error table.
     - serious
     - Offset budget 1.0 mV sigma and 0.3 mV mean, gain at least 70 dB.
     - buffer_offset (row offset and project row offset_spread), yield
   * - R8
     - a yield part whose codes are changed by parameters may redraw its mismatch.
     - moderate
     - Codes are set by altering pin sources in one ngspice session.
     - the trim bench reads its first point again and fails on a move of more than 1 uV
   * - R9
     - CI time with a full SEL scan and 15 temperatures per part.
     - moderate
     - SEL by bisection and neighbours, 10 C steps, per-part CPU printed.
     - trim.cpu_s, wall time of .ci/run in the closing record

Second review
-------------

These cases came from reading the plan and the specification after the first cut was planned.
Each was checked with the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A slow part at 25 C is swept at 100 ms a code. The readings lag the code changes, the 25
       and 65 C differences shrink, and the TC step lands on an end code. The DC trim bench
       cannot show it.
     - serious
     - The trim procedure requires a 10 s wait after every CTRL, SEL, temperature and trim_en
       change. The slow part at 25 C needs 7.8 s after trim_en rises and 8.0 s after SEL steps
       from 32 to 16 to come within 0.1 mV.
     - settle bench at ss, 25 C (rows settle_enable, settle_step)
   * - S2
     - The kit's sf and fs corners move the native and pMOS thresholds apart. At sf the core has
       no TC zero and Vcore nears the supply, at fs Vcore at the TC zero is 67 mV, and no SEL
       code reaches 250 mV.
     - serious
     - None found yet (note skew-corners).
     - core and trim benches at sf and fs, run outside CI (signoff/pending, skew_corners)
   * - S3
     - n-well and p+ junction leakage need not track on silicon, so a balance of the net hides
       the loss of each polarity. Nodes n64 to n127 have no mux junction at all.
     - serious
     - Leakage is limited per polarity. The mux now has pMOS pass gates only (no n+ junction on
       any tap), but at ss, 70 C the string n-wells still take 28 % and the mux pushes in 23 %
       of the string current.
     - leakage rows leakage_nwell, leakage_mux_out, leakage_mux_in at ss_cold and ff_hot, 70 C,
       and the trim with each junction kind doubled in turn (rows leakage_nwell_doubled,
       leakage_pplus_doubled). At ss the doubled n-wells give 15.1 mV and the doubled p+
       junctions 12.7 mV of worst error, so the case stays open (signoff/pending)
   * - S4
     - A precharge of vref from the core node starts the output near +97 % of its error and
       settles through the same tap, so it cannot shorten start-up.
     - serious
     - Not built. A core-to-vref capacitor was tried and removed (note startup-precharge).
     - startup at ss_cold, SEL 0, 5, 32 and 63 (signoff/pending, startup)

Review of the first cut
-----------------------

These cases were found on the landed first cut by reading its netlists, benches and the sign-off
log, and by a 40-part ss_cold trim on a mismatch draw that CI does not use.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ss_cold, SEL 0, CTRL 31, 1 ms ramp, 1 pF outside: vref reaches 5 % after 57.1 s. The
       string share row fixes a string of a few tens of fA at ss, 0 C.
     - serious
     - The start-up assist between the mux and vref (circuits/startup_assist.spice), reviewed
       before it was built (cases A1 to A8 below).
     - rows startup, startup_sel32, startup_sel63 and assist_idle; recorded ramps and dips
       (note startup-assist)
   * - F2
     - signoff stopped the phase_margin row because the buffer runs on vtrim and the locked row
       had no reason for it.
     - serious
     - The locked row now carries its reason. The stand-in make target is gone and signoff judges
       the row at every corner.
     - row phase_margin
   * - F3
     - The tap_mux bench converged only by ngspice's transient fallback, at a 0.26 V core that no
       ss part has, at 1.8 V.
     - serious
     - The bench builds the corner's own core at CTRL 0 and 31, and a post script fails every deck
       run whose log shows the fallback (note tap_mux-bench-core).
     - rows mux_select and mux_select_high_supply, and benches/converged.py on every deck
   * - F4
     - An ss_cold part ran out of SEL codes, and another kept 4.8 mV of error beside a 10.3 mV
       tap step.
     - serious
     - A string bench prints the largest step over the mean under mismatch. No unit met the step
       bound without leaving the share window or multiplying the n-well leakage, and a wider
       stack pushed the ss TC zero out of range (note string-unit, three attempts). Yield checked
       on more draws (note yield-draws).
     - row string_step (listed), yield rows, recorded yields
   * - F5
     - Every project row was stretch, so a regression in the core window or the settling passed.
     - moderate
     - Every project row gates. Unmet ones stand in signoff/pending under their own key.
     - the sign-off log
   * - F6
     - ss, 70 C: the n-wells take and the mux pushes in a large share of the string current, and
       the trim leaves the window with either kind doubled.
     - moderate
     - Measured again with the drawn wells and the assist; attempts in note leakage-attempts.
     - rows leakage_nwell, leakage_mux_in, leakage_mux_out, leakage_nwell_doubled,
       leakage_pplus_doubled
   * - F7
     - The kit's sf and fs corners move the native and pMOS thresholds apart and no SEL code
       reaches 250 mV.
     - moderate
     - None yet (note skew-corners). Stated as a limit of the design.
     - recorded sf and fs runs (signoff/pending, skew_corners)
   * - F8
     - supply, psrr, noise and leakage ran at the typical part's codes at every corner.
     - moderate
     - supply trims the nominal part inside the deck by the tester's rule. psrr, noise and
       leakage take the worst over CTRL 0, 16 and 31 against SEL 0, 32 and 63. Each prints the
       codes of its figure.
     - rows line, psrr, noise (stretch), leakage rows

Start-up assist review
----------------------

The assist's plan (a timer charged by a string-like leakage current, a latch, a pMOS follower
at VSG = 0 and two switches) was given to one reviewer with the specification and the
architecture only. Its cases were worked with its own ngspice decks on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - ss, 0 C, 0.6 V, 1 ms ramp: the detector trips near 79 mV, the pulse lasts 0.5 s and vref
       settles in 58 s.
     - serious
     - Charger lengthened to L 1 (pulse about 4 s at ss, 0 C) and the follower widened, so vref
       reaches the tap before release.
     - row startup (2.4 s)
   * - A2
     - ss, 0 C, SEL 32: the follower's few-tenths-of-a-pA current slews 3 pF too slowly, and vref
       is released at 84 %.
     - serious
     - Follower pair at W 40 um, L 1 um.
     - row startup_sel32
   * - A3
     - Follower offset from the DIBL difference (2.4 % at SEL 0) and a mismatch sigma near 5 mV.
     - serious
     - L 1 brings the systematic offset to about 2 mV, and W 40 um divides the mismatch by two
       against W 10 um (the kit's matching constant puts the pair near 2.4 mV, not simulated
       here). After release vref settles through the tap, so the offset costs time, not
       accuracy.
     - rows startup, startup_sel32, startup_sel63 (nominal part)
   * - A4
     - After release the follower's gate sits on the tap over a channel at vdd and couples the
       supply onto the tap. A fall from 1.8 V kicks the tap.
     - serious
     - The follower's gate is fed through an nMOS and parked at vdd after release, so its
       channel vanishes. This also cured a PSRR of 23.4 dB at ff_hot that the first built form
       showed. The dip from 1.8 V still misses, through the junctions on vdd (note
       startup-assist).
     - row psrr; recorded dip from 1.8 V, 46.1 s at SEL 0 (signoff/pending,
       startup_dip_high_supply)
   * - A5
     - ff, 70 C, 1.8 V: 3.84 pA after release against 1 pA.
     - serious
     - Regular, minimum devices in place of short lvt ones. Five forms recorded. Stacks cut the
       leakage but their middle nodes broke the yield runs' convergence at ss, 0 C.
     - row assist_idle (listed at 1.67 pA)
   * - A6
     - ss, 70 C: Sout's n+ junction takes about 1 % of the string current out of vref.
     - moderate
     - Counted with the mux, whose p+ junctions push the other way.
     - leakage rows (the selected tap's mux current includes vref's junctions)
   * - A7
     - ss, 0 C, 1.8 V: Smain in series with the low taps raises the post-release time constant.
     - minor
     - None. After release vref is already within the follower's offset of the tap.
     - row startup
   * - A8
     - ss, 0 C, 1.8 V: the detector draws 10 to 60 nA while the timer crosses its threshold.
     - minor
     - None. The latch ends it within a few ms of release, and it flows only at power-up.
     - assist_idle after release

Second range review
-------------------

The plan's review of the second range and the drawn macro found five faults (S1 to S5). Each
is listed with the row or recorded run that covers it on the built design and that run's
figure. All figures are from the schematic (blocks as transistor netlists, the tap string from
its extraction).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - ss, 70 C, trimmed part: an nMOS or mixed tree pulls out more current than the string
       carries, and pMOS wells on n0 push in as much as wells on vdd.
     - serious
     - pMOS at every level with wells tied to n0, built. The per-tap junction sizing that was to
       balance push-in against n-well loss is not built (pending, mux_junction_balance).
     - leakage rows at ss_cold and ff_hot, 70 C (build/leak): n-wells out 62.1 and 0.45 %, mux
       in 396.7 and 0.92 %, mux out 20.7 and 0 %, all missed at ss and pending; doubled
       junctions at ss_cold (build/nwell2, build/pplus2): n-wells 7.52 mV (range 0) and 4.67 mV
       (range 1), met; p+ 11.66 and 7.74 mV, missed and pending; function rows at ss_cold
       (trim bench): 4.62 mV (range 0) and 2.84 mV (range 1), met
   * - S2
     - ss, 0 C, 1 ms ramp to 1.8 V, range 1: the assist's follower copies the tap high for the
       whole pulse, and the isolation switch's well on vdd makes vref take minutes to settle.
     - serious
     - Cascoded follower source at L 2 um; Smain's well on vref with its diode in the top level;
       the park of the follower's gate inside the follower's well, so its GIDL at 1.8 V no
       longer lifts the tap during the pulse.
     - assist_copy_offset row at ss_cold, 0.6 and 1.8 V, taps 0.125, 0.25 and 0.47 V: worst
       0.95 % against 2 % (build/ai_ss2); recorded start-up scan at ss_cold (build/su_scan2):
       range 0 at 1.8 V within 4.5 to 6.5 s (row startup_high_supply, SEL 32, met), range 1
       SEL 32 and 63 at 1.8 V 3.8 and 5.9 s, range 1 SEL 0 65.9 s (row
       startup_high_supply_range1, missed, pending: the lowest tap sits behind about 15 TOhm);
       dip from 1.8 V 30.0 s at range 1 SEL 63 (row startup_dip_high_supply, missed, pending)
   * - S3
     - ss_cold nominal part, range 1, 0 to 70 C: the error budget does not add up, since leakage
       does not halve with the tap and the buffer's offset is absolute.
     - serious
     - Window of 6 mV for range 1; larger buffer input pair (offset sigma 0.42 mV, pending
       against the aim near 0.3 mV, buffer_offset_aim).
     - function_range1 at tt, ss_cold and ff_hot (trim bench): 1.12, 2.84 and 1.34 mV against
       6 mV in an earlier run, 2.42, 3.16 and 1.33 mV in the CI run; function_range1_typical at
       tt: 0.72 mV against 2 mV; yield_range1: 35 of 40 at ss_cold (missed, pending) and 40 of
       40 at ff_hot; offset_125mv row: 0.42 mV sigma
   * - S4
     - ss, 0 C, 0.6 V, 1 ms ramp: the mux wells add about 0.4 pF to n0, which the stack drives
       through TOhm, so SEL 63 moves toward 15 s.
     - moderate
     - The top level carries a ps2nw diode of 540 um2 and 780 um on n0 for the mux wells, and
       the start-up bench runs with it.
     - start-up rows at SEL 63 (build/su_scan2): 7.90 s in range 0 at 0.6 V (startup_sel63,
       met), 6.11 s in range 1; the mux wells reach n0 through 1 kOhm of well resistance
       (doc/notes/mux-well-resistance.md)
   * - S5
     - A clean clone after the core is drawn: about 87 trims at 90 s a part leave no room in CI.
     - moderate
     - Range 1's search starts at (63 + s0)/2 and walks to its neighbours (3 to 4 readings
       against 8 for a bisection).
     - the trim bench's cpu_s: 123 s at tt, 113 to 154 s at ss_cold and ff_hot alone
       (build/trim_tt, build/nwell2, build/pplus2), 150 and 334 s at ff_hot and ss_cold eight at
       a time in the CI run, against 60 s, with three attempts in doc/notes/trim-cpu.md; the CI
       run took 4653 s of wall time, against 30 minutes. Met since M3 of the review of the mux
       rails: 52.1 and 26.5 s at ss_cold and ff_hot and a CI run of 1302 s

Review of the second range's form
---------------------------------

The mux's form (doc/notes/second-range-form.md) was given to one reviewer before it was built,
but that review's cases were not kept. The form as built (the 128-tap tree with its wells on
n0, and the assist with Smain's well on vref) was therefore given to one reviewer again, with
the specification and the plan only. Its decks stood an ideal core behind 300 MOhm (15 MOhm at
ff) in for the current source and stack, so Vcore was flat with temperature.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - ss, 0.6 V, core flat at 0.46 V: the mux moves the 250 mV tap (n58) from -25.8 to +25.4 mV
       off ideal division at 70 C, about 7 pA injected against 7.9 pA of string current. A
       linear CTRL trim at SEL 32 would leave 9.4 mV at n58 and 12.2 mV at n93 at 70 C.
     - serious
     - None built. The reviewer suggests wells on local taps rather than n0, so that the
       junctions see millivolts. The real core's CTRL trim absorbs more of the bow than the
       flat core shows.
     - function rows at ss_cold (trim bench): 4.62 mV (range 0) and 2.84 mV (range 1), met;
       leakage rows, missed and pending; pending mux_junction_balance
   * - M2
     - ss, 25 C, mux with assist, one process: after an alter from range 1 SEL 34 to SEL 35 the
       reviewer's deck found no operating point (gmin, source stepping and the transient
       fallback all failed). At ss, 0 C six of twelve of its operating points failed, some also
       without the mux.
     - serious
     - None needed on the bench: the trim bench continues every read from the last solution
       with the real core, and reads range 1 at SEL 32 to 34 at ss_cold without a failure.
     - trim bench at ss_cold, nominal part and 40 yield parts, all of which ran without the
       transient fallback in the CI run
   * - M3
     - ss, 0 C, range 1 SEL 0 (n127 at 3.7 mV), mux output without assist: 1753 uV at 0.6 V and
       1724 uV at 1.8 V against 1450 uV.
     - moderate
     - None. The tap_mux bench, with its own core and output load, reads range 1 SEL 0 within
       the bound; range 1's low codes are listed as unusable (pending, range1_low_codes).
     - mux_select_range1 and mux_select_high_supply_range1 rows (tap_mux bench, CI run)
   * - M4
     - One trimmed part: about 90 operating points at 1.6 to 4 s each, 144 to 369 s against 60 s.
     - moderate
     - The TC step is one DC sweep a temperature. Still over budget.
     - trim bench cpu_s (S5), met since M3 of the review of the mux rails

Cases that held in the reviewer's decks: selection error at the trim codes (under 300 uV at ss
from 0 to 70 C and at ff, 70 C), convergence of all sixteen operating points at ff, 70 C, the
range 1 start code against a 2-code bow at ss, 25 C, and line sensitivity of 0.45 %/V at range
1 SEL 34. It found about 2 pF on n0 from the gate-to-well capacitance of the dummies and the
off pass devices; the kit's models carry that capacitance in every simulation. It did not
check range toggles, start-up with the real core, the dips, GIDL at 1.8 V, mismatch, tt, the
buffer, noise or PSRR.

Review of the mux rails
-----------------------

The clean-clone CI run of the second range showed a fault of the plan itself, and the plan's
change (the tree's wells and gate high level on two rails that follow the string, range 1's
trim window, a bisected TC step) was given to one reviewer with the specification, the plan and
the built netlists and notes. Its cases M0 to M4 are below, M0 to M2 with the rails as built
(note mux-rails).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M0
     - ss_cold, 0.6 V, CTRL 0, SEL 63 (vref on n0), 10 Hz. About 120 dummies and the off pass
       devices hold some 3 pF of gate at vdd over n-wells on n0, which the stack holds with a few
       nS. PSRR fell from 42.0 dB (first mux) to 17.6 dB against 30 dB, the wells' junction drew
       its 70 C leakage from the core, and the model row reached 2.02 mV at ss_cold.
     - serious
     - The tree's wells and every gate high level moved onto rail0 (native follower from n0,
       clamped by vdd) and rail1 (its own follower from n64), each with a sink of four long native
       units and reaching its wells through 1 kOhm. Fourteen select inverters on rail0 drive every
       gate, dummies included. Rmuxwell and Dmuxwell left n0; the wells' diodes sit on the rails
       in the top level.
     - locked psrr row over both ranges with each path's share: 37.4 dB at tt and 52.2 dB at
       ff_hot in the CI run; at ss_cold 40.9 dB on the form before the output's drain balance
       (build/r8_psrr_ss_cold), and no figure in the CI run, where six of the deck's operating
       points fell back (pending list); locked model row over both ranges (0.13, 0.80 and
       0.28 mV in the CI run); the rail margin rows of the tap_mux bench; leakage rows
   * - M1
     - ss, 25 C, 0.6 V, range 0 SEL 16 to range 1 SEL 39: the lower RANGE device in rail0's well
       would see 0.42 to 0.46 V of body bias, and an unbounded D1 on rail1 would weaken the six
       lower devices, so settling after RANGE rises would take 10 to 32 s against 10 s.
     - serious
     - The lower RANGE device sits in a minimum well of its own on the output (diode
       Dwell_range1, sized from the device as it would be drawn, 4.3 um2 and 9 um). rail1's
       follower (W 1, L 4) holds D1 at 84 to 121 mV at every corner, under half the ff core.
     - rail1_margin and rail1_margin_ceiling rows at 0.6 and 1.8 V; settle_range_up at SEL 24, 40
       and 63 (6.95, 8.54 and 8.98 s at ss, 25 C on the first rails, build/r2_settle*, against
       14.6 s on n0); range 1 selection rows at ss_cold, 0.6 and 1.8 V
   * - M2
     - ff, 70 C, 1.8 V, range 1 SEL 63, CTRL 0 core: the off RANGE device of the upper half sees
       VSG = -D0 beside on devices of VSG = 0.13 V, and with D0 = 0.1 V the output sits 0.8 to
       1.4 mV above n64.
     - moderate
     - D0 is 0.24 to 0.28 V at ff, 70 C (follower W 40, L 1, sink 9 pA at tt); at 0.6 V rail0
       sits on its clamp, so its margin there is vdd minus n0. The upper RANGE device and the
       level 6 device beside the upper half's root now have L 1.5 (case R1).
     - rail0_margin_fast rows at 0.6 and 1.8 V (203.8 and 254.1 mV at ff_hot, build/r6_mux_ff06
       and build/r6_mux_ff_hot); mux_select_range1_top (3.4 uV at 0.6 V, 2.5 uV at 1.8 V, same
       runs)
   * - M3
     - The nominal part at tt cost 123 s (TC step 85.7 s, level steps 7.7 s, check 26.8 s,
       reread 2.0 s). Bisection alone leaves about 14 of the 64 TC readings, so about 55 s at
       tt, 85 s at ss_cold and up to 150 s for the slowest ss part, against 60 s. A tester that
       bisects at both temperatures moves the chuck at every step.
     - moderate
     - The TC step bisects on the sign of the 25 to 65 C difference and reads the codes on each
       side of the crossing (12 readings on every part run). The cause of the cost of each
       reading was found (note operating-point): in the kit's HSPICE mode every DC point started
       cold and ended in gmin stepping. The command benches now take XSPICE's DC path, where a
       point continues from the one before, and a cold start goes straight to gmin stepping.
       The tester reads all 32 codes at 25 C and bisects at 65 C (37 to 39 waits).
     - trim bench cpu_s and its split by step at tt, ss_cold and ff_hot (note operating-point);
       the part-by-part agreement of the search and the full sweep on the 40-part draws at
       ss_cold and ff_hot (note tc-bisection); tests of terpico/trim.py and terpico/codes.py
       for the tester's table; wall time of `.ci/run`
   * - M4
     - Any mismatch part: the error of s1 = (63 + s0)/2 has a sigma of 4.2 to 5.1 unit sigmas,
       so the nearest range 1 code lies one to three codes from s1, and reading s1 and its
       neighbours misses it in a quarter to a half of the parts.
     - moderate
     - Range 1's level step walks from s1 one code at a time until two readings bracket 125 mV,
       and every point it reads counts in cpu_s.
     - tests of terpico/trim.py with the nearest code three codes above and three below s1;
       range 1 rows of the trim bench (function_range1, yield_range1)

Review of the built rails
~~~~~~~~~~~~~~~~~~~~~~~~~

The rails as first built were given to one reviewer with the specification, the plan and the
change only, who worked cases by hand and with probe decks of the tree on ideal taps and on a
resistor string with an estimated string current (which sets every error figure as its inverse;
the real string carries 2 to 5 times the estimate at ff). Each case was then run on the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Range 1: the upper tree still follows SEL, so its root sits on n(63 - s), n0 at SEL 63.
       The off upper RANGE device and the level 6 device beside the root (both L 0.5) leak from
       it into the output with only D0 of off margin, and at 0.6 V rail0 sits on its clamp and
       moves with vdd, so the leak is modulated by the supply. The reviewer's string model gave
       22.6 to 28.9 dB at ff, 70 C, SEL 63 and up to 5 mV of DC shift at 70 C; on the macro the
       worst pair at tt moved to range 1, CTRL 31, SEL 63 at 32.2 dB, about half of it through the
       upper RANGE device.
     - serious
     - Both devices at L 1.5. The reviewer's full fix, parking the upper tree on n63 in range 1
       with six gates on rail0, is a change of the plan and is not built (pending list).
     - psrr row over both ranges (run psrr of the CI run); function_range1 and yield_range1 rows
   * - R2
     - The lower dummies had their gates on rail1, so their off margin was D1 and a few steps.
       At ff, 70 C the worst leaked 0.7 to 2.8 pA each between neighbouring taps, and the mux
       pushed 5.2 % of the string current into the taps (0.92 % on n0).
     - moderate
     - Every dummy gate on rail0. Mux in at ff_hot fell to 1.50 % and mux out to 0.26 %
       (build/r6_leak).
     - leakage rows at ff_hot, 70 C
   * - R3
     - The lower RANGE device's well on the output was modelled with a string unit's well
       (2.33 um2), against about 4.3 um2 and 9 um for the device as drawn, an unbalanced sink on
       the output of 13 to 23 fA at 70 C.
     - moderate
     - Dwell_range1 sized at 4.3 um2 and 9 um until the mux is drawn, and the output balanced:
       the upper RANGE device's drain on the output is drawn 0.92 um long, so its p+ push-in
       (about 35 fA at ss, 70 C) matches the n-wells of the lower RANGE device and of the
       assist's Smain on the output (note mux-rails).
     - leakage_nwell_doubled_range1 (5.85 mV at ss_cold, build/r10_n2_ss_cold) and the function
       rows at ss_cold; drawn diode with the mux layout
   * - R4
     - With the wells D0 over n0, the taps near n0 get the full p+ push-in (n1 to n30: 0.45 to
       0.69 pA at ss, 70 C), so the plan's statement that the push-in is unchanged by the rails
       does not hold.
     - moderate
     - Open: the tap-by-tap junction balance (pending list, mux_junction_balance).
     - leakage_mux_in row (69.7 % at ss_cold, build/r6_leak)
   * - R5
     - D0 of at least 0.2 V at ff, 70 C is set by the vdd clamp at 0.6 V, not by the follower, and
       the bench's figures are taken at the corner's CTRL 31 core.
     - minor
     - The rail margin rows state the cores; the margin at 0.6 V is vdd minus n0 wherever the
       follower clamps.
     - rail margin rows
   * - R6
     - Every operating point of the tree on the rails needed gmin stepping, and the trim's CPU rose
       four to five times.
     - minor
     - A starting guess of the rails in the macro deck, gmin steps of 3 and a range 0 level step
       that walks from a predicted code (note operating-point).
     - trim bench cpu_s at each corner
   * - R7
     - The rail sinks draw 215 to 227 pA at ff, 70 C. No row binds there.
     - minor
     - The datasheet gives the supply current over temperature at each corner.
     - supply bench figures

Cases that held: selection errors on ideal taps under 180 uV, D1 85 to 116 mV at every corner,
18.2 pA for both sinks at tt, 25 C, inverter high levels within 2.5 mV of rail0, follower
mismatch sigma 1.3 mV (D0) and 2.5 mV (D1), no forward bias in steady state, rail0 trailing n0
by at most 82 mV for about 20 us on a fast ramp, and 11 fF from vdd onto n0 through the follower
(about -53 dB at 10 Hz). The reviewer did not run the real string, source and assist, start-up,
noise, Monte Carlo of the tree or the trim's CPU.
