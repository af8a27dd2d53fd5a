* ----------------------------------------------------------------------------
* windet.sp   input common-mode window detector
* ----------------------------------------------------------------------------
.subckt windet vdd vss inp inn vrefn vrefp cb_tail n_sel p_sel

* ============================================================================
* comparators
* ============================================================================
Xabove_n    vdd      vss      inp      inn      vrefn    cb_tail  above_n  cmp
Xabove_p    vdd      vss      inp      inn      vrefp    cb_tail  above_p  cmp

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
