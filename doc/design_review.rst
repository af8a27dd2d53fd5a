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

4 Review of the first circuit
-----------------------------

The first complete circuit was reviewed on its netlists, its sign-off run
and extra simulations at the four corners and at the crossings of the
specified ranges. The table lists the findings, the fix that stands, and
the row that covers each. Results name the run that gave them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - F1
     - The PMOS pair leaves saturation at 0.72 V at ff, 85 C and 1.71 V
       (Vsd 0.134 V against Vdsat 0.145 V); gain 40.1 dB, 42.6 dB at
       ff_hot.
     - high
     - Regulated PMOS cascodes in the PMOS core, with the input drains held
       at a reference that tracks vocm (section 6), and a table of each
       core device's Vds - Vdsat at the binding cases.
     - rows ``gain``, ``window_end_gain``, ``gain_fast_low_supply``,
       ``function``.
     - Gain 62.2 dB worst, at ff_hot, LP high, and 61.5 dB at ff, 85 C and 1.71 V (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb); 62.2 dB on the drawn core alone (``signoff run signoff/core.toml``, same commit). Margins in ``doc/margins.rst`` (commit e0dd9c1). Met.
   * - F2
     - LP-high UGF 21.9 / 27.9 / 34.8 MHz across the range, max over min
       1.63 at tt and 2.34 at ff_hot.
     - medium
     - Full PMOS-core gm matched to the NMOS core's at every corner.
     - row ``ugf_flatness`` (at most 1.2).
     - 1.027 to 1.16, worst at ss_cold (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb). Met.
   * - F3
     - With mismatch the two CMFB loops hold the output common mode at
       0.812 and 0.873 V; 14 to 15 mV low at ss_cold without mismatch.
     - high
     - Large bias mirrors, diodes run at the Vds of the devices they copy,
       L of 2 um tails and loads, one-fifth reference split in the CMFB
       pairs (design note 4.2).
     - bench ``targets``: rows ``cmfb_target_error``,
       ``cmfb_target_mismatch``, ``cmfb_target_mismatch_full``;
       ``function_mismatch`` at tt, ss_cold and ff_hot.
     - Every loop's target within -2.3 and +4.7 mV at the four corners, three-sigma difference 18.4 mV (a segments) and 14.7 mV (full cores) over 30 samples (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb), after the layout's fingers were matched to the netlists and the bias mirrors split into single-finger instances (design notes 4.19 and 4.20). ``function_mismatch`` still fails in 14 of 24 runs (up to 25 errors at ff_hot, ``signoff run signoff/logta.toml``, commit b4bf8cb), from hand-overs that undo themselves, selection checkpoints 11 mV from a threshold and gain checkpoints while the output common mode settles after a hand-over (design note 4.22). Partly met.
   * - F4
     - The NMOS core's turn-on kicks the output common mode by 31 mV at
       ff_hot with LP low, and n_sel toggles three times.
     - high
     - Switch lines skewed so each segment sinks before it sources
       (design note 4.5).
     - rows ``handover_cm`` and ``function``.
     - ``function`` has no error at any corner, and ``handover_cm`` is 24.1 mV worst, at ff_hot (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb), against 55.5 mV at commit e0dd9c1 (design note 4.18). Open: the PMOS core's whole-core turn-on and the NMOS core's turn-off with LP high.
   * - F5
     - Hysteresis from a unit switched by the output; offset sigma 4.2 mV;
       trip-band centres move +7 mV from tt to ff_hot.
     - medium
     - Cross-coupled pair in the comparator's load, reference side built
       from the same split devices as the signal side, 0.8 um pair.
     - rows ``hysteresis``, ``trip_guard`` and ``trip_edges`` (30 samples)
       at every corner.
     - Hysteresis 10.33 (ff_hot) to 11.77 mV; with 30 samples at each of the four corners every trip point lies within 13.5 mV of its reference (worst at ss_cold) and no extra edge appears (``signoff run signoff/logta.toml``, commit b4bf8cb). Offset sigma 3.2 to 3.4 mV against 3 mV (``signoff sim signoff/logta.toml trip --samples 30``, commit e0dd9c1). Met, but the offset target.
   * - F6
     - Every small-signal operating point came from the transient
       fallback; 39.6 and 85.0 uA against 61.4 uA, a select node at 3.0 V.
     - medium
     - Nodesets for every logic node and latch from the expected state
       (``bench/states.sp``), a 1 TOhm shunt on every node, states decided
       clear of the trip bands (design note 4.1).
     - every small-signal bench; signoff notes any fallback.
     - Every operating point of ac, acends, cmloop, speed, power, targets, match, noise, offset and model converges as a DC solution (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb). The step bench's loop-gain points still fall back to the transient, which signoff notes. Partly met.
   * - F7
     - The step bench's own loop gain is 29.5 to 33.6 dB, so the
       closed-loop gain error is 2.5 to 5 %.
     - low
     - No row of the specification; reported as a figure of the
       datasheet.
     - ``step`` loop-gain runs.
     - Loop phase margin 68.5 to 80.4 deg and loop gain 31.5 to 35.6 dB (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb).

