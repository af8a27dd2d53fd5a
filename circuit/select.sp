* ----------------------------------------------------------------------------
* select.sp   core selection logic and switch drivers
* ----------------------------------------------------------------------------

* ============================================================================
* complementary switch driver
* ============================================================================
* The true line is driven straight from the complement term and the
* complement line through one fast predriver, so both lines of a segment
* switch on the same edge, about 50 ps apart.
.subckt select_driver vdd vss x line line_b
XMpredp     x_b      x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; fast, keeps skew low
XMpredn     x_b      x        vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; fast, keeps skew low
XMdrvp      line     x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 55 fF well inside 2 ns
XMdrvn      line     x        vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 55 fF well inside 2 ns
XMdrvbp     line_b   x_b      vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 55 fF well inside 2 ns
XMdrvbn     line_b   x_b      vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 55 fF well inside 2 ns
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
Xn_en       vdd      vss      n_en_x   n_en     n_en_b   select_driver
Xn_full     vdd      vss      n_full_x n_full   n_full_b select_driver
Xp_en       vdd      vss      p_en_x   p_en     p_en_b   select_driver
Xp_full     vdd      vss      p_full_x p_full   p_full_b select_driver

* wire estimate
Cw_lp       lp       vss      5f
.ends select
