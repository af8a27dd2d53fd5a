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