5 Review of the revised budgets
-------------------------------

The revised budgets were worked through once more by hand. The table keeps
the findings and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - B1
     - The PMOS core's pair and cascode share 0.13 V of margin at
       outp 0.84 V and 0.08 V at 0.89 V, which sizing alone does not turn
       into 55 dB.
     - high
     - Regulated cascodes (section 6).
     - rows ``gain_fast_low_supply`` and ``gain`` at ff_hot.
     - See F1.
   * - B2
     - A weak-inversion PMOS cascode of L 1.5 um puts the input-drain pole
       near 28 MHz.
     - medium
     - Short cascodes (L 0.5 um) with the boost for output resistance.
     - row ``phase_margin``.
     - Phase margin 71.7 deg worst, ss_hot, LP low (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb). Met.
   * - B3
     - The loop-target rule was written for full cores; a-segment loops
       scatter more, and the PMOS tail's Vds moves its target by 8 mV.
     - high
     - The rule applies to segment loops; targets taken over each core's
       own range.
     - rows ``cmfb_target_error`` and ``cmfb_target_mismatch``.
     - See F3.
   * - B4
     - Trip budget 27.7 mV against 17 mV at ff_hot.
     - high
     - Symmetric reference side, hysteresis 10 to 12 mV.
     - row ``trip_guard`` at every corner.
     - See F5.
   * - B5
     - Loop UGF is 0.32 times the amplifier's, so a 10 to 12 MHz amplifier
       leaves 370 to 414 ns of settling budget.
     - medium
     - Worst-corner LP-high UGF of 18 MHz or more.
     - rows ``ugf`` and ``settling``.
     - LP-high UGF 19.4 MHz worst (ss_hot) and settling 471.9 ns at ss_hot (``signoff run signoff/logta.toml``, extracted core, commit 86f2be0), against 24.1 MHz and 290.6 ns at commit e0dd9c1: the larger CMFB loops and the longer deglitch cost the settling budget (design note 4.21). With the deglitch back at 50 ns, 427.0 ns at ss_hot and 402.4 ns at ss_cold (``signoff run signoff/logta.toml``, extracted core, commit e12d272). With the deglitch capacitor at 19 fF, 389.7 ns at ss_hot (``signoff run signoff/logta.toml``, extracted core, commit b4bf8cb, design note 4.21). Met.

6 Review of the regulated cascodes
----------------------------------

