* ----------------------------------------------------------------------------
* cmp.sp   common-mode comparator with hysteresis
* ----------------------------------------------------------------------------
.subckt cmp vdd vss ina inb ref bias hold_high hold_low out

* ============================================================================
* tail and input pair
* ============================================================================
* The signal side and the reference side are built from the same four
* devices, so the band centre carries no systematic offset. L of 0.75 um is
* chosen for the hysteresis and not for gain. Drain-induced barrier lowering
* moves the pair current with the load swing by about as much as the ratio
* term grows with temperature, so the hysteresis stays within 12.8 and
* 14.2 mV over the corners. A 0.7 um pair loses about 2 mV at ff_hot and a
* 0.8 um pair gains 2 mV at ss_hot. Each side holds 45 um2 of gate for the
* offset.
XMtail        tail       bias       vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  w=11    l=1    nf=11 ad=1.74   as=1.74   pd=5.48   ps=5.48   ; 6.3 uA, 11:2 on bias_c diode
XMina         drain_in   ina        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=30.3  l=0.75 nf=4  ad=4.394  as=6.590  pd=1.16   ps=32.04  ; half signal side, 22.7 um2
XMinb         drain_in   inb        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=30.3  l=0.75 nf=4  ad=4.394  as=6.590  pd=1.16   ps=32.04  ; half signal side, 22.7 um2
XMref1        drain_ref  ref        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=30.3  l=0.75 nf=4  ad=4.394  as=6.590  pd=1.16   ps=32.04  ; half reference side, 22.7 um2
XMref2        drain_ref  ref        tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=30.3  l=0.75 nf=4  ad=4.394  as=6.590  pd=1.16   ps=32.04  ; half reference side, 22.7 um2

* ============================================================================
* nmos load with cross-coupled pair
* ============================================================================
* Four cross-coupled fingers beside three diode fingers hold the low side
* until its current is 4/3 of the high side. Long fingers (0.43 x 2.4 um)
* run at a gm/Id near 9, where a threshold mismatch moves their current
* least, and with twice the old gate area they spread the hysteresis by
* about 2 mV sigma against 3.6 mV. The tail current is raised with the load
* area to keep the decision within 40 ns at ss_hot.
XMdiode_in    drain_in   drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=1.29  l=2.4  nf=3  ad=0.2494 as=0.2494 pd=2.02   ps=2.02   ; 3 fingers
XMdiode_ref   drain_ref  drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=1.29  l=2.4  nf=3  ad=0.2494 as=0.2494 pd=2.02   ps=2.02   ; 3 fingers
XMcross_in    drain_in   drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=1.72  l=2.4  nf=4  ad=0.2494 as=0.3741 pd=1.16   ps=3.46   ; 4 fingers, sets hysteresis
XMcross_ref   drain_ref  drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=1.72  l=2.4  nf=4  ad=0.2494 as=0.3741 pd=1.16   ps=3.46   ; 4 fingers, sets hysteresis

* hold-off
* While the detector holds a new decision, one latch node is pulled to vss,
* so an input kick cannot flip the comparator. Pulling drain_in low forces
* the output high.
XMhold_high   drain_in   hold_high  vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; switch only
XMhold_low    drain_ref  hold_low   vss   vss   sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; switch only

* ============================================================================
* output stage
* ============================================================================
* One load finger on each side feeds a PMOS mirror, which gives a rail to
* rail edge at the latch crossover. The stage draws about 0.9 uA while
* drain_in is high and nothing in the other state.
XMsense_in    mirror     drain_in   vss   vss   sky130_fd_pr__nfet_01v8      w=0.43  l=2.4  nf=1  ad=0.1247 as=0.1247 pd=1.44   ps=1.44   ; load finger
XMsense_ref   stage      drain_ref  vss   vss   sky130_fd_pr__nfet_01v8      w=0.43  l=2.4  nf=1  ad=0.1247 as=0.1247 pd=1.44   ps=1.44   ; load finger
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
Cw_hold_high  hold_high  vss        2f
Cw_hold_low   hold_low   vss        2f
Cw_out        out        vss        5f
.ends cmp
