* ----------------------------------------------------------------------------
* ncmfb.sp    common-mode feedback for ncore, a and b segments
* ----------------------------------------------------------------------------
.subckt ncmfb vdd vss outp outn vocm cmn nb_cmtail n_full n_full_b

* ============================================================================
* a segment
* ============================================================================
* No switch, so cmn stays at its balanced level while ncore is off.

* tails
XMtail_p_a       tail_p_a   nb_cmtail  vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=5  ad=1.16  as=1.16  pd=10.9   ps=10.9   ; 2 uA each
XMtail_n_a       tail_n_a   nb_cmtail  vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=5  ad=1.16  as=1.16  pd=10.9   ps=10.9   ; 2 uA each

* sense pairs
* The vocm side is one finger against two, so cmn carries a third of the tail
* at balance. This raises the common-mode gain per uA of diode current.
XMsense_p_a      dummy_a    outp       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; two fingers, 2/3 of the tail
XMref_p_a        cmn        vocm       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; one finger, 1/3 of the tail
XMsense_n_a      dummy_a    outn       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; two fingers, 2/3 of the tail
XMref_n_a        cmn        vocm       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; one finger, 1/3 of the tail

* diodes
XMdiode_a        cmn        cmn        vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=1    nf=4  ad=0.928 as=0.928 pd=8.72   ps=8.72   ; 1.3 uA at load finger density
XMdummy_a        dummy_a    dummy_a    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=1    nf=7  ad=1.624 as=1.624 pd=15.26  ps=15.26  ; sense side current, equal drains

* ============================================================================
* b segment
* ============================================================================
* switches
XMsw_tail_b      tail_sw_b  n_full     vss        vss   sky130_fd_pr__nfet_01v8      w=2     l=0.35 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   ; drop under 5 mV at 4 uA
XMsw_load_b      load_sw_b  n_full_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=16    l=0.35 nf=1  ad=4.64  as=4.64  pd=32.58  ps=32.58  ; drop under 5 mV at 4 uA

* tails
XMtail_p_b       tail_p_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=5  ad=1.16  as=1.16  pd=10.9   ps=10.9   ; 2 uA each
XMtail_n_b       tail_n_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=5  ad=1.16  as=1.16  pd=10.9   ps=10.9   ; 2 uA each

* sense pairs
XMsense_p_b      dummy_b    outp       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; two fingers, 2/3 of the tail
XMref_p_b        cmn        vocm       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; one finger, 1/3 of the tail
XMsense_n_b      dummy_b    outn       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.5  nf=2  ad=2.32  as=2.32  pd=17.16  ps=17.16  ; two fingers, 2/3 of the tail
XMref_n_b        cmn        vocm       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; one finger, 1/3 of the tail

* charge dummies, on only while the segment is off
XMcharge_tail_b  n_full     nb_cmtail  n_full     vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=1    nf=5  ad=1.16  as=1.16  pd=10.9   ps=10.9   ; balances both tails
XMcharge_diode_b n_full_b   cmn        n_full_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=1.6   l=1    nf=2  ad=0.464 as=0.464 pd=4.36   ps=4.36   ; balances XMdiode_b

* diodes
XMdiode_b        cmn        cmn        load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.2   l=1    nf=4  ad=0.928 as=0.928 pd=8.72   ps=8.72   ; 1.3 uA at load finger density
XMdummy_b        dummy_b    dummy_b    load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.6   l=1    nf=7  ad=1.624 as=1.624 pd=15.26  ps=15.26  ; sense side current, equal drains

.ends ncmfb