The regulated PMOS cascodes were planned as one booster per side: a
five-transistor OTA with a PMOS-lvt pair comparing the shared input-drain
node with a reference dref (vocm + 0.16 V), an NMOS mirror load and its
output on the cascode gates, switched with the core, with the cascode gates
clamped to the bias line while the core is off. One reviewer who had only
the specification and the plan worked it through with device sweeps of the
kit's models before it was built. The findings and what was done with each
follow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - G1
     - At ff, 85 C, 1.71 V the boosted PMOS side holds only 3 to 8 MOhm
       (pair at Vsd 0.12 V, gm/gds 6.8), so 55 dB needs the NMOS side of
       the PMOS core to hold 9.4 MOhm, which no budget set.
     - medium
     - NMOS loads of the PMOS core at L of 4 um (fixed share) and 2 um (CMFB share) with cascodes, so the NMOS side carries the output resistance that the boosted PMOS side lacks at this corner.
     - rows ``gain_fast_low_supply`` and ``gain``.
     - 62.4 dB worst at ff, 85 C, 1.71 V (row ``gain_fast_low_supply``, ``signoff run signoff/logta.toml``, extracted core, commit e0dd9c1), with a booster gain of about 30 dB, not 40. Met.
   * - G2
     - The booster tail is starved at ss_cold, 1.71 V (Vsd 71 mV against
       a Vdsat of 114 mV), 1.28 of 2.5 uA.
     - medium
     - Booster pair of 80/1 um per device in weak inversion and a booster tail of L 2 um with no series switch, so the tail keeps its Vdsat plus margin at ss_cold.
     - ``ac`` at ss_cold.
     - Booster tail Vsd 0.130 V against a Vdsat of 0.079 V at ss_cold, ICM 0.86 V (schematic operating point).
   * - G3
     - The booster UGF is 15 to 24 MHz with 120 fF of cascode gates, at or
       below the loop's closed-loop bandwidth.
     - medium
     - Booster pairs of 80 um at about 3 uA; no row separates the booster's own bandwidth, so it is covered through settling and phase margin.
     - rows ``settling`` and ``phase_margin``.
     - Booster loop 19 to 24 MHz, 70 to 75 deg (schematic); settling 290.6 ns worst (``signoff run signoff/logta.toml``, extracted core, commit e0dd9c1). The 60 MHz target is not met.
   * - G4
     - The drain node cannot stay within 25 mV of a fixed vocm + 0.16 V:
       12 mV systematic booster offset at ss_cold plus resistor spread and
       mismatch, about 51 mV.
     - medium
     - pb_dref is vocm plus 1.8 uA through an 88 kOhm res_high_po, after a follower and a diode whose Vsg cancel, set for 0.975 V at ff, 85 C with low resistors and 1.02 V or less with high resistors.
     - ``ac`` at ss_cold and ff_hot.
     - Booster pair sigma 1.7 mV; a reference from a replica of the pair's limit was not used, because it rises to about 1.28 V at ss_cold and would starve the booster tail by 0.1 V.
   * - G5
     - A booster switched off with its core needs 15 to 28 ns to restore
       its mirror, and the cascode gates drift meanwhile.
     - medium
     - Both boosters run in every mode. While the core is off each booster's reference input is switched from pb_dref to its own drain node, and each cascode gate is clamped to pb_casp.
     - row ``handover_cm``.
     - Hand-over excursion 33.7 to 55.5 mV (``signoff run signoff/logta.toml``, extracted core, commit e0dd9c1); open under row ``handover_cm``. Tying dn itself to dref was not used, because with the gate held each cascode would pass about 7 uA from pb_dref into the outputs.
   * - G6
     - Cascode gates range 0.24 to 0.72 V and step 33 to 41 mV when
       segment b toggles; the clamp line matches one LP state only.
     - low
     - pb_casp is a replica of the cascode at the a-segment density with its source on pb_dref; the remaining step is left to the booster.
     - row ``handover_cm``.
     - The gate sits 52 mV off its operating value in full mode at turn-on (schematic); covered by ``handover_cm``, open.

7 Review of the signed-off core
-------------------------------

