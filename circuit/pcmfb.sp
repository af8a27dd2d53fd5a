* ----------------------------------------------------------------------------
* pcmfb.sp   PMOS common-mode feedback for pcore
* ----------------------------------------------------------------------------
.subckt pcmfb vdd vss outp outn vocm cmp pb_cmtail p_full p_full_b

* ============================================================================
* a segment, always on
* ============================================================================
* tails and their switch
XMsw_tail_a     tsw_a      vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=8     l=0.35 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; always on, matches the b switch drop
XMtail_1_a      s1_a       pb_cmtail  tsw_a      vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; 2 uA per pair
XMtail_2_a      s2_a       pb_cmtail  tsw_a      vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; 2 uA per pair

* sense pairs, n-well on vdd
XMsense_p_a     dump       outp       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 4/5 of the tail, weak inversion
XMref_1_a       cmp        vocm       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1/5 of the tail, raises cmp gain
XMsense_n_a     dump       outn       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 4/5 of the tail, weak inversion
XMref_2_a       cmp        vocm       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1/5 of the tail, raises cmp gain

* diodes and their switches
XMdio_cmp_a     cmp        cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=1.1   l=1          ad=0.319  as=0.319  pd=2.78   ps=2.78   ; core load density
XMdio_dump_a    dump       dump       dsd_a      vss       sky130_fd_pr__nfet_01v8_lvt  w=4.4   l=1    nf=3  ad=0.851  as=0.851  pd=7.027  ps=7.027  ; sense side, matches drain voltage
XMsw_cmp_a      dsc_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; always on, matches the b switch drop
XMsw_dump_a     dsd_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; always on, matches the b switch drop

* ============================================================================
* b segment (p_full)
* ============================================================================
* tails and their switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd       sky130_fd_pr__pfet_01v8      w=8     l=0.35 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; drop under 5 mV at 4 uA
XMtail_1_b      s1_b       pb_cmtail  tsw_b      vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; 2 uA per pair
XMtail_2_b      s2_b       pb_cmtail  tsw_b      vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  ; 2 uA per pair

* sense pairs, n-well on vdd
XMsense_p_b     dump       outp       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 4/5 of the tail, weak inversion
XMref_1_b       cmp        vocm       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1/5 of the tail, raises cmp gain
XMsense_n_b     dump       outn       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=0.5  nf=4  ad=2.32   as=3.48   pd=17.16  ps=25.74  ; 4/5 of the tail, weak inversion
XMref_2_b       cmp        vocm       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.5        ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 1/5 of the tail, raises cmp gain

* diodes and their switches
XMdio_cmp_b     cmp        cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=1.1   l=1          ad=0.319  as=0.319  pd=2.78   ps=2.78   ; core load density
XMdio_dump_b    dump       dump       dsd_b      vss       sky130_fd_pr__nfet_01v8_lvt  w=4.4   l=1    nf=3  ad=0.851  as=0.851  pd=7.027  ps=7.027  ; sense side, matches drain voltage
XMdum_cmp_b     p_full     cmp        p_full     vss       sky130_fd_pr__nfet_01v8_lvt  w=1.1   l=1          ad=0.319  as=0.319  pd=2.78   ps=2.78   ; cancels the diode turn-on charge
XMsw_cmp_b      dsc_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drop under 1 mV
XMsw_dump_b     dsd_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; drop under 1 mV

.ends pcmfb
