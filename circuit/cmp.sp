* ----------------------------------------------------------------------------
* cmp.sp   common-mode comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt cmp vdd vss ina inb ref bias out

* ============================================================================
* tail and input pair
* ============================================================================
XMtail      tail     bias     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8    l=1   nf=4 ad=1.16  as=1.74  pd=9.16  ps=13.74 ; 4 uA, four bias diode fingers
XMina       load     ina      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=26   l=0.5 nf=4 ad=3.77  as=5.66  pd=27.16 ps=40.74 ; half of 26 um2 signal side
XMinb       load     inb      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=26   l=0.5 nf=4 ad=3.77  as=5.66  pd=27.16 ps=40.74 ; half of 26 um2 signal side
XMref       stage    ref      tail     tail     sky130_fd_pr__pfet_01v8_lvt  w=52   l=0.5 nf=8 ad=7.54  as=9.43  pd=54.32 ps=67.90 ; 26 um2, 3 mV offset sigma

* ============================================================================
* nmos load
* ============================================================================
* Seven units form the mirror and one unit per side is switched in by the
* decision, so the mirror ratio moves by 8/7 and the pair sees n*kT/q*ln(8/7)
* of hysteresis on each side.
XMdiode1    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit, low gm/Id
XMdiode2    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode3    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode4    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode5    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode6    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMdiode7    load     load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror1   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror2   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror3   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror4   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror5   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror6   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit
XMmirror7   stage    load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; load unit

* hysteresis legs
XMlegload   legload  load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; one unit, sets hysteresis
XMswload    load     out      legload  vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  ; on while out is high
XMlegstage  legstage load     vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=4   ad=0.145 as=0.145 pd=1.58  ps=1.58  ; one unit, sets hysteresis
XMswstage   stage    stage_b  legstage vss      sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29 as=0.29  pd=2.58  ps=2.58  ; on while stage is low

* ============================================================================
* output inverters
* ============================================================================
* stage only rises to the tail node, about 1 V, so the first pull-up is a
* long standard-Vt device that stays off there.
XMinv1p     stage_b  stage    vdd      vdd      sky130_fd_pr__pfet_01v8  w=0.42 l=1   ad=0.122 as=0.122 pd=1.42  ps=1.42  ; off at tail-level input
XMinv1n     stage_b  stage    vss      vss      sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; trips near 0.5 V
XMinv2p     out      stage_b  vdd      vdd      sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; drives windet buffers
XMinv2n     out      stage_b  vss      vss      sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; drives windet buffers

* wire estimate
Cw_ina      ina      vss      10f
Cw_inb      inb      vss      10f
Cw_ref      ref      vss      10f
Cw_bias     bias     vss      5f
Cw_out      out      vss      5f
.ends cmp
