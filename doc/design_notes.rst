Logta design notes
==================

Each entry is a failure met while building the first complete circuit, with
its cause and the fix that stands in the sources. Figures are at tt (1.80 V,
27 C) unless a corner is named.

1 Cores and common-mode loops
-----------------------------

1.1 Mirrors in another width bin
   Mirror and replica devices whose finger width differed from the device
   they copied, or sat on a model bin edge (W of 1.0 or 3.0 um), gave current
   errors up to 45 % (a fixed PMOS load gave 1.9 uA in place of 3.3 uA, and a
   CMFB drew 6.8 uA in place of 4 uA). The kit bins each finger, so every
   mirror and replica is now built from fingers of the same width as its
   target, and the line currents are set by the diode widths.

1.2 Narrow NMOS mirrors from the reference
   Narrow single devices mirrored from the W 5 um reference moved by 18 %
   over the corners. The PMOS core lines use series stacks of reference-sized
   units, which hold within 2 %.

1.3 Low gain from short PMOS cascodes
   With L of 0.5 um the cascodes at about 0.2 V of Vds gave gm/gds near 6,
   and gain was 48 dB (PMOS core) and 58 dB (NMOS core). The PMOS-core
   cascode is now 40/1.5 um and the NMOS core's PMOS cascode 12/0.75 um with
   a larger load drop, for 61 to 63 dB. The longer PMOS-core cascode moves its
   input-drain pole from 430 to 115 MHz.

1.4 Input-drain voltage that did not follow vocm
   A source follower and cascode replica alone put the NMOS-core drains about
   0.24 V from their target, because the follower's own Vgs set the shift.
   A standard-Vt follower from vocm followed by a wide lvt diode makes the
   shift the difference of the two thresholds, and the drains now stay
   within -17 and +12 mV of 0.60 V over the four corners. The PMOS-core
   follower first had its n-well on vdd and lost its body effect near vdd at
   ss_cold; an isolated well brought the drain spread from 0.97 to 1.14 V
   down to 1.015 to 1.10 V.

1.5 Common-mode transconductance below 60 uS
   Balanced CMFB pairs gave 31 uS (NMOS core) and 49 uS (PMOS core) per
   output. The sense device of each CMFB pair is now wider than its vocm
   device (2:1 and 4:1 at equal current density), which raises the
   transconductance per microampere of diode current to 69 and 63 uS for the
   full cores.

1.6 Segment turn-on kick
   A b segment first moved the output common mode by +100 mV at turn-on.
   With its switch open the tail's source floats up (to 0.48 V in the NMOS
   core), and at turn-on its gate charge pulled the shared tail line down
   80 mV, nearly stopping the a segment. Charge dummies driven by the switch
   lines and MOS reservoirs of about 2 pF on the tail and load lines bring
   the kick to +7.7 mV (NMOS core) and +15 mV (PMOS core) in the block
   benches. What remains is the few nanoseconds the tail node takes to
   discharge while the loads conduct at once.

1.7 Output common mode that differed between modes
   The a and full settings of the PMOS core differed by 6 mV because the
   always-on a-segment CMFB tails had no switch drop. Always-on series
   devices now match the b segment's switches.

1.8 Off-state leakage through lvt switches
   With lvt PMOS load switches the off NMOS core drew 1.2 uA at ff_hot, half
   of it into each output. Standard-Vt switches bring it to 50 pA.

2 Window detector and selection
-------------------------------

2.1 Comparator tail at two thirds of its current
   The tail gave 2.65 uA in place of 4 uA because the bias diode (W 2 um)
   and the tail (W 8 um) fell in different model width bins. Both are now
   built from 1 um fingers.

2.2 Systematic comparator offset of -9 mV
   The reference device (W 52 um, one finger) and the signal devices (W
   26 um) were in different bins as well. All three now use 6.5 um fingers.

2.3 Hysteresis of 5.8 mV
   The diode-side hysteresis switch was gated from the first stage, which
   only rises to about 1 V, so it stayed half on. It is now gated from the
   full-swing output, for 14 mV at tt.

2.4 Comparator bias drift over the corners
   A W 0.5 um mirror from the reference moved the comparator bias by -23 and
   +14 % over the corners. Eight reference-sized units in series hold it
   within 2 %.

2.5 Comparator offset of 5.5 mV
   The minimum-size pull-down of the first inverter had a 49 mV threshold
   sigma, which the low first-stage gain refers to the input. A larger
   device brings the sigma to 4.2 mV, still above 3 mV.

2.6 A hand-over that undid itself
   In the first whole-circuit run each select line changed three to five
   times at some threshold crossings. A core turning on or off kicks the
   input common mode for a few nanoseconds, through the channel charge of
   its pair and through the feedback capacitors from the output
   common-mode step, by up to 22 mV against 14 mV of hysteresis, and the
   raw comparator followed. Slowing the switch edges with series
   resistance made it worse (the selection then oscillated), because the
   segments stayed half on for longer. A deglitch filter (starved inverter,
   33 fF MIM capacitor and Schmitt trigger) after each comparator passes a
   decision only after it has held for about 50 ns. The function bench then
   counts one transition per crossing, and settling grows from 226 to
   254 ns. Filters down to 13 fF were also clean.

2.7 Extra detector edges with mismatch
   In one mismatch sample of 30 the NMOS-side comparator let n_sel rise,
   fall 30 ns later and rise again on a 1 mV/us ramp with the amplifier
   absent, so the deglitch filter passed a short reversal. The cause is not
   found yet, and the row stays open.

2.8 Hand-over undone with mismatch
   Three of eight mismatch samples undo the hand-over at Vref- with LP low,
   and one holds the output common mode at 0.812 V. The two CMFB loops'
   targets differ by their sense-pair offsets, and the ratioed pairs of
   section 1.5 put a small device on the vocm side. No fix is in place yet.

3 Benches
---------

3.1 Detector state read as a voltage
   A comparison inside a `let` of the ngspice control language yields no
   vector, so the first ac bench carried the raw n_sel and p_sel voltages
   into `.nodeset` and asked for 3.24 V on p_sel. The state is now rounded
   from the voltage (`floor(v/vdd + 0.5)`).

