* ----------------------------------------------------------------------------
* pcore.sp   PMOS-input telescopic core, a and b segments
* ----------------------------------------------------------------------------
.subckt pcore vdd vss inp inn outp outn pb_tail pb_casp pb_casn pb_load cmp
+ p_en p_en_b p_full p_full_b

* ============================================================================
* a segment (p_en)
* ============================================================================
* tail and its switch
XMsw_tail_a     tsw_a      p_en_b     vdd        vdd       sky130_fd_pr__pfet_01v8      w=24    l=0.35 nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  ; drop under 5 mV at 12 uA
XMtail_a        tail_a     pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8_lvt  w=52.8  l=1    nf=12 ad=7.656  as=8.932  pd=56.28  ps=65.66  ; 12 uA, Vdsat under 80 mV cold

* input pair, n-well on vdd
XMin_p_a        dn_a       inp        tail_a     vdd       sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; 20 um2 for offset, L 1 for ro
XMin_n_a        dp_a       inn        tail_a     vdd       sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; 20 um2 for offset, L 1 for ro

* cascodes
XMcasp_n_a      outn       pb_casp    dn_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  nf=5  ad=6.96   as=6.96   pd=49.74  ps=49.74  ; L 1.5 for gain at 0.2 V Vsd
XMcasp_p_a      outp       pb_casp    dp_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  nf=5  ad=6.96   as=6.96   pd=49.74  ps=49.74  ; L 1.5 for gain at 0.2 V Vsd
XMcasn_n_a      outn       pb_casn    ln_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; gm ro near 70
XMcasn_p_a      outp       pb_casn    lp_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; gm ro near 70

* loads, fixed and cmp share
XMfix_n_a       ln_a       pb_load    lsn_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 55 % of 6 uA
XMfix_p_a       lp_a       pb_load    lsp_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 55 % of 6 uA
XMcm_n_a        ln_a       cmp        lsn_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 45 % of 6 uA
XMcm_p_a        lp_a       cmp        lsp_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 45 % of 6 uA

* charge dummies
* Each dummy holds a channel while its segment is off and loses it at turn-on,
* returning part of the charge the fixed loads draw from pb_load.
XMdum_fix_a     p_en       pb_load    p_en       vss       sky130_fd_pr__nfet_01v8_lvt  w=2.4   l=1    nf=2  ad=0.348  as=0.696  pd=2.98   ps=5.96   ; a third of the fixed-load charge

* load switches
XMsw_load_n_a   lsn_a      p_en       vss        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA
XMsw_load_p_a   lsp_a      p_en       vss        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA

* ============================================================================
* b segment (p_full)
* ============================================================================
* tail and its switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd       sky130_fd_pr__pfet_01v8      w=24    l=0.35 nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32  ; drop under 5 mV at 12 uA
XMtail_b        tail_b     pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8_lvt  w=52.8  l=1    nf=12 ad=7.656  as=8.932  pd=56.28  ps=65.66  ; 12 uA, Vdsat under 80 mV cold

* input pair, n-well on vdd
XMin_p_b        dn_b       inp        tail_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; 20 um2 for offset, L 1 for ro
XMin_n_b        dp_b       inn        tail_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=20    l=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  ; 20 um2 for offset, L 1 for ro

* cascodes
XMcasp_n_b      outn       pb_casp    dn_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  nf=5  ad=6.96   as=6.96   pd=49.74  ps=49.74  ; L 1.5 for gain at 0.2 V Vsd
XMcasp_p_b      outp       pb_casp    dp_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1.5  nf=5  ad=6.96   as=6.96   pd=49.74  ps=49.74  ; L 1.5 for gain at 0.2 V Vsd
XMcasn_n_b      outn       pb_casn    ln_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; gm ro near 70
XMcasn_p_b      outp       pb_casn    lp_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; gm ro near 70

* loads, fixed and cmp share
XMfix_n_b       ln_b       pb_load    lsn_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 55 % of 6 uA
XMfix_p_b       lp_b       pb_load    lsp_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 55 % of 6 uA
XMcm_n_b        ln_b       cmp        lsn_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 45 % of 6 uA
XMcm_p_b        lp_b       cmp        lsp_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; 45 % of 6 uA

* charge dummies
* Each dummy holds a channel while its segment is off and loses it at turn-on,
* returning part of the charge the fixed loads draw from pb_load.
XMdum_fix_b     p_full     pb_load    p_full     vss       sky130_fd_pr__nfet_01v8_lvt  w=2.4   l=1    nf=2  ad=0.348  as=0.696  pd=2.98   ps=5.96   ; a third of the fixed-load charge

* load switches
XMsw_load_n_b   lsn_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA
XMsw_load_p_b   lsp_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA

.ends pcore
