* ----------------------------------------------------------------------------
* select.sp   core selection logic and switch drivers
* ----------------------------------------------------------------------------

* ============================================================================
* NMOS-core switch driver
* ============================================================================
* The tail follows the enable at once and the loads switch on one delay
* later, so a segment starts sinking before it sources. Both release
* together, because the tail keeps sinking for long enough by itself.
.subckt select_driver_n vdd vss x line line_b
XMenp       enable   x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMenn       enable   x        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* delay
XMdel1p     early_b  enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel1n     early_b  enable   vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel2p     late     early_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdel2n     late     early_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge

* tail line, follows the enable at once
XMlinep     line     x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; 55 fF well inside 2 ns
XMlinen     line     x        vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 55 fF well inside 2 ns

* load line, nand of enable and late
XMcompp1    line_b   enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; releases at once
XMcompp2    line_b   late     vdd      vdd      sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; logic
XMcompn1    line_b   enable   comp_mid vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width
XMcompn2    comp_mid late     vss      vss      sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  ; stacked, double width
Cw_line     line     vss      5f
Cw_line_b   line_b   vss      5f
.ends select_driver_n

* ============================================================================
* PMOS-core switch drivers
* ============================================================================
* The loads and the tail switch on from the same edge, the load line a
* little slower, because loads that sink before the tail current reaches
* the outputs pull the output common mode down. At turn-off the tail
* releases one delay after the loads, so the charge that the tail still puts
* on the drain nodes makes up for what the load nodes draw from the outputs.
* With the loads held on after the tail, the output common mode dipped by 22
* to 38 mV at each turn-off.
*
* The b driver switches a segment of a core that already runs, so dn and dp
* are at pb_dref and the loads only have to keep pace with the tail. Its
* load line rises within a nanosecond.
.subckt select_driver_p_full vdd vss x line line_b
XMenp       enable   x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMenn       enable   x        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* delay
XMdelp      early_b  enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdeln      early_b  enable   vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMlatep     late     early_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMlaten     late     early_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* load line, follows the enable at once
XMlinep     line     x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38  ps=5.38  ; twice the a driver's pull-up
XMlinen     line     x        vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 55 fF well inside 2 ns

* tail line, nor of enable and late
XMcompp1    comp_mid enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; stacked, double width
XMcompp2    line_b   late     comp_mid vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; stacked, double width
XMcompn1    line_b   enable   vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; asserts at once
XMcompn2    line_b   late     vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; holds until late falls
Cw_line     line     vss      5f
Cw_line_b   line_b   vss      5f
.ends select_driver_p_full

* The a driver turns the whole core on. While the core is off, dn and dp
* drift down to the output common mode through the held cascodes, and the
* tail needs about 15 ns to recharge them. The load line therefore rises
* only after a second, longer delay (about 3 ns at tt), so the loads do not
* sink from the outputs while the tail current still goes into dn and dp.
* It falls at once.
.subckt select_driver_p_en vdd vss x line line_b
XMenp       enable   x        vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMenn       enable   x        vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* delay
XMdelp      early_b  enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMdeln      early_b  enable   vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=2    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMlatep     late     early_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMlaten     late     early_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* load delay
XMldelp     load_early_b enable vdd    vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMldeln     load_early_b enable vss    vss      sky130_fd_pr__nfet_01v8  w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; long, slow edge
XMllatep    load_late load_early_b vdd vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMllaten    load_late load_early_b vss vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  ; logic

* load line, and of enable and load_late
XMlnandp1   load_b   enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMlnandp2   load_b   load_late vdd     vdd      sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; logic
XMlnandn1   load_b   enable   load_mid vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width
XMlnandn2   load_mid load_late vss     vss      sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  ; stacked, double width
XMlinep     line     load_b   vdd      vdd      sky130_fd_pr__pfet_01v8  w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98  ; logic
XMlinen     line     load_b   vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; 55 fF well inside 2 ns

* tail line, nor of enable and late
XMcompp1    comp_mid enable   vdd      vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; stacked, double width
XMcompp2    line_b   late     comp_mid vdd      sky130_fd_pr__pfet_01v8  w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58  ; stacked, double width
XMcompn1    line_b   enable   vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; asserts at once
XMcompn2    line_b   late     vss      vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; holds until late falls
Cw_line     line     vss      5f
Cw_line_b   line_b   vss      5f
.ends select_driver_p_en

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
Xn_en       vdd      vss      n_en_x   n_en     n_en_b   select_driver_n
Xn_full     vdd      vss      n_full_x n_full   n_full_b select_driver_n
Xp_en       vdd      vss      p_en_x   p_en     p_en_b   select_driver_p_en
Xp_full     vdd      vss      p_full_x p_full   p_full_b select_driver_p_full

* wire estimate
Cw_lp       lp       vss      5f
.ends select