3.2 Operating point taken from the transient source
   With the HSPICE-compatible behaviour that the sign-off runs use, an
   operating point takes a PWL source's value at time zero, not its `dc`
   value, so two of the step bench's loop-gain points ran at 0.60 V. Each
   source is now a constant in series with a step that starts at zero.

3.3 No noise data with a restricted save list
   `.noise` wrote nothing when the deck saved only a few nodes. The noise
   bench saves everything.

3.4 Common-mode loop gain from the vocm transfer
   The vocm-to-output transfer gives the loop gain only when the vocm device
   of each CMFB pair matches its sense device. With the ratioed pairs of section 1.5
   the extracted loop gain had the wrong sign. The cmloop bench now opens
   the core drains from the outputs through 0 V sources and takes the loop
   gain of both loops by double injection.

3.5 Supply current ringing
   The function bench first saw the supply current alternate between 29 and
   95 uA from one time step to the next after some hand-overs, with every
   node steady. This is trapezoidal ringing on the bias reservoirs. The
   bench integrates with Gear's method and averages the current over
   200 ns before each checkpoint.

3.6 Offset read from an open loop
   Six of 30 mismatch samples first gave offsets of several hundred
   millivolts. Direct Newton failed, gmin and source stepping failed, and
   the transient operating point that followed never closed the DC loop
   through the 1 GH choke of the open-loop fixture. Raising Newton's
   iteration limit to 1000 mended some samples but sent the tt ac sweep
   into the same fallback at the points where the detector changes state,
   so it was dropped. The open-loop benches now close unity differential
   feedback with no reactive element, record the closed-loop ratio T and
   take the open-loop gain as T / (1 - T). A transient operating point is
   then valid, and every bench instead checks that n_sel and p_sel sit at
   clean logic levels after each operating point.

3.7 Closed-loop gain across a hand-over
   With mismatch the function bench first counted gain errors (-0.87 and
   -1.13) at checkpoint pairs that straddled a hand-over, where the output
   also steps by the change of input offset between the cores. Such pairs
   now give no gain figure.

3.8 Sign-off run time
   The clean-clone CI took 42 min at commit 96d79e3 and 49.5 min at commit
   37b25eb on 8 cores, against 30 min. An extracted ac sweep takes about
   10 CPU minutes, nearly all of it in 22 operating points that each need
   gmin stepping, and the larger CMFB layouts doubled the extracted
   netlist's device count. The function bench now uses the KLU solver
   (its run starts without an operating point, and KLU fails the operating
   points of the other benches), the target-difference rows have a bench
   of their own at the 0.80 V point, the ac sweep reuses a downward point
   held in the same state as its upward one (14 operating points instead
   of 22), every operating point skips the plain Newton pass, and CI runs
   the two configurations side by side. That gave 32 min 51 s at commit
   e1a732a.

   An ngspice ac analysis always solves its own operating point, so each
   small-signal point was solved twice, once by the ``op`` before it. The
   extracted ac point at 0.80 V took 8.1 s for the ``op`` and 8.3 s for the
   ``ac``, of which 0.12 s was the frequency sweep itself (``rusage all``,
   tt, one thread). The ac, acends, speed, cmloop and step benches now run
   no ``op`` before an ac analysis and read the detector state from the
   operating point that ``.option keepopinfo`` keeps as a plot of its own.
   The function bench sweeps at 10 mV/us only from 0.66 to 0.88 V source
   common mode, which holds both thresholds with every trip point that
   mismatch reaches, and at 60 mV/us outside, with holds at 0.60 and
   1.00 V for the checkpoints at the range ends, so its transient is 137 us
   long instead of 182 us. A square wave toggling every 1 us was tried
   with a 126 us transient and saved no more time, because each toggle
   edge costs time steps, and it put gain checkpoints within 40 ns after a
   hand-over. The trip bench likewise ramps at 1 mV/us only from 0.745 to
   0.865 V, where every trip point within 30 mV of its reference lies, and
   at 9 mV/us outside (275 us instead of 415 us, the same trip points at
   tt). A maximum time step of 40 ns in the function bench saved 13 % of
   its time but moved ``handover_cm`` by up to 7 mV, so it stays at 20 ns.
   With keepopinfo the noise analysis also keeps its operating point as a
   plot, and the noise bench, which selected its integrated noise by the
   plot name noise2, failed in the sign-off run at commit c87c5fc. It now
   reads the plot that the analysis leaves current, runs no op before the
   noise analysis, and takes the state from the analysis's own operating
   point (56.6 uVrms at tt as before, 20 s instead of about 35 s).

3.9 Logic bench stalled by the trapezoidal rule
   The co-simulation bench of the control logic ran in 4 s against an
   early model, and with the final model's default parameters its time
   step fell to about 30 ps from 0.84 us on, and in the sign-off run at
   commit c87c5fc it had not ended after 20 minutes. The bench now
   integrates with Gear's method and runs in 4.2 s with no failure.

