* ----------------------------------------------------------------------------
* pcore.sp   PMOS-input telescopic core, a and b segments
* ----------------------------------------------------------------------------
.subckt pcore vdd vss inp inn outp outn pb_tail pb_casp pb_casn pb_load cmp
+ p_en p_en_b p_full p_full_b

* ============================================================================
* a segment (p_en)
* ============================================================================
* tail and its switch
XMsw_tail_a     tsw_a      p_en_b     vdd        vdd   sky130_fd_pr__pfet_01v8      w=16    l=0.35 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; drop under 5 mV at 12 uA
XMtail_a        tail_a     pb_tail    tsw_a      vdd   sky130_fd_pr__pfet_01v8_lvt  w=48    l=1    nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06  ; 12 uA, Vdsat under 80 mV cold

* input pair, n-well on vdd
XMin_p_a        dn_a       inp        tail_a     vdd   sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.85 nf=4  ad=3.19   as=4.785  pd=23.16  ps=34.74  ; offset area, gm/Id vs low-end headroom
XMin_n_a        dp_a       inn        tail_a     vdd   sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.85 nf=4  ad=3.19   as=4.785  pd=23.16  ps=34.74  ; offset area, gm/Id vs low-end headroom

* cascodes
XMcasp_n_a      outn       pb_casp    dn_a       vdd   sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.7  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  ; high gm, small input-drain node
XMcasp_p_a      outp       pb_casp    dp_a       vdd   sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.7  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  ; high gm, small input-drain node
XMcasn_n_a      outn       pb_casn    ln_a       vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; output resistance
XMcasn_p_a      outp       pb_casn    lp_a       vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; output resistance

* loads, fixed and cmp share
XMfix_n_a       ln_a       pb_load    lsn_a      vss   sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; fixed share of 6 uA
XMfix_p_a       lp_a       pb_load    lsp_a      vss   sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; fixed share of 6 uA
XMcm_n_a        ln_a       cmp        lsn_a      vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=1    nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; cmp share of 6 uA
XMcm_p_a        lp_a       cmp        lsp_a      vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=1    nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; cmp share of 6 uA

* load switches
XMsw_load_n_a   lsn_a      p_en       vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA
XMsw_load_p_a   lsp_a      p_en       vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA

* ============================================================================
* b segment (p_full)
* ============================================================================
* tail and its switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=16    l=0.35 nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; drop under 5 mV at 12 uA
XMtail_b        tail_b     pb_tail    tsw_b      vdd   sky130_fd_pr__pfet_01v8_lvt  w=48    l=1    nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06  ; 12 uA, Vdsat under 80 mV cold

* input pair, n-well on vdd
XMin_p_b        dn_b       inp        tail_b     vdd   sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.85 nf=4  ad=3.19   as=4.785  pd=23.16  ps=34.74  ; offset area, gm/Id vs low-end headroom
XMin_n_b        dp_b       inn        tail_b     vdd   sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.85 nf=4  ad=3.19   as=4.785  pd=23.16  ps=34.74  ; offset area, gm/Id vs low-end headroom

* cascodes
XMcasp_n_b      outn       pb_casp    dn_b       vdd   sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.7  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  ; high gm, small input-drain node
XMcasp_p_b      outp       pb_casp    dp_b       vdd   sky130_fd_pr__pfet_01v8_lvt  w=24    l=0.7  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  ; high gm, small input-drain node
XMcasn_n_b      outn       pb_casn    ln_b       vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; output resistance
XMcasn_p_b      outp       pb_casn    lp_b       vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; output resistance

* loads, fixed and cmp share
XMfix_n_b       ln_b       pb_load    lsn_b      vss   sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; fixed share of 6 uA
XMfix_p_b       lp_b       pb_load    lsp_b      vss   sky130_fd_pr__nfet_01v8_lvt  w=3.6   l=1    nf=3  ad=0.696  as=0.696  pd=5.96   ps=5.96   ; fixed share of 6 uA
XMcm_n_b        ln_b       cmp        lsn_b      vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=1    nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; cmp share of 6 uA
XMcm_p_b        lp_b       cmp        lsp_b      vss   sky130_fd_pr__nfet_01v8_lvt  w=3     l=1    nf=2  ad=0.435  as=0.87   pd=3.58   ps=7.16   ; cmp share of 6 uA

* load switches
XMsw_load_n_b   lsn_b      p_full     vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA
XMsw_load_p_b   lsp_b      p_full     vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35       ad=1.16   as=1.16   pd=8.58   ps=8.58   ; drop under 5 mV at 6 uA

* ============================================================================
* wire estimates
* ============================================================================
Cw_inp          inp        vss        10f                                                                                       ; wire estimate
Cw_inn          inn        vss        10f                                                                                       ; wire estimate
Cw_outp         outp       vss        10f                                                                                       ; wire estimate
Cw_outn         outn       vss        10f                                                                                       ; wire estimate
Cw_pb_tail      pb_tail    vss        5f                                                                                        ; wire estimate
Cw_pb_casp      pb_casp    vss        5f                                                                                        ; wire estimate
Cw_pb_casn      pb_casn    vss        5f                                                                                        ; wire estimate
Cw_pb_load      pb_load    vss        5f                                                                                        ; wire estimate
Cw_cmp          cmp        vss        5f                                                                                        ; wire estimate
Cw_p_en         p_en       vss        5f                                                                                        ; wire estimate
Cw_p_en_b       p_en_b     vss        5f                                                                                        ; wire estimate
Cw_p_full       p_full     vss        5f                                                                                        ; wire estimate
Cw_p_full_b     p_full_b   vss        5f                                                                                        ; wire estimate

.ends pcore
