* ----------------------------------------------------------------------------
* windet.sp   input common-mode window detector
* ----------------------------------------------------------------------------

* ============================================================================
* deglitch filter
* ============================================================================
* A hand-over kicks the input common mode (pair channel charge, and the
* output common-mode step through the feedback network), and a raw
* comparator can follow the kick back. A starved inverter ramps a small MIM
* capacitor and a Schmitt trigger restores the edge, so a decision passes
* only after it has held for about 30 ns at tt, and nearly twice that at
* ss_hot. The PMOS core's input charge dummies keep its whole-core turn-on
* kick shorter than that, and a longer filter delays every hand-over of the
* step bench by the same time.
.subckt deglitch vdd vss in pbias nbias out
XMsrcp      src_p    pbias    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA, half a cb_tail finger
XMswp       ramp     in       src_p    vdd      sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch only
XMswn       ramp     in       src_n    vss      sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; switch only
XMsrcn      src_n    nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA, equal to the pull-up
XCramp      ramp     vss      sky130_fd_pr__cap_mim_m3_1  w=3  l=3                                             ; 19 fF, 30 ns to mid-rail at tt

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
.ends deglitch

.subckt windet vdd vss inp inn vrefn vrefp cb_tail n_sel p_sel

* ============================================================================
* comparators
* ============================================================================
Xabove_n    vdd      vss      inp      inn      vrefn    cb_tail  raw_n    cmp
Xabove_p    vdd      vss      inp      inn      vrefp    cb_tail  raw_p    cmp

* ============================================================================
* deglitch filters
* ============================================================================
XMfiltsrc   filt_n   cb_tail  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 0.56 uA
XMfiltdio   filt_n   filt_n   vss      vss      sky130_fd_pr__nfet_01v8      w=1    l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58  ; pull-down line for both filters
Xfilter_n   vdd      vss      raw_n    cb_tail  filt_n   above_n  deglitch
Xfilter_p   vdd      vss      raw_p    cb_tail  filt_n   above_p  deglitch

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