3.10 Function check against its rows
   With eight mismatch samples at tt, ss_cold and ff_hot the function
   check counted 116 errors in 14 of 24 runs (``signoff sim
   signoff/logta.toml function --samples 8``, extracted, commit d0effb7).
   Fourteen of them were not the circuit's. Four came from a runt of 0.6
   to 1.7 ns on p_sel and p_en (tt, sample 7), where the solver stepped
   over a deglitch Schmitt trigger edge. Three were selection checkpoints
   11 mV from a threshold, on the sample's own trip point, which lies
   inside the 17 mV that ``trip_guard`` allows but outside the check's
   10 mV guard band. One more was a selection checkpoint 15 ns after a
   hand-over. Six were gain pairs whose first checkpoint fell 8 to 54 ns
   after a hand-over, because the check skipped a pair only when the
   hand-over lay between its checkpoints.

   The function bench now integrates with ``trtol=1`` as the trip bench
   does. The check judges the selection only outside the 17 mV trip
   budget around each reference. Every checkpoint within 0.5 us after an
   edge of n_en, n_full, p_en or p_full is left to ``handover_cm``. The
   check also reports the differential step at each hand-over, referred
   to the input, as ``handover_step_mv``: 0.07 to 0.12 mV without
   mismatch and up to 3.2 mV with it. The counts by kind at the same
   circuit are listed below (errors over the 8 samples and the nominal
   run).

   ======= ============================ ============================ ============================
   corner  old bench, old check         old bench, new check         new bench, new check
   ======= ============================ ============================ ============================
   tt      43: transitions 40, selection 40: transitions 40         24: transitions 24
           1, gain 2
   ss_cold 14: transitions 12,          12: transitions 12           12: transitions 12
           selection 2
   ff_hot  59: transitions 54, gain 4,  54: transitions 54           54: transitions 54
           selection 1
   ======= ============================ ============================ ============================

   With the new check and bench, 90 errors remain in 7 of 24 runs, and
   every one is a hand-over that undoes itself (commit 3adfbd6). The finer
   integration also no longer shows two such reversals, in tt samples 1
   and 8. It lowers ``handover_cm`` without mismatch to 15.8 mV at tt,
   20.6 mV at ss_cold and 21.1 mV at ff_hot, and it costs the function
   bench 25 % more solver iterations.

   The mismatch row ``function_mismatch`` now runs on the crossing bench.
   That bench shares the function bench's set-up and runs only the slow
   sweeps, starting from a transient operating point just below the
   window, with 40 ns square-wave edges and a 40 ns largest step. It gives
   the same counts in the same samples at the three corners (``signoff sim
   signoff/logta.toml crossing --samples 8``, extracted, commit 26a8654)
   in 108 s against 186 s for the function bench at tt, run side by side.

4 Corners, mismatch and hand-over
---------------------------------

The entries below were met while closing the rows at the four corners of
the limits and with fixed-seed mismatch. Each figure names the bench and
corner that gave it, from ``signoff sim signoff/logta.toml BENCH``.

4.1 Operating points from the transient fallback
   Every small-signal bench first took its operating point from ngspice's
   transient fallback, and at the window points of the ac sweep the supply
   current was 38.3 uA against 60.3 uA from a converged DC solution
   (``ac`` at tt, 1.71 V, 0.80 V). Two causes were found. The off segments
   leave their tail and drain nodes on junction leakage alone, where gmin
   and source stepping stall, and the select block's logic nodes had no
   nodeset. ``bench/states.sp`` now sets every logic node of the detector
   and select block from the expected state and adds a 1 TOhm shunt on
   every node. The ac sweep also takes the state from the level where it
   lies clear of a trip band, because a nodeset carried over from the point
   before contradicted the only DC solution at 0.80 and 0.84 V.

4.2 Loop targets spread by mirror Vds
   The NMOS-core loop target (``targets``) had 19 mV sigma over 30 samples
   and moved from -7.2 mV at ss_cold to +1.3 mV at ff_hot. A sensitivity
   run that offset each gate by 1 mV put 80 % of the variance in the small
   bias mirrors of the tail and CMFB tail lines (W of 0.8 to 2.1 um). Wider
   mirrors brought the sigma to 10 mV. The corner spread came from diodes
   that ran at 0.3 to 0.5 V of Vds while the devices they copy ran at 0.25
   to 0.43 V. The load and CMFB diodes now sit under a replica of the core
   cascode so they run at the loads' own Vsd, the tail, CMFB tail and load
   devices have L of 2 um, the CMFB pairs split one fifth to the vocm side,
   and the always-on a-segment CMFB has switch replicas. The target then
   lies within -3.5 and +4.7 mV over the four corners and 0.75 to 0.92 V,
   with 4.9 mV sigma for the a segment and 3.4 mV for the full core.

4.3 A tail mirror in another length
   Moving only the bias-side tail diode and its source to L of 2 um, with
   the core tail left at 1 um, dropped the core tail from 12 to 4.7 uA,
   because the threshold differs between the two lengths in weak inversion.
   A mirror and the device it copies now always share L.

4.4 A cascode line pulled to the rail
   After the NMOS load line was widened four times, its 0.8 um source into
   the NMOS cascode stack was scaled with it to 3.2 um. The stack's 1 uA
   sink could not take the 2.5 uA, so nb_casn rose to 1.74 V, the NMOS
   cascodes went into triode and the gain fell to 36 dB wherever the NMOS
   core was on (``ac`` at tt). The source is back at 0.8 um, which gives
   0.63 uA on the wider diode.

4.5 Turn-on kick from the tail's channel charge
   With the tail at 48/2 um the NMOS core's turn-on kicked the output
   common mode by +27 to +30 mV about 7 ns after the edge, and the PMOS
   core's turn-off by +26 to +28 mV (function bench at tt). At turn-on the
   tail's channel draws its charge from the pair's source node, which
   jumps by 0.6 V and holds the pair off for 4 ns while the loads already
   conduct. At turn-off the PMOS tail node dumps its charge through the
   pair while the loads switch off. A 2 pF reservoir on each cascode line
   moved the kick by less than 2 mV. Each switch driver now skews its two
   lines: the sinking side of a segment asserts at once and the sourcing
   side a few nanoseconds later, and in the PMOS core the loads release
   only after the tail. The kick fell to 7.5 to 9.6 mV with LP low.

4.6 Hysteresis lost to the pair's output conductance
   The comparator rebuilt with a cross-coupled load first gave 2 mV of
   hysteresis in place of about 11 mV with a 0.5 um pair and a 7/6 load
   ratio, because the low side's drain sits 0.6 V lower and barrier
   lowering gives it extra current. A 0.8 um pair with a 5/4 ratio turns
   the same effect into compensation and gives 10.4 to 12.0 mV over the
   four corners (``trip``).

4.7 Hysteresis spread by strong-inversion loads
   Load fingers with W/L of 0.5 or less gave 2.5 to 10.6 mV of hysteresis
   over process, lowest at ff_hot. Moderate-inversion fingers of
   0.43/1.2 um hold it within 10.4 to 12.0 mV. They leave 3.2 to 3.4 mV of
   offset sigma against 3 mV, and the hysteresis of single samples ranges
   from 4.5 to 22 mV, because larger fingers push the decision delay past
   40 ns (1 um2 fingers gave 50 ns).