The circuit with its drawn core was reviewed on its netlists, its sign-off
run at commit ce01385 and further simulations on the extracted core at the
four corners of the limits, at the four crossings and with fixed-seed
mismatch. Every locked row held. The findings concern what the rows did not
see yet. G4, G6 and G7 belong to the common-mode feedback and bias work,
which is not built in this revision, so their fix is the plan's and their
result is open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - G1
     - With 8 mismatch samples 15 hand-overs reversed in 7 of 16 samples
       at tt and ff_hot. The switched pairs' channel charge kicks the ICM
       by 13 to 25 mV through the 100 kOhm source, more than the
       hysteresis of the weakest comparators.
     - high
     - A hold-off after each deglitch filter (design note 6.3) that keeps
       the select line and forces its comparator's latch for 422 to
       746 ns. The kick itself was not reduced: it reaches the output by
       less than 1.3 mV (note 4.23), and with the comparator forced it
       cannot reverse a decision, so input charge dummies for the NMOS
       core were not tried.
     - rows ``function_mismatch``, ``holdoff`` and ``hold_edges``.
     - See section 9.
   * - G2
     - The trip bench's samples gave 4.1 to 16.7 mV of hysteresis while
       the ``hysteresis`` row had no samples; every reversal of G1 was on
       a comparator at 5.5 to 8.7 mV.
     - high
     - Three diode and four cross-coupled load fingers of 0.43 x 2.4 um,
       a 0.75 um pair and a 6.3 uA tail (note 6.1).
     - rows ``hysteresis_mismatch``, ``hysteresis``, ``trip_guard`` and
       ``decision_time``.
     - See section 9.
   * - G3
     - With the source common mode held at ICM 0.834 V, ff_hot sample 1
       with LP low cycled p_sel for a whole hold (period 248 ns).
     - high
     - As G1 and G2, and a held-input bench (``bench/hold.sp``).
     - row ``hold_edges``.
     - See section 9.
   * - G4
     - A 1 MHz differential sine of 0.4 V p-p with LP low moved the output
       common mode to 0.826 to 0.866 V with a 2 MHz ripple of 20 to
       44 mV p-p, and one hand-over undid itself at ff_hot.
     - high
     - Planned: CMFB sense pairs with a linear range beyond the swing at
       60 uS of common-mode transconductance or more per output, and a
       swing bench.
     - rows to come with that work.
     - Open, not built in this revision.
   * - G5
     - Of 102 function errors at ff_hot and tt, 12 were not the circuit's:
       a solver runt, checkpoints on an allowed trip point or inside a
       kick, and gain pairs just after a hand-over.
     - medium
     - The function bench integrates as the trip bench does, the check
       judges selection against the 17 mV trip budget and leaves
       checkpoints within 0.5 us after a hand-over to ``handover_cm``,
       and it reports the input-referred differential step at each
       hand-over (note 3.10).
     - rows ``function``, ``function_typical``, ``function_mismatch``.
     - See section 9.
   * - G6
     - At the crossings settling was 389.6 ns at ff with resistors and
       capacitors high and ``ugf_flatness`` 1.217.
     - medium
     - Planned with the current budget of section 5 of the plan.
     - rows ``settling``, ``ugf_flatness``, crossings.
     - Open. Settling at the corners of the limits is kept within its
       limit in this revision.
   * - G7
     - Four fifths of the 139.8 uA supply did not reach a core; the
       figure of merit was 122 to 194 MHz pF/mA.
     - medium
     - Planned: bias replicas and CMFB currents cut to their roles.
     - rows to come with that work.
     - Open, not built in this revision.
   * - G8
     - CI took 35 min 32 s on 8 cores at commit ce01385.
     - medium
     - The function's mismatch runs on a crossings-only deck, the step
       bench goes straight to the transient operating point (note 6.5).
     - CI time on a clean clone.
     - See section 9.

8 Review of the revised detector and current budgets
----------------------------------------------------

