* ----------------------------------------------------------------------------
* select.sp   core selection logic and switch drivers
* ----------------------------------------------------------------------------

* ============================================================================
* complementary switch driver
* ============================================================================
* The true line drives the sinking side of each segment (NMOS tail, or the
* NMOS loads in the PMOS core) and the complement line the sourcing side.
* The complement is the NAND of the enable and a copy delayed by a few ns,
* so a segment starts sinking before it sources. The true line releases
* when hold does: the PMOS core ties hold to early_b, so its loads stop
* sinking only after its tail has dumped its charge, and the NMOS core ties
* it to vdd, because its tail keeps sinking for long enough by itself.
* Edges from one gate kicked the output common mode by 25 to 30 mV, through
* the tail's channel charge and the recharge of the load and tail nodes.
.subckt select_driver vdd vss x hold line line_b early_b
XMenp       enable   x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMenn       enable   x        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* delay
XMdel1p     early_b  enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel1n     early_b  enable   vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel2p     late     early_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel2n     late     early_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge

* true line, asserts at once and releases with hold
XMlinep1    line     x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 55 fF well inside 2 ns
XMlinep2    line     hold     vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; holds the line after release
XMlinen1    line     x        line_mid vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width
XMlinen2    line_mid hold     vss      vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width

* complement line, asserts late and releases at once
XMcompp1    line_b   enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; releases at once
XMcompp2    line_b   late     vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; logic
XMcompn1    line_b   enable   comp_mid vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width
XMcompn2    comp_mid late     vss      vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width
Cw_line     line     vss      5f
Cw_line_b   line_b   vss      5f
.ends select_driver

.subckt select vdd vss n_sel p_sel lp n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b

* ============================================================================
* window nand
* ============================================================================
XMnandp1    both_b   n_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMnandp2    both_b   p_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMnandn1    both_b   n_sel    nand_mid vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width
XMnandn2    nand_mid p_sel    vss      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width

* ============================================================================
* lp selector
* ============================================================================
XMlpinvp    lp_b     lp       vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMlpinvn    lp_b     lp       vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic, minimum

* lp high passes the nand, lp low ties ctrl high
XMtglpn     ctrl     lp       both_b   vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pass gate
XMtglpp     ctrl     lp_b     both_b   vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pass gate
XMtghin     ctrl     lp_b     vdd      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; pass gate
XMtghip     ctrl     lp       vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; pass gate

* ============================================================================
* enable and full terms, complement polarity
* ============================================================================
XMneninvp   n_en_x   n_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMneninvn   n_en_x   n_sel    vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic, minimum
XMpeninvp   p_en_x   p_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMpeninvn   p_en_x   p_sel    vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic, minimum

XMnfullp1   n_full_x n_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMnfullp2   n_full_x ctrl     vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMnfulln1   n_full_x n_sel    n_full_m vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width
XMnfulln2   n_full_m ctrl     vss      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width

XMpfullp1   p_full_x p_sel    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMpfullp2   p_full_x ctrl     vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic, 2:1 on nmos
XMpfulln1   p_full_x p_sel    p_full_m vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width
XMpfulln2   p_full_m ctrl     vss      vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width

* ============================================================================
* switch drivers
* ============================================================================
Xn_en       vdd      vss      n_en_x   vdd      n_en     n_en_b   n_en_late_b  select_driver
Xn_full     vdd      vss      n_full_x vdd      n_full   n_full_b n_full_late_b select_driver
Xp_en       vdd      vss      p_en_x   p_en_late_b p_en  p_en_b   p_en_late_b  select_driver
Xp_full     vdd      vss      p_full_x p_full_late_b p_full p_full_b p_full_late_b select_driver

* wire estimate
Cw_lp       lp       vss      5f
.ends select