4.8 Extra detector edges from the integrator
   With the trapezoidal rule and a 50 ns step limit the trip bench stepped
   over the deglitch Schmitt trigger's edges and rang or stopped
   half-switched, which counted as extra edges. The trip bench integrates
   with Gear's method and ``trtol=1``, at no cost in run time.

4.9 Operating point on the comparator latch's balanced solution
   Nodesets on the comparator output no longer chose a state once the
   hysteresis came from the load, because the output does not feed back
   into the latch. At points inside a trip band the operating point landed
   on the latch's unstable balanced solution (raw_n at half supply). The
   latch nodes have their own nodesets in ``bench/states.sp``.

4.10 Single-ended comparator output at ss_cold
   A 0.42/1 um pull-down against a 0.56 uA source gave 0.6 mV of hysteresis
   and a 20 mV centre shift at ss_cold. The output stage is now a mirror of
   one load finger per side into a small PMOS mirror, then an inverter.

4.11 Common-mode pole on the PMOS core's load line
   With its CMFB-controlled NMOS loads at L of 4 um the line cmp carried
   about 1.8 pF against 40 uS of diode gm, a pole near 3.5 MHz, and the
   common-mode loop kept 22 deg with the PMOS core alone (``cmloop`` at tt).
   The CMFB share is now built of L 2 um units and the CMFB a segment runs
   at 6 uA, which gives 71 deg there.

4.12 Loop targets drifting with the instance width
   The PMOS-core loop target moved by +6.6 mV at ff_hot because the kit's
   corner threshold shift scales with the inverse width of each instance, so
   a two-finger diode and a six-finger load do not track. The CMFB share of
   the loads is now built from instances identical to the CMFB diode.

4.13 PMOS tail mirrors 7 % high
   Mirrors of pb_tail without a copy of the tail switch lost 3 mV of drop,
   which moved the PMOS-core target by -4 mV at ss_cold. The mirrors now
   carry switch replicas and level devices at equal density. One level
   device (XMlvl_load, W 1.5 um) still runs at twice the density of the
   tail's and put the target at +9 to +10.6 mV at ss_hot (``targets``,
   ss_hot, commit e0dd9c1). It now runs at the tail's density, in fingers
   of 1.5 um (note 4.19).

4.14 Target sigma from a separate CMFB tail line
   The PMOS CMFB tails first had a line of their own, whose series stacks
   and diode alone gave 2.6 of the 4.55 mV target sigma. They now mirror
   pb_tail, and the a-segment target sigma is 4.6 mV over 30 samples.

4.15 PMOS-core hand-over kick of 61 mV
   With L 2 um tails the PMOS core's turn-on dropped its tail node by 0.9 V
   through the channel charge, and its loads kicked pb_load by 75 mV, so
   the function bench counted 18 errors at tt. The tails are L 1 um again,
   pb_load has a reservoir of about 2 pF and the charge dummies were
   resized. The function bench then gave no error at tt.

4.16 Reference generators starved at ss_cold
   The pb_dref and pb_casp generators first left their devices 0.04 to
   0.12 V of Vsd at ss_cold. The follower is wider and the cascode replica
   hangs directly on pb_dref.

4.17 Common-mode phase margin lost to the cmn pole
   The NMOS-core CMFB changes of note 4.2 (L 2 um loads in the CMFB share,
   cascoded diodes, one-fifth split) were checked on the targets bench only.
   The larger cmn line lowered its pole, and the common-mode loop with the
   NMOS core on kept 41.7 to 44.4 deg, and 38.2 deg in the window with LP
   low, against 55 deg (``cmloop``, extracted core, commit e0dd9c1). The
   cmn line then carried 28.6 uS of diode gm against 411 fF, a pole at
   11.2 MHz. Attempts, each on ``cmloop`` and ``targets`` at tt on the
   schematic, with the phase margin in the window with LP low:

   1. CMFB current doubled (diode, sense and reference devices, tails) at
      L 2 um: 54.4 deg.
   2. The same with the cmn loads, diodes and charge dummies at L 1.5 um:
      60.5 deg, 58.4 deg at ff_hot.
   3. Three times the current with L 1 um diodes and cmn loads, and the
      sense and reference devices at L 1 um for their area: 70.9 deg,
      67.5 deg at ff_hot.

   The third is kept. The cmn line now has 93 uS against 141 fF, a pole
   near 110 MHz, and the extracted loop keeps 60.5 deg or more at every
   corner and region (ff_hot, window, LP low, the worst). Every change to
   a CMFB is now checked on ``cmloop`` as well as on ``targets``.

