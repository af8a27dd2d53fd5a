* ----------------------------------------------------------------------------
* cmp.sp   common-mode comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt cmp vdd vss ina inb ref bias out

* ============================================================================
* tail and input pair
* ============================================================================
* The signal side and the reference side are built from the same four
* devices, so the band centre carries no systematic offset. L of 0.8 um is
* chosen for the hysteresis and not for gain. Drain-induced barrier lowering
* moves the pair current with the load swing by about as much as the ratio
* term grows with temperature, so the hysteresis stays within 10.4 and
* 12.0 mV over the corners. Shorter pairs lose hysteresis at ff_hot, and
* pairs of 1 um and longer gain a fifth or more at ss_hot. Each side holds
* 45 um2 of gate, not 26 um2, because the load fingers add about 1.7 mV to
* the centre sigma.
XMtail        tail       bias       vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=7     l=1    nf=7  ad=0.87   as=1.16   pd=1.74   ps=6.16   ; 4 uA, 7:2 on bias_c diode
XMina         drain_in   ina        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=28.4  l=0.8  nf=4  ad=4.118  as=6.177  pd=29.56  ps=44.34  ; half signal side, 22.7 um2
XMinb         drain_in   inb        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=28.4  l=0.8  nf=4  ad=4.118  as=6.177  pd=29.56  ps=44.34  ; half signal side, 22.7 um2
XMref1        drain_ref  ref        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=28.4  l=0.8  nf=4  ad=4.118  as=6.177  pd=29.56  ps=44.34  ; half reference side, 22.7 um2
XMref2        drain_ref  ref        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=28.4  l=0.8  nf=4  ad=4.118  as=6.177  pd=29.56  ps=44.34  ; half reference side, 22.7 um2

* ============================================================================
* nmos load with cross-coupled pair
* ============================================================================
* Five cross-coupled fingers beside four diode fingers hold the low side
* until its current is 5/4 of the high side. The finger size (0.43 x 1.2 um)
* is a compromise. Its mismatch spreads the hysteresis by 3.4 mV sigma, and
* larger fingers slow the decision past 40 ns at ss_hot.
XMdiode_in    drain_in   drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=1.72  l=1.2  nf=4  ad=0.2494 as=0.3741 pd=2.88   ps=4.32   ; 4 fingers
XMdiode_ref   drain_ref  drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=1.72  l=1.2  nf=4  ad=0.2494 as=0.3741 pd=2.88   ps=4.32   ; 4 fingers
XMcross_in    drain_in   drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=2.15  l=1.2  nf=5  ad=0.3741 as=0.3741 pd=4.32   ps=4.32   ; 5 fingers, sets hysteresis
XMcross_ref   drain_ref  drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=2.15  l=1.2  nf=5  ad=0.3741 as=0.3741 pd=4.32   ps=4.32   ; 5 fingers, sets hysteresis

* ============================================================================
* output stage
* ============================================================================
* One load finger on each side feeds a PMOS mirror, which gives a rail to
* rail edge at the latch crossover. The stage draws about 0.7 uA while
* drain_in is high and nothing in the other state.
XMsense_in    mirror     drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=0.43  l=1.2  nf=1  ad=0.1247 as=0.1247 pd=1.44   ps=1.44   ; load finger
XMsense_ref   stage      drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=0.43  l=1.2  nf=1  ad=0.1247 as=0.1247 pd=1.44   ps=1.44   ; load finger
XMmirror_in   mirror     mirror     vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; small gate load
XMmirror_out  stage      mirror     vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.42  l=0.5  nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; small gate load

* output inverter
XMinvp        out        stage      vdd   vdd   sky130_fd_pr__pfet_01v8      w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58   ; drives windet filter
XMinvn        out        stage      vss   vss   sky130_fd_pr__nfet_01v8      w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58   ; drives windet filter

* wire estimate
Cw_ina        ina        vss        10f
Cw_inb        inb        vss        10f
Cw_ref        ref        vss        10f
Cw_bias       bias       vss        5f
Cw_out        out        vss        5f
.ends cmp
