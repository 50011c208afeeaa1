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