4.18 Whole-core hand-over of the regulated PMOS core
   After the regulated PMOS core went in, its turn-on and turn-off with LP
   low moved the output common mode by 29 to 60 mV on the schematic
   (``function``, commit 96d79e3: 28.9 mV at tt, 44.0 mV at ff_hot,
   59.9 mV at ss_hot), and at ff_hot and ss_hot the input common-mode kick
   outlasted the 50 ns deglitch, so p_sel toggled three times. Three causes
   were found. The switch driver held the loads on after the tail had
   stopped, and the load source nodes then charged from the outputs. The
   pair's channel charge kicked the inputs by up to 29 mV within 10 ns of
   turn-on. While the core is off, the input-drain nodes (dn, dp) drift from
   pb_dref down to about pb_casp plus a threshold (1.01 to 0.85 V at tt),
   because the held cascodes keep conducting, and at turn-on the booster
   overshoots while the tail recharges them. The attempts on
   ``handover_cm`` below were run on the schematic from commit 96d79e3 with
   each change applied, in a short deck that crosses Vref+ once each way
   with LP low and in the function bench.

   1. Series resistors of 200 and 500 kOhm on the switch lines, for slow
      edges: 15.7 and 18.5 mV at tt in the short deck, with the sign of the
      turn-off kick reversed at 500 kOhm. Not kept.
   2. Reservoirs of about 2 pF on pb_tail and pb_casn: 25.1 mV at tt and
      26.8 mV at ff_hot, worse than without. Not kept.
   3. A PMOS-core driver that switches loads and tail together at turn-on
      and releases the tail one delay after the loads, and input charge
      dummies on the segment lines: the turn-off kick fell to 6 to 8 mV at
      tt, ss_cold and ff_hot, and the fast part of the input kick from 29
      to 22 mV at ff_hot. Kept.
   4. Holding dn and dp at pb_dref while the core is off, with series
      switches between the cascode drains and the outputs, in three forms:
      -124 mV at turn-on with NMOS switches at the NMOS cascodes, +18 and
      -55 mV with the PMOS switches alone, -105 and +20 mV with switches
      between the NMOS cascodes and their loads. With a leg cut off, its
      load nodes settle near ground or float, and the outputs refill them
      at turn-on. Not kept.
   5. Larger pb_load charge dummies in the PMOS core (five eighths and nine
      sixteenths of a fixed load) and a weaker pull-up on the load line, so
      the loads start sinking 0.6 ns after the tail: the short deck stayed
      within 10 mV at tt and ff_hot, and the function bench gave no error at
      the four corners with 12.3 to 16.5 mV. Kept.

   The deglitch time was raised to about 110 ns with attempt 3, and on the
   extracted core the whole-core turn-on at ss_hot still toggled p_sel
   three times, with the input kicked by 29.8 mV. The input dummies went
   from 0.5 to 1 um. The longer filter cost the step bench's settling
   (note 4.21), and with the larger dummies the original 50 ns serves: the
   function bench gives no error at the four corners, with
   ``handover_cm`` at 23.2 mV at ss_hot, 20.3 mV at ss_cold, 17.7 mV at
   ff_hot and 13.3 mV at tt (``signoff sim signoff/logta.toml function``,
   extracted, commit 843228f). The row stays open. What remains
   is the PMOS core's whole-core turn-on, from the dn and dp drift, and the
   NMOS core's turn-off with LP high. A way to hold the NMOS load leg of the
   PMOS core while it is off, which draws no current and takes no charge
   from the outputs, is still wanting.

4.19 PMOS-core loop target on the extracted core
   On the extracted core the PMOS-core loop held the output common mode
   19 to 22 mV below vocm at every corner (``targets``, commit e0dd9c1),
   while the schematic was within 5 mV. The layout drew several PMOS-core
   and PMOS-CMFB devices in fingers of another width than the netlist (the
   CMFB tails in 2.5 um fingers against 5 um, the CMFB pairs in 2 um
   against 4 um, the load switches and booster mirrors likewise), and
   each finger is extracted as an instance of its own, whose threshold the
   kit shifts by its own width (note 4.12). Every pcore and pcmfb device is
   now drawn in fingers of its netlist's width. The mirrors of bias_p that
   the loads copy are written as repeated single-finger instances equal to
   the drawn fingers, because a 48 um diode against 2 um fingers still
   gave 3.5 mV at ss. The PMOS CMFB runs at twice its current, at equal
   density, for a lower target sigma. The PMOS loop's target then lay
   within -2.3 to +3.8 mV at the four corners, and its own sigma was 4.0 mV
   (a segment) and 2.9 mV (full core) over 30 samples at tt (extracted,
   ``signoff sim signoff/logta.toml targets``, on the tree of commit
   107a7c9 with these changes). The rest of that sigma comes mostly from
   the core tail (37 % of the variance), the pb_load source (13 %), the
   CMFB reference devices and the CMFB diode.

4.20 NMOS-loop target and the bias mirrors' instance width
   The NMOS-core loop's target lay at +6.8 mV at ff_hot (0.75 V) and
   -5.3 mV at ss_cold (0.92 V) on the extracted core. The drawn load
   fingers (0.8 um, one extracted instance each) did not track the wide
   single instances of the load diode and the tail sources in bias_n (note
   4.12). Those devices are now repeated single-finger instances equal to
   the drawn fingers, and the extracted NMOS loop lies within -2.1 to
   +4.7 mV at the four corners.

4.21 Settling lost to the deglitch time and the larger CMFB loops
   The sign-off run at commit 37b25eb gave 524.7 ns of settling at ss_hot,
   505.7 ns at ss_cold, 433.1 ns at tt and 386.8 ns at ff_hot (extracted,
   limit 400 ns), against 290.6 ns at commit e0dd9c1. The 110 ns deglitch
   delays every hand-over by 60 ns more than before, and with the CMFB
   loops at two and three times their current (notes 4.17 and 4.19) the
   amplifier's UGF fell from 24.1 to 19.4 MHz at ss_hot, so the step
   bench's loop UGF is 5.2 to 6.2 MHz. At ss_hot the output reaches 0.8 %
   of its step 275 ns after the falling edge, and two hand-over
   disturbances (2.5 % at 300 ns, 2.0 % at 400 ns) keep it out of the 0.5 %
   band until 525 ns. Attempts:

   1. Deglitch time of about 75 ns: 471.9 ns at ss_hot and 448.9 ns at
      ss_cold (``signoff sim signoff/logta.toml step``, extracted, commit
      86f2be0, and the sign-off run at that commit).
   2. Half the gate area in the CMFB sense pairs (PMOS 24 by 1.5 um, NMOS
      at L 0.5 um), on the schematic at ss_hot with the 110 ns deglitch:
      394.4 and 388.4 ns against 391.0 ns, so the sense pairs' capacitance
      is not what sets it. Not kept.
   3. Deglitch time back at 50 ns, which the PMOS core's larger input
      charge dummies allow (note 4.18): 427.0 ns at ss_hot and 402.4 ns at
      ss_cold (``signoff sim signoff/logta.toml step``, extracted, commit
      843228f). Kept.

   The schematic at ss_hot settles in 336.3 ns with the 75 ns deglitch,
   against 471.9 ns extracted, so about 135 ns comes from the extracted
   core, where the hand-overs also
   step the differential output. The row stays open. Recovering the
   amplifier's UGF (more core current, within the power limit) or a smaller
   differential step at the hand-overs are the ways left.

   A rerun of the step bench at ss_hot on the extracted core of commit
   4768ddb, saving the select lines, shows where the falling edge's time
   goes. The input common mode crosses Vref+ about 57 ns after the edge and
   Vref- about 110 ns after it, but p_sel rises only at 195 ns and n_sel
   falls at 269 ns, so the detector and its deglitch filter take 140 to
   160 ns against the 90 ns of the settling budget. The last hand-over then
   moves the output common mode by 10 to 20 mV, and the differential output
   needs another 157 ns to come within 0.5 %. On the rising edge n_sel rises
   at 141 ns and p_sel falls at 190 ns. A detector that decides within its
   budget at ss_hot would bring the last hand-over forward by about 70 ns.
   With the internal nodes saved, the falling edge at ss_hot splits into
   42 to 60 ns in the comparator, 69 ns for the deglitch ramp to reach
   mid-rail and 29 ns more to the Schmitt trigger's trip and the buffers.

   4. Deglitch capacitor from 33 to 19 fF (MIM 4 by 4 to 3 by 3 um), about
      30 ns at tt: settling 389.7 ns at ss_hot, 365.1 ns at ss_cold,
      316.3 ns at tt and 287.1 ns at ff_hot, with the function bench still
      free of errors at the four corners and ``handover_cm`` at 24.1 mV
      worst (ff_hot) (``signoff sim signoff/logta.toml step`` and
      ``function``, extracted, commit 510eb1c). Kept,
      and the row is met.