One reviewer with only the specification, the revised plan and the
findings above worked the revised sections by hand. The findings were
checked against the measured figures and folded into sections 4 to 6 of
the plan. The detector was then built as section 6 of the plan describes,
so it was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 14 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - K1
     - A hold-off on the select line alone lets a kicked comparator reverse
       the line when the hold-off ends (ff_hot sample 1: the kick takes the
       ICM to 0.7601 V against a falling trip of 0.7736 V).
     - high
     - The hold line pulls the comparator's low latch node to vss for as
       long as the hold-off lasts.
     - rows ``hold_edges``, ``function_mismatch``, ``holdoff``.
     - See section 9.
   * - K2
     - An 8 mV floor over 30 samples needs a hysteresis sigma near 1.2 mV
       against 3.4 mV, about seven times the load area.
     - high
     - Twice the load area at half the W/L (gm/Id near 9) with a 4/3
       ratio, 2.0 mV sigma, and the nominal hysteresis raised to 12.9 to
       14.5 mV so that the floor holds. Seven times the area would need
       about 15 uA per comparator for the 40 ns decision (note 6.1).
     - rows ``hysteresis_mismatch``, ``trip_guard``, ``decision_time``,
       ``settling``.
     - See section 9.
   * - K3
     - Linearising the CMFB sense pairs halves their common-mode
       transconductance.
     - medium
     - Planned with G4.
     - rows to come with that work.
     - Open, not built in this revision.
   * - K4
     - A 40 ns decision and a 60 ns deglitch make 100 ns against 90 ns of
       the settling budget at ss_hot.
     - medium
     - Decision 37 to 39 ns at ss_hot, and the deglitch capacitor at
       14 fF, which the hold-off allows (note 6.4).
     - rows ``settling`` and ``decision_time``.
     - See section 9.
   * - K5
     - A figure of merit of 250 in every region does not fit the tail
       range of section 4 of the plan.
     - low
     - Planned with G7.
     - rows to come with that work.
     - Open, not built in this revision.

9 Results of the revised detector
---------------------------------

The figures below come from the sign-off run in the clean-clone CI at
commit 7196c99 (extracted core cells; bias, detector and select on the
schematic), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16

   * - Findings
     - Result
     - State
   * - G1, K1
     - ``function_mismatch`` on the crossing bench: 0 errors in each of the
       8 samples at tt, ss_cold and ff_hot, against 90 errors in 7 of 24
       runs at commit 3adfbd6 before the hold-off (design note 3.10).
       ``holdoff`` 422 to 746 ns over 30 samples at the four corners (485
       to 641 ns without mismatch).
     - met
   * - G2, K2
     - ``hysteresis_mismatch`` 8.75 mV at least (ff_hot sample 29) and at
       most 19.4 mV, 1.9 to 2.2 mV sigma by corner; ``hysteresis`` 12.9 to
       14.5 mV without mismatch, with each trip point 6.4 to 7.3 mV from
       its reference; ``trip_guard`` 12.93 mV at most; ``decision_time``
       38.7 ns at ss_hot.
     - met
   * - G3
     - ``hold_edges``: the cycling of ff_hot sample 1 with LP low is gone.
       Three of 32 runs count one edge each, a lone first decision 1.02 us
       into a hold with no reversal (design note 6.8).
     - open, listed in ``signoff/pending``
   * - G5
     - The counts by kind before and after are in design note 3.10; the
       function rows give 0 errors at every corner, and
       ``handover_step_mv`` is 0.12 mV at most without mismatch and 3.2 mV
       with it.
     - met
   * - G8
     - CI took 33 min 59 s at commit ebf88a7 and 36 min 21 s at commit
       e9e0d91 on 8 cores against 35 min 32 s before, with the held-input
       bench's 32 runs (about 47 core-minutes) added. The crossing bench
       and the step bench's operating points took off less than the new
       bench added, so the aim of 27 minutes is not met. At commit 7196c99,
       with the same benches, CI took 58 min 19 s. The cause of that rise
       has not been looked into.
     - open
   * - K4
     - ``settling`` 389.4 ns at ss_hot.
     - met
