Logta design review
===================

1 Scope
-------

The plan was reviewed before circuit work, and a second review of the plan
and the specification followed. Both worked from hand calculation and the
kit's model cards. Every finding is kept below with its failing case, its
severity, the fix that stands in the design, and the bench or row that
covers it. The figure at tt is from the schematic, taken with
``signoff sim signoff/logta.toml BENCH --corner tt``.

Severity is *high* where a specified row fails at some corner, *medium*
where a budget is exceeded but a row can still pass, and *low* where only a
figure of merit moves.

2 Plan review
-------------

The table lists the findings of the plan review.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - R1
     - PMOS pair with its n-well on its source is in triode below 0.83 V at
       ff_hot, so gain and settling fail from 0.72 to 0.80 V.
     - high
     - Pair n-well on vdd, L of 1.0 um, input drains at vocm + 0.22 V
       (1.065 V at tt, following vocm).
     - ac and function at ff_hot; row ``gain_fast_low_supply``.
     - 59.5 dB at 0.72 V. The block bench of the PMOS core still puts the
       pair in triode at 0.70 V at ff_hot (40 dB), so the fix is not
       sufficient and the corner rows stay open.
   * - R2
     - 100 kOhm feedback leaves the closed-loop gain 3 to 10 % short of -1
       and the output common mode up to 50 mV off.
     - high
     - 200 kOhm res_high_po, MIM capacitor across each feedback resistor,
       10 % gain check, 60 uS of common-mode transconductance, figures
       judged against the settled value.
     - function at every corner; settling extractor tests.
     - function errors 0; gain -0.937 to -0.975; common-mode
       transconductance 69 uS (NMOS core) and 63 uS (PMOS core).
   * - R3
     - An ac point on a threshold has no defined detector state.
     - medium
     - Sweep up and then down with ``.nodeset`` from the direction,
       hysteresis 10 to 16 mV, Vref- at 0.775 V.
     - ac in both directions; speed at 0.80 V.
     - Hysteresis 14.0 mV; both branches measured, 59.5 to 62.9 dB.
   * - R4
     - Rail-pulled gate lines turn the cores on 30 to 70 ns apart and dip
       the output common mode by up to 280 mV, so a hand-over undoes
       itself.
     - high
     - Series switches at the rail ends, every gate line biased, charge
       dummies on the switch lines, and a 50 ns deglitch filter on each
       comparator output.
     - function (one transition per crossing); row ``handover_cm``.
     - One transition per crossing. The output common-mode excursion is
       5 to 27 mV against 10 mV, so ``handover_cm`` is open.
   * - R5
     - Rail-pulled lines take 90 to 125 ns to recover at ss_cold.
     - medium
     - Series switches of R4.
     - step at ss_cold.
     - Settling 223 and 254 ns.
   * - R6
     - gm/Id of 15 leaves the NMOS tail 30 mV at ss_cold and 0.75 V.
     - medium
     - Pairs at gm/Id of 20 or more, tails with Vdsat of 80 mV or less at
       -40 C.
     - ac at ss_cold from 0.74 to 0.80 V; acends.
     - NMOS pair 21.7, PMOS pair 13.7 (the lvt PMOS model does not reach 20
       at 20 um2 and L of 1 um). Tail Vdsat 56 and 78 mV at ss_cold.
   * - R7
     - The input pole of the feedback network costs 18 to 57 degrees that
       the ac bench cannot see.
     - high
     - MIM capacitor across each feedback resistor; the step bench prints
       its own loop's phase margin.
     - row ``feedback_phase_margin``.
     - 84.9 to 88.3 deg.
   * - R8
     - NMOS-core drains at 0.67 V starve the signal cascode at ff_hot.
     - medium
     - Drains at vocm - 0.24 V from a threshold-difference shift.
     - ac at ff_hot at 0.92 V; step at ff_hot.
     - 0.603 V at tt, within -17 and +12 mV of 0.60 V at the four corners.
   * - R9
     - Offset was not budgeted; small pairs miss the 3 mV stretch row.
     - low
     - 5 um2 (NMOS) and 20 um2 (PMOS) per a-segment input device, 26 um2 per
       comparator side.
     - offset, 30 samples.
     - See the offset row in ``signoff/pending``.

3 Second review
---------------

The cases below held for the plan when they were raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - C1
     - The two CMFB loops' targets differ by up to 23 mV with mismatch, so a
       hand-over can move the output common mode enough for the detector
       to switch back and forth at one threshold.
     - high
     - Difference of the two loops' targets to stay within 20 mV at three
       sigma (bench not built yet), and the slow threshold crossings of the
       function bench repeated with fixed-seed mismatch.
     - row ``function_mismatch`` (8 samples).
     - The case holds: three of eight samples undo the hand-over at Vref-
       with LP low, and one holds the output common mode at 0.812 V. Open.
   * - C2
     - At fast process, 85 C and 1.71 V the PMOS pair loses about 30 mV of
       body effect and leaves saturation inside the range.
     - high
     - Fast, 85 C, 1.71 V is the binding case of the PMOS core's low end.
     - row ``gain_fast_low_supply`` (ac at ff_hot with vdd 1.71 V).
     - 37.5 dB at 0.70 V in the PMOS-core block bench; open.
   * - C3
     - The 20 mV ac grid never tests a core at its window end (0.75 V for
       the NMOS core, 0.86 V for the PMOS core).
     - medium
     - Bench ``acends`` moves the references so that the detector holds the
       window state at 0.75 and 0.86 V, in both modes.
     - rows ``window_end_gain`` and ``window_end_phase_margin``; bench
       ``trip`` with rows ``hysteresis``, ``trip_guard`` and ``trip_edges``
       (30 samples).
     - 62.1 to 62.7 dB, 78.4 to 84.3 deg. Hysteresis 14.2 and 14.3 mV. With
       mismatch two of 120 trip points lie 18.7 mV from their reference
       against 17 mV, and one sample of 30 gives two extra edges. Open at
       ff_hot (53.4 dB) and with mismatch.
   * - C4
     - cmn and cmp drift while their core is off, so each turn-on misses
       3 to 7.5 uA of load current and dips the output common mode by 15
       to 40 mV.
     - high
     - The a segment of each CMFB runs in every mode and holds its line at
       the balanced level.
     - function; row ``handover_cm``.
     - cmn 1.2870 V with its core on and off. The hand-over excursion that
       remains comes from segment charge, not from the lines.