4.22 Function checks with mismatch
   With eight mismatch samples at tt, ss_cold and ff_hot the function bench
   still counts errors of three kinds, while every corner without mismatch
   gives none. A hand-over undoes itself (n_sel or p_sel and their segment
   lines change three times in one crossing), because the output
   common-mode excursion at the hand-over (``handover_cm``, up to 23 mV,
   note 4.18) moves the input common mode by half its size, which with the
   sample's trip offset reaches past the hysteresis. The selection is judged
   wrong at a checkpoint 11 mV from a threshold, where the sample's trip
   point lies (``trip_guard`` holds every trip point within 13.5 mV, against
   the checker's 10 mV guard band). The closed-loop gain reads -0.82 to
   -0.89 or -1.16 to -1.54 at a checkpoint 0.5 to 2.5 us after a hand-over,
   because the two loops' targets differ by the sample's mismatch and the
   output common mode is still settling there. The recorded attempts:

   1. Comparator rebuilt with cross-coupled hysteresis and the Vref side
      from the same split devices (notes 4.6 and 4.7): comparator offset
      sigma from 4.2 to 3.2 to 3.4 mV and every trip point within 13.5 mV,
      so the trip spread is inside the budget of 17 mV. The selection errors
      11 to 13 mV from a threshold remain, since half the hysteresis (5.2
      to 6.1 mV) and three sigma of offset (about 10 mV) reach 15 mV.
   2. CMFB loops at two and three times their current with drawn fingers
      matched to their mirrors (notes 4.17, 4.19 and 4.20): the target
      difference between the loops is within 18.4 mV at three sigma, and no
      sample holds the output common mode away from vocm. The settling of
      the output common mode after a hand-over with mismatch remains.
   3. Deglitch time of about 75 ns (sign-off run at commit 86f2be0): 0 to
      24 errors at ff_hot (5 of 8 samples fail), 0 to 12 at tt (3 fail)
      and 0 to 2 at ss_cold (1 fails).
   4. Deglitch time back at 50 ns with the PMOS core's larger input charge
      dummies (note 4.18), with the function bench of note 3.8: 0 to 18
      errors at tt (6 of 8 samples fail), 0 to 6 at ss_cold (5 fail) and
      0 to 24 at ff_hot (5 of 8 fail), 16 of 24 runs in all, extracted (``signoff sim
      signoff/logta.toml function --samples 8``, commit 62f0569).

   With the deglitch capacitor at 19 fF (note 4.21, attempt 4) 14 of the
   24 runs fail: 0 to 24 errors at tt (6 of 8), 0 to 12 at ss_cold (3)
   and 0 to 25 at ff_hot (5) (``signoff sim signoff/logta.toml function
   --samples 8``, extracted, commit 510eb1c). The row stays open. The
   hand-overs that undo themselves go with ``handover_cm``, and the
   checkpoints after a hand-over with the loops' target difference.

4.23 Hand-over kicks by kind and path
   Sorted by kind, the worst hand-overs of the function bench are the
   PMOS core's turn-on with LP high (Vref+ falling, 20.9 mV at ss_cold)
   and the NMOS core's turn-off while the PMOS b segment turns on (Vref-
   falling with LP high, 24.1 mV at ff_hot) (extracted, ``signoff sim
   signoff/logta.toml function``, commit d0effb7). Every kick peaks 1 to
   56 ns after the edge, and the output common mode then returns to
   within 3 mV of its old level (5.3 mV at ff_hot). A short deck that
   drives the switch drivers from ideal edges at a fixed input common mode
   gives each line group alone, at tt, ss_cold and ff_hot, as listed below
   (peak output common-mode excursion in mV).

   ============== ======= ======= =======
   lines          tt      ss_cold ff_hot
   ============== ======= ======= =======
   p_b on         +13.6   +11.5   +20.0
   p_b off        -6.3    +6.7    -8.0
   p_a on         -16.7   -18.8   -12.0
   p_a off        +9.3    +9.3    +9.0
   n_b on         -13.4   -9.1    -16.1
   n_b off        +7.3    +5.4    +9.6
   ============== ======= ======= =======

   With the input common mode held to its divider value by an ideal
   common-mode source, every excursion at tt moved by less than 1.3 mV, so
   the pairs' channel charge reaches the detector but not the output. A b
   segment that turns on beside a running segment kicks the CMFB line of
   its core. In the PMOS core its new cmp units dip cmp by 28 mV for
   about 10 ns and the a segment's cmp loads sink less. In the NMOS core
   the b tail sinks before the loads have charged their floating drain
   nodes. At a whole-core turn-on of the PMOS core, dn and dp have drifted
   from 1.01 to 0.84 V, and the tail recharges them for about 15 ns while
   the loads already sink. Attempts, in the short deck at tt unless named:

   1. Charge dummies on pb_casn (2 x 2/0.5 um per pcore segment, 2 x
      1.65/0.5 um in the pcmfb b segment): b turn-on 13.6 to 12.1 mV, but
      b turn-off -6.3 to +12.8 mV. pb_casn jumped by 170 mV instead of
      dipping by 70 mV and the output kick stayed, so pb_casn is not the
      path. Not kept.
   2. NMOS driver timing. Without the tail-to-load skew the NMOS b turn-on
      gave -10.6 mV and the LP-low whole-core turn-on +12.5 mV. With half
      the delay it gave -11.6 and +8.1 mV. Loads first on the b driver gave
      +9.5 mV, but Vref+ rising with LP high went from 6.1 to 15.7 mV. The
      ncmfb b segment switched 5 ns after the core's gave -13.8 mV, and
      twice the ncore b cmn dummy gave -13.0 mV. Not kept.
   3. PMOS drivers split by segment. The a driver holds its load line back
      by a second delay (L 8 um, about 3 ns at tt): whole-core turn-on
      -16.7 to -7.3 mV at tt and -18.8 to -9.5 mV at ss_cold. With L 16 um
      it overshot to +9.6 mV, and the LP-low whole-core turn-on to
      +18.8 mV. The b driver's load-line pull-up goes from 1.2 to 2.4 um:
      b turn-on 13.6 to 11.3 mV. A b tail that waited one delay gave
      13.2 mV. Function bench 11.5 mV at tt, 10.6 mV at ss_cold, 15.9 mV
      at ss_hot and 23.5 mV at ff_hot, no errors, and settling 390.1 ns
      at ss_hot (extracted, ``signoff sim signoff/logta.toml function``
      and ``step``, commit ae04b0c). Kept.
   4. The PMOS b-segment cmp dummy from three to six cmp units, drawn: b
      turn-on at ff_hot 18.1 to 11.4 mV with attempt 3. Function bench
      11.0 mV at tt, 13.7 mV at ss_cold, 13.8 mV at ss_hot and 17.1 mV at
      ff_hot, no errors. The b turn-off now overshoots (Vref- rising with
      LP high 7.5 to 13.7 mV at ss_cold). Settling 387.3 ns at ss_hot,
      cm_phase_margin 60.2 deg at ff_hot, and ``signoff run
      signoff/core.toml`` passes (commit 6c18ed9). Kept.
   5. The b driver's load line held until the a driver's, so that with LP
      low the whole core's loads wait for dn and dp: 11.6 mV at ss_hot but
      24.2 mV at ff_hot, where the LP-low whole-core turn-on went from 17.1
      to 24.2 mV (function bench, extracted). Not kept.

   An ideal hold of dn and dp at pb_dref while the core is off moved the
   output common mode by 57 to 114 mV, because the held cascodes pass the
   hold current to the outputs. A hold also has to cut the cascodes off.
   The row stays open. What remains is the PMOS core's whole-core turn-on
   with LP low (17.1 mV at ff_hot), the b segments' turn-on and turn-off,
   whose dummies cannot match both edges, and the NMOS core's whole-core
   turn-off.

