* ----------------------------------------------------------------------------
* windet.sp   input common-mode window detector
* ----------------------------------------------------------------------------

* ============================================================================
* hold-off sink, eight units in series
* ============================================================================
.subckt sink8 vdd vss top bottom nref
XM1         top      nref     s1       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM2         s1       nref     s2       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM3         s2       nref     s3       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM4         s3       nref     s4       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM5         s4       nref     s5       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM6         s5       nref     s6       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM7         s6       nref     s7       vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XM8         s7       nref     bottom   vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1    ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
.ends sink8

* ============================================================================
* deglitch filter and hold-off
* ============================================================================
* A starved inverter ramps a small MIM capacitor and a Schmitt trigger
* restores the edge, so a decision passes only after it has held for about
* 20 ns at tt (19 fF gave 30 ns), which rejects a comparator glitch. A
* longer filter delays every hand-over of the step bench by the same time.
*
* A hand-over kicks the input common mode (pair channel charge, and the
* output common-mode step through the feedback network), and a raw
* comparator could follow the kick back. The kick outlasts the filter (it
* recovers within about 250 ns), so each new decision is held for a
* hold-off of about 550 ns at tt. At the output's edge a precharged ramp
* starts to discharge through a current sink mirrored from the 10 uA
* reference, and one hold line stays asserted until the ramp crosses an
* inverter threshold. That line forces the comparator's latch to the
* output's state. The first edge is never delayed, and the hold-off ends
* before the step bench's return edge 1 us later.
.subckt deglitch vdd vss in pbias nbias nref out hold_high hold_low
XMsrcp      src_p    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA, half a cb_tail finger
XMswp       ramp     in       src_p    vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch only
XMswn       ramp     in       src_n    vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch only
XMsrcn      src_n    nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA, equal to the pull-up
XCramp      ramp     vss      sky130_fd_pr__cap_mim_m3_1  w=2.5  l=2.5                                         ; 14 fF

* schmitt trigger
XMschp1     sch_p    ramp     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMschp2     held_b   ramp     sch_p    vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMschn2     held_b   ramp     sch_n    vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic
XMschn1     sch_n    ramp     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic
XMschfp     sch_p    held_b   vss      vdd      sky130_fd_pr__pfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; sets the lower trip
XMschfn     sch_n    held_b   vdd      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; sets the upper trip

* restore polarity
XMoutp      held     held_b   vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMoutn      held     held_b   vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic
XMout2p     out      held     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMout2n     out      held     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic

* hold-off ramps
* Each edge has a ramp of its own, precharged to vdd in the other state, so
* both edges are timed by the same sink. Sixteen units of the 10 uA
* reference's diode in series sink about 0.6 uA, and the ramp
* crosses the inverter threshold (near half the supply) about 550 ns after
* the edge at tt. The sink comes from the reference because units mirrored
* from cb_tail spread the hold-off by 11 % sigma. Once the threshold is
* crossed the ramp is pulled to vss, which ends the hold line cleanly and
* leaves the sink in the same state before every edge.
XMrpre      rise     out      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; precharge only
XMrsw       rise     out      sink     vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; switch only
XMrend1     rise     out      rend     vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XMrend2     rend     rise_lo  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XCrise      rise     vss      sky130_fd_pr__cap_mim_m3_1  w=13.5 l=13.5                                        ; 0.38 pF
XMfpre      fall     held     vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; precharge only
XMfsw       fall     held     sink     vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; switch only
XMfend1     fall     held     fend     vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XMfend2     fend     fall_lo  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XCfall      fall     vss      sky130_fd_pr__cap_mim_m3_1  w=13.5 l=13.5                                        ; 0.38 pF
Xsink1      vdd      vss      sink     sink1    nref     sink8
Xsink2      vdd      vss      sink1    vss      nref     sink8

* ramp thresholds
XMrinvp     rise_lo  rise     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMrinvn     rise_lo  rise     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic
XMfinvp     fall_lo  fall     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; logic
XMfinvn     fall_lo  fall     vss      vss      sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; logic

* hold lines
* hold_high is the nor of held and rise_lo, hold_low the nor of out and fall_lo
XMhhp1      hh_mid   held     vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stacked, double width
XMhhp2      hold_high rise_lo hh_mid   vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stacked, double width
XMhhn1      hold_high held    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XMhhn2      hold_high rise_lo vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XMhlp1      hl_mid   out      vdd      vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stacked, double width
XMhlp2      hold_low fall_lo  hl_mid   vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; stacked, double width
XMhln1      hold_low out      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
XMhln2      hold_low fall_lo  vss      vss      sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic
.ends deglitch

.subckt windet vdd vss inp inn vrefn vrefp cb_tail nref n_sel p_sel

* ============================================================================
* comparators
* ============================================================================
Xabove_n    vdd      vss      inp      inn      vrefn    cb_tail  hold_n_high hold_n_low raw_n  cmp
Xabove_p    vdd      vss      inp      inn      vrefp    cb_tail  hold_p_high hold_p_low raw_p  cmp

* ============================================================================
* deglitch filters
* ============================================================================
XMfiltsrc   filt_n   cb_tail  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA
XMfiltdio   filt_n   filt_n   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; pull-down line for both filters
Xfilter_n   vdd      vss      raw_n    cb_tail  filt_n   nref     above_n  hold_n_high hold_n_low  deglitch
Xfilter_p   vdd      vss      raw_p    cb_tail  filt_n   nref     above_p  hold_p_high hold_p_low  deglitch

* ============================================================================
* output buffers
* ============================================================================
XMnbuf1p    n_sel_b  above_n  vdd      vdd      sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; small predriver
XMnbuf1n    n_sel_b  above_n  vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; small predriver
XMnbuf2p    n_sel    n_sel_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 30 fF in well under 1 ns
XMnbuf2n    n_sel    n_sel_b  vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 30 fF in well under 1 ns
XMpbufp     p_sel    above_p  vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; inverts, p_sel high below vrefp
XMpbufn     p_sel    above_p  vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; inverts, p_sel high below vrefp

* wire estimate
Cw_n_sel    n_sel    vss      5f
Cw_p_sel    p_sel    vss      5f
.ends windet
