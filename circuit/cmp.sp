* ----------------------------------------------------------------------------
* cmp.sp   common-mode comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt cmp vdd vss ina inb ref bias out

* ============================================================================
* tail and input pair
* ============================================================================
XMtail      tail     bias     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=7    l=1   nf=7 ad=0.87  as=1.16  pd=1.74  ps=6.16  ; 4 uA, 7:2 on bias_c diode
XMina       load     ina      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=26   l=0.5 nf=4 ad=3.77  as=5.66  pd=27.16 ps=40.74 ; half signal side, short L for headroom
XMinb       load     inb      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=26   l=0.5 nf=4 ad=3.77  as=5.66  pd=27.16 ps=40.74 ; half signal side, short L for headroom
XMref       stage    ref      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=52   l=0.5 nf=8 ad=7.54  as=9.43  pd=54.32 ps=67.90 ; 26 um2, 3 mV pair offset

* ============================================================================
* nmos load
* ============================================================================
* Seven units on each side form the mirror. One more unit is switched onto
* the mirror side while the output is low and onto the diode side while it is
* high, so the ratio steps between 8/7 and 7/8. The pair works in weak
* inversion and turns this into n*kT/q*ln(8/7) of hysteresis each way.
XMdiode1    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit, 1 um2 against delay
XMdiode2    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode3    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode4    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode5    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode6    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode7    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror1   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror2   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror3   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror4   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror5   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror6   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror7   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit

* hysteresis legs
XMlegload   legload  load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; one unit, sets hysteresis
XMswload    load     out      legload  vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; on while out is high
XMlegstage  legstage load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=2   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; one unit, sets hysteresis
XMswstage   stage    stage_b  legstage vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; on while stage is low

* ============================================================================
* output inverters
* ============================================================================
* stage only rises to the tail node (0.95 to 1.45 V over corners), so the
* first pull-up is a long standard-Vt device that stays off there. The first
* inverter threshold is referred to the input through a gain of about 18, so
* its pull-down is not minimum size, to keep its mismatch out of the offset.
XMinv1p     stage_b  stage    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=2   ad=0.122 as=0.122 pd=1.42  ps=1.42  ; off at tail-level input
XMinv1n     stage_b  stage    vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42  ; threshold near 0.65 V, matched
XMinv2p     out      stage_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; drives windet buffers
XMinv2n     out      stage_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58  ; drives windet buffers

* wire estimate
Cw_ina      ina      vss      10f
Cw_inb      inb      vss      10f
Cw_ref      ref      vss      10f
Cw_bias     bias     vss      5f
Cw_out      out      vss      5f
.ends cmp