5 Layout
--------

5.1 Latch-up distance
   Rows of long fingers (L of 2 to 4 um) left diffusion 35 to 45 um from
   the nearest tap, which Magic flags (LU.2, LU.3) and the KLayout deck
   does not. Tap columns sit inside each row, so no stretch is longer than
   about 25 um.

5.2 Contacts off the grid
   A finger width of 4.4/3 um put contact centres off the 5 nm grid, and
   rounding each edge gave 0.165 um cuts and an uneven pitch. Each cut's
   centre is snapped and the half size added, and the first cut of a
   column is snapped so that the pitch stays exact.

5.3 A device drawn in the wrong row
   One alias was written twice in a placement table, so the table kept the
   second meaning and a PMOS cascode was drawn in an NMOS row. The script
   now checks each device's channel type and body net against its row.

5.4 A net split by a skipped via
   Once the met3 trunks moved to the median position of their nets' straps,
   a trunk could land on a strap of its own net, whose via was then skipped,
   and LVS found a PMOS-core net in two pieces. The via is always drawn.

5.5 Extracted against schematic from different netlists
   The extracted gain first looked 20 dB below the schematic with the NMOS
   core on. The two runs had used different bias netlists (nb_casn at 1.74
   against 1.24 V, note 4.4), not different layouts. Both views are now
   compared from one commit.

5.6 Booster pairs on their own wells
   The PMOS core's booster pairs have their bodies on their own sources.
   A row can now name its own body, and each PMOS row on another body gets
   its own n-well with taps on that net.

6 Hold-off and comparator spread
--------------------------------

6.1 Hysteresis spread by small load fingers
   With 30 mismatch samples the trip bench gave 2.9 to 18.1 mV of
   hysteresis at tt (sigma 3.6 mV) with load fingers of 0.43 x 1.2 um at a
   gm/Id near 15 (``signoff sim signoff/logta.toml trip --schematic
   --samples 30``, tt, commit d0effb7). Larger fingers slow the latch, and
   the decision time goes with load area over tail current. Tried in a
   copy of the comparator, at ss_hot and with 10 samples at tt: four
   times the area at the same W/L gave 1.2 mV sigma but a 90 ns decision
   at 4 uA and 54 ns at 8 uA; twice the area at half the W/L gave 1.4 mV
   and 48 ns at 5.7 uA. Three diode and four cross-coupled fingers of
   0.43 x 2.4 um (gm/Id near 9) decide in 40 ns at 6.3 uA, with 15.5 to
   16.1 mV of hysteresis at ss_hot from the 4/3 ratio. A 0.75 um pair in
   place of 0.8 um brings it to 12.9 to 14.5 mV over the four corners.
   Kept, with 8.7 to 19.4 mV over 30 samples at every corner and 2.0 mV
   sigma, against the 1.4 mV that 10 samples had suggested (sign-off run
   in the clean-clone CI at commit ebf88a7). The lowest is sample 29 at
   every corner.

