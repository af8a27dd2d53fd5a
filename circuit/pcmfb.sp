* ----------------------------------------------------------------------------
* pcmfb.sp   PMOS common-mode feedback for pcore
* ----------------------------------------------------------------------------
.subckt pcmfb vdd vss outp outn vocm cmp pb_tail pb_casn p_full p_full_b

* ============================================================================
* a segment
* ============================================================================
* Always on, so cmp stays at its balanced level while pcore is off. Its
* switches match the drops of the b segment's.

* tails and their switch
* The tails share pb_tail with the core tails, so an error of that line
* moves the loads and the tail together and leaves the target in place.
XMsw_tail_a     tsw_a      vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=14    l=0.35 nf=4  ad=2.03   as=3.045  pd=15.16  ps=22.74 ; always on, matches XMsw_tail_b
XMtail_1_a      s1_a       pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8      w=15    l=1    nf=3  ad=2.9    as=2.9    pd=21.16  ps=21.16 ; 3 uA, core tail density
XMtail_2_a      s2_a       pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8      w=15    l=1    nf=3  ad=2.9    as=2.9    pd=21.16  ps=21.16 ; 3 uA, core tail density

* sense pairs, n-well on vdd
* The vocm side is half the sense side, so cmp carries a third of each tail.
XMsense_p_a     dump_a     outp       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32 ; 36 um2 for the target sigma
XMref_1_a       cmp        vocm       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=1.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16 ; half the sense side
XMsense_n_a     dump_a     outn       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32 ; 36 um2 for the target sigma
XMref_2_a       cmp        vocm       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=1.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16 ; half the sense side

* diodes under cascode replicas
* Each diode runs at the loads' own Vds. The cmp diode is made of two
* instances equal to the core's cmp units.
XMcas_cmp_a     cmp        pb_casn    dc_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.1   l=0.5        ad=0.319  as=0.319  pd=2.78   ps=2.78 ; core cascode density
XMdio_cmp_a1    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMdio_cmp_a2    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMcas_dump_a    dump_a     pb_casn    dd_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=2.2   l=0.5        ad=0.638  as=0.638  pd=4.98   ps=4.98 ; core cascode density
XMdio_dump_a    dd_a       dump_a     dsd_a      vss       sky130_fd_pr__nfet_01v8      w=6.72  l=2    nf=8  ad=0.9744 as=1.218  pd=9.04   ps=11.3 ; sense side, equal drain voltages
XMsw_cmp_a      dsc_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=1.7   l=0.35       ad=0.493  as=0.493  pd=3.98   ps=3.98 ; always on, load switch drop
XMsw_dump_a     dsd_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.35       ad=0.986  as=0.986  pd=7.38   ps=7.38 ; always on, load switch drop

* ============================================================================
* b segment
* ============================================================================
* tails and their switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd       sky130_fd_pr__pfet_01v8      w=14    l=0.35 nf=4  ad=2.03   as=3.045  pd=15.16  ps=22.74 ; drop 3 mV at 6 uA
XMtail_1_b      s1_b       pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8      w=15    l=1    nf=3  ad=2.9    as=2.9    pd=21.16  ps=21.16
XMtail_2_b      s2_b       pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8      w=15    l=1    nf=3  ad=2.9    as=2.9    pd=21.16  ps=21.16

* sense pairs, n-well on vdd
XMsense_p_b     dump_b     outp       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32
XMref_1_b       cmp        vocm       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=1.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16
XMsense_n_b     dump_b     outn       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32
XMref_2_b       cmp        vocm       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=1.5  nf=3  ad=2.32   as=2.32   pd=17.16  ps=17.16

* diodes under cascode replicas
XMcas_cmp_b     cmp        pb_casn    dc_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=1.1   l=0.5        ad=0.319  as=0.319  pd=2.78   ps=2.78
XMdio_cmp_b1    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMdio_cmp_b2    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcas_dump_b    dump_b     pb_casn    dd_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=2.2   l=0.5        ad=0.638  as=0.638  pd=4.98   ps=4.98
XMdio_dump_b    dd_b       dump_b     dsd_b      vss       sky130_fd_pr__nfet_01v8      w=6.72  l=2    nf=8  ad=0.9744 as=1.218  pd=9.04   ps=11.3
XMsw_cmp_b      dsc_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=1.7   l=0.35       ad=0.493  as=0.493  pd=3.98   ps=3.98 ; load switch drop
XMsw_dump_b     dsd_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.35       ad=0.986  as=0.986  pd=7.38   ps=7.38 ; load switch drop

* charge dummies, on only while the segment is off
XMdum_tail_b    p_full_b   pb_tail    p_full_b   vdd       sky130_fd_pr__pfet_01v8      w=15    l=1    nf=3  ad=2.9    as=2.9    pd=21.16  ps=21.16 ; balances one tail
XMdum_cmp_b     p_full     cmp        p_full     vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit

.ends pcmfb
