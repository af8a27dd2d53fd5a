* ----------------------------------------------------------------------------
* ncore.sp    NMOS-input telescopic core, a and b segments
* ----------------------------------------------------------------------------
.subckt ncore vdd vss inp inn outp outn nb_tail nb_casn nb_casp nb_load cmn
+ n_en n_en_b n_full n_full_b

* ============================================================================
* a segment
* ============================================================================
* tail and its switch
XMsw_tail_a      tail_sw_a  n_en       vss        vss   sky130_fd_pr__nfet_01v8      w=8     l=0.35 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  ; drop 3 mV at 12 uA, 85 C
XMtail_a         tail_a     nb_tail    tail_sw_a  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=15 ad=13.92  as=13.92  pd=104.7  ps=104.7   ; 12 uA, Vdsat under 80 mV at -40 C, L 2 for flat current over ICM

* input pair
XMinp_a          drain_p_a  inp        tail_a     vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; gm/Id 21 at 6 uA, 5 um2
XMinn_a          drain_n_a  inn        tail_a     vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; matches XMinp_a

* NMOS cascodes
XMcasn_p_a       outn       nb_casn    drain_p_a  vss   sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.5  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; small, input-drain pole near 0.7 GHz
XMcasn_n_a       outp       nb_casn    drain_n_a  vss   sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.5  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; matches XMcasn_p_a

* PMOS cascodes
XMcasp_n_a       outn       nb_casp    load_n_a   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.75 nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  ; L 0.75 for output resistance
XMcasp_p_a       outp       nb_casp    load_p_a   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.75 nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  ; matches XMcasp_n_a

* loads and their switch
XMsw_load_a      load_sw_a  n_en_b     vdd        vdd   sky130_fd_pr__pfet_01v8      w=24    l=0.35 nf=1  ad=6.96  as=6.96  pd=48.58  ps=48.58  ; standard Vt, leaks pA, drop 4 mV
XMload_fix_n_a   load_n_a   nb_load    load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.8   l=2     nf=6  ad=1.392  as=1.392  pd=13.08  ps=13.08   ; fixed share, about 3.0 uA
XMload_cm_n_a    load_n_a   cmn        load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; cmn share, about 2.9 uA (49 %), L 1 for the cmn pole
XMload_fix_p_a   load_p_a   nb_load    load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.8   l=2     nf=6  ad=1.392  as=1.392  pd=13.08  ps=13.08   ; fixed share, about 3.0 uA
XMload_cm_p_a    load_p_a   cmn        load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; cmn share, about 2.9 uA (49 %), L 1 for the cmn pole

* charge dummies
* Each dummy is on only while its segment is off and holds about the gate charge
* that the segment takes from nb_tail, nb_load or cmn, so a switching segment
* barely kicks the shared lines. Counts are set from the n_full toggle.
XMcharge_tail_a  n_en       nb_tail    n_en       vss   sky130_fd_pr__nfet_01v8_lvt  w=20.8  l=2    nf=13 ad=6.032  as=6.032  pd=49.14  ps=49.14   ; balances XMtail_a
XMcharge_fix_a   n_en_b     nb_load    n_en_b     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     nf=5  ad=1.16   as=1.16   pd=10.9   ps=10.9    ; balances the fixed loads
XMcharge_cm_a    n_en_b     cmn        n_en_b     vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; balances the cmn loads

* ============================================================================
* b segment
* ============================================================================
* tail and its switch
XMsw_tail_b      tail_sw_b  n_full     vss        vss   sky130_fd_pr__nfet_01v8      w=8     l=0.35 nf=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  ; drop 3 mV at 12 uA, 85 C
XMtail_b         tail_b     nb_tail    tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=15 ad=13.92  as=13.92  pd=104.7  ps=104.7   ; 12 uA, Vdsat under 80 mV at -40 C, L 2 for flat current over ICM

* input pair
XMinp_b          drain_p_b  inp        tail_b     vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; gm/Id 21 at 6 uA, 5 um2
XMinn_b          drain_n_b  inn        tail_b     vss   sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.5  nf=1  ad=2.9   as=2.9   pd=20.58  ps=20.58  ; matches XMinp_b

* NMOS cascodes
XMcasn_p_b       outn       nb_casn    drain_p_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.5  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; small, input-drain pole near 0.7 GHz
XMcasn_n_b       outp       nb_casn    drain_n_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.5  nf=1  ad=1.74  as=1.74  pd=12.58  ps=12.58  ; matches XMcasn_p_b

* PMOS cascodes
XMcasp_n_b       outn       nb_casp    load_n_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.75 nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  ; L 0.75 for output resistance
XMcasp_p_b       outp       nb_casp    load_p_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.75 nf=1  ad=3.48  as=3.48  pd=24.58  ps=24.58  ; matches XMcasp_n_b

* loads and their switch
XMsw_load_b      load_sw_b  n_full_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=24    l=0.35 nf=1  ad=6.96  as=6.96  pd=48.58  ps=48.58  ; standard Vt, leaks pA, drop 4 mV
XMload_fix_n_b   load_n_b   nb_load    load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.8   l=2     nf=6  ad=1.392  as=1.392  pd=13.08  ps=13.08   ; fixed share, about 3.0 uA
XMload_cm_n_b    load_n_b   cmn        load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; cmn share, about 2.9 uA (49 %), L 1 for the cmn pole
XMload_fix_p_b   load_p_b   nb_load    load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.8   l=2     nf=6  ad=1.392  as=1.392  pd=13.08  ps=13.08   ; fixed share, about 3.0 uA
XMload_cm_p_b    load_p_b   cmn        load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; cmn share, about 2.9 uA (49 %), L 1 for the cmn pole

* charge dummies
XMcharge_tail_b  n_full     nb_tail    n_full     vss   sky130_fd_pr__nfet_01v8_lvt  w=20.8  l=2    nf=13 ad=6.032  as=6.032  pd=49.14  ps=49.14   ; balances XMtail_b
XMcharge_fix_b   n_full_b   nb_load    n_full_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=2     nf=5  ad=1.16   as=1.16   pd=10.9   ps=10.9    ; balances the fixed loads
XMcharge_cm_b    n_full_b   cmn        n_full_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=4.62  l=1    nf=11 ad=1.3398 as=1.3398 pd=15.62  ps=15.62  ; balances the cmn loads

.ends ncore