6.2 Trip points read on the hold-off switch's kick
   The trip bench read each trip point at its select edge. At that edge
   the hold-off switch pulls a latch node to vss, which kicks the inputs
   through the pair's gate-drain capacitance by -3.5 mV for about 10 ns
   behind the 100 kOhm source, so the trip points looked up to 3.5 mV off
   and asymmetric. The bench and its extractor now read the input common
   mode 100 ns before each select edge, 0.1 mV of the slow ramp.

6.3 Hold-off time over corners and samples
   The hold-off must exceed the kick's recovery with the deglitch and
   decision times at ss_hot (about 350 ns) and end within 0.85 us.

   1. One slow ramp that follows the output through a starved inverter
      and a Schmitt trigger, a hold line while the two disagree: 1060 ns
      after a rising edge and 662 ns after a falling one at ss_hot,
      because the stacked PMOS pull-up is weaker and the Schmitt
      trigger's upper trip lies further from its rail.
   2. A pull-up of one unit in series with two in parallel: 438 to 708 ns
      over the corners, but 324 to 1081 ns with 30 samples. The falling
      edge, timed through the filt_n mirror, spread by 13 to 18 % sigma.
   3. A ramp of its own for each edge, charged by the same PMOS stack
      from cb_tail, with an inverter threshold: both edges alike, but
      513 to 878 ns at ss_cold with 30 samples (11 % sigma), from the PMOS
      lvt units against the cb_tail diode.
   4. Ramps discharged by a sink of 32 reference units in series (the
      10 uA reference's own nfet lvt 5/1 device). When the sink had
      idled, its channel took about 40 % of the ramp's charge at the next
      edge, so the hold-off depended on the time since the last edge (400
      against 454 ns at tt).
   5. Sixteen reference units and each ramp pulled to vss once past its
      threshold, so the sink starts from the same state at every edge:
      485 ns at ff_hot to 641 ns at ss_cold, and 422 to 746 ns with 30 samples at
      ss_cold and ff_hot (``signoff sim signoff/logta.toml trip
      --schematic --samples 30``, commit 0c89754). Kept. Units of 1 um
      width mirrored from the 5 um reference spread the corners from 600
      to 1040 ns.

6.4 Settling with the larger comparator loads
   With the new comparator and its hold-off, the step bench settled in
   396.3 ns at ss_hot (extracted, ``signoff sim signoff/logta.toml step
   --corner ss_hot``, working tree of commit 64f0375). The deglitch
   capacitor went from 19 to 14 fF, since the hold-off now covers the
   kick: 390.4 ns. A faster filter is safe only with the hold-off, because
   the filter alone no longer outlasts the kick.

6.5 Step bench operating points
   Each of the step bench's seven operating points spent 25 to 50 s in
   gmin and source stepping that failed, before ngspice's transient
   operating point found the state (4 min 55 s at ss_hot, extracted,
   commit d0effb7). Both are skipped in that bench, so each point goes to
   the transient operating point at once (3 min 20 s).

6.6 Held input cycling between cores
   With the source common mode held at ICM 0.834 V, ff_hot sample 1 with
   LP low cycled p_sel for a whole 2 us hold: period about 250 ns, ICM
   52 mV p-p (``signoff sim signoff/logta.toml hold --corner ff_hot
   --samples 8``, extracted, commit 6fa3a7f, before the hold-off). Each
   hand-over's dynamic kick carried the ICM back past a comparator whose
   hysteresis was only 7.8 mV, and the 30 ns deglitch let the reversal
   through. With the hold-off and the larger loads the same run counts no
   cycle (commit 0c89754).

6.7 Held-input bench start
   From the nodesets of ``bench/states.sp`` the held-input bench's
   operating point fails gmin and source stepping at tt, ss_hot and
   ff_hot and falls back to a transient one, 38 to 48 s. A 5 us power-up
   with KLU settles by 6 us at every corner in 17 to 23 s, so the bench
   starts from power-up.

6.8 Slow decisions on a held input
   A comparator held within a fraction of a millivolt past its trip point
   decides slowly, because the input current that tips the latch is
   proportional to the overdrive. With the input held still in 2 mV steps
   of ICM, such a decision can come 1 to 2 us into a hold, once, with no
   reversal after it, and the row ``hold_edges`` counts it like a cycle.
   Before the hold-off, 6 of the 9 failing runs failed on such an edge
   alone (commit 6fa3a7f). The recorded attempts on the row:

   1. The hold-off and the larger comparator loads (notes 6.1 and 6.3):
      the cycling is gone, and lone first decisions remain in 1 of 32 runs
      (ff_hot sample 6, LP high, n_sel 1.25 us into its hold at ICM
      0.768 V; sign-off run in the clean-clone CI at commit ebf88a7) and,
      with the holds moved onto the 17 mV trip budget, in 3 of 32 (ff_hot
      sample 7 with LP low and high, n_sel 1.02 us into its hold at
      0.786 V, and tt sample 1 with LP low, 1.02 us at 0.768 V; commit
      e9e0d91). Kept.
   2. The held-input bench at a 200 ns largest step in place of 50 ns: the
      lone decision of ff_hot sample 4 with LP low moved from 1.28 us into
      its hold to within the first 1 us, so where such a decision falls is
      set by the solver's error as much as by the circuit (50 ns in a
      sign-off run at commit 739e4c5, 200 ns in ``signoff sim
      signoff/logta.toml hold --corner ff_hot --samples 4 --at lp=0`` at
      commit ebf88a7). Kept for the run time, not as a fix.
   3. Comparator tails at 8 uA (14 units) in place of 6.3 uA: the three
      lone decisions of commit e9e0d91 come within the first 1 us (ff_hot
      samples 1 to 7 and tt samples 1 and 2, LP low, 0 edges, working tree
      of commit b332687 with the tail at 14 units). Not kept,
      because the detector would exceed its 16 uA budget and a hold can
      still land closer to a trip point.

   The row stays open on these lone decisions.
