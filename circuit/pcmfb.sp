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
XMsw_tail_a     tsw_a      vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=28    l=0.35 nf=8  ad=4.06   as=5.075  pd=30.32  ps=37.9 ; always on, matches XMsw_tail_b
XMtail_1_a      s1_a       pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32 ; 6 uA, core tail density
XMtail_2_a      s2_a       pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32 ; 6 uA, core tail density

* sense pairs, n-well on vdd
* The vocm side is half the sense side, so cmp carries a third of each tail.
XMsense_p_a     dump_a     outp       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5  nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06 ; 72 um2 for the target sigma
XMref_1_a       cmp        vocm       s1_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32 ; half the sense side
XMsense_n_a     dump_a     outn       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5  nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06 ; 72 um2 for the target sigma
XMref_2_a       cmp        vocm       s2_a       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32 ; half the sense side

* diodes under cascode replicas
* Each diode runs at the loads' own Vds. The cmp diode is made of four
* instances equal to the core's cmp units.
XMcas_cmp_a     cmp        pb_casn    dc_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=2.2   l=0.5  nf=2  ad=0.319  as=0.638  pd=2.78   ps=5.56 ; core cascode density
XMdio_cmp_a1    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMdio_cmp_a2    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMdio_cmp_a3    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMdio_cmp_a4    dc_a       cmp        dsc_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; one cmp unit
XMcas_dump_a    dump_a     pb_casn    dd_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=4.4   l=0.5  nf=4  ad=0.638  as=0.957  pd=5.56   ps=8.34 ; core cascode density
XMdio_dump_a    dd_a       dump_a     dsd_a      vss       sky130_fd_pr__nfet_01v8      w=13.44 l=2    nf=16 ad=1.9488 as=2.1924 pd=18.08  ps=20.34 ; sense side, equal drain voltages
XMsw_cmp_a      dsc_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.35 nf=2  ad=0.493  as=0.986  pd=3.98   ps=7.96 ; always on, load switch drop
XMsw_dump_a     dsd_a      vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=6.8   l=0.35 nf=4  ad=0.986  as=1.479  pd=7.96   ps=11.94 ; always on, load switch drop

* ============================================================================
* b segment
* ============================================================================
* tails and their switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd       sky130_fd_pr__pfet_01v8      w=28    l=0.35 nf=8  ad=4.06   as=5.075  pd=30.32  ps=37.9 ; drop 3 mV at 12 uA
XMtail_1_b      s1_b       pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32
XMtail_2_b      s2_b       pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32

* sense pairs, n-well on vdd
XMsense_p_b     dump_b     outp       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5  nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06
XMref_1_b       cmp        vocm       s1_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32
XMsense_n_b     dump_b     outn       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=48    l=1.5  nf=12 ad=6.96   as=8.12   pd=51.48  ps=60.06
XMref_2_b       cmp        vocm       s2_b       vdd       sky130_fd_pr__pfet_01v8_lvt  w=24    l=1.5  nf=6  ad=3.48   as=4.64   pd=25.74  ps=34.32

* diodes under cascode replicas
XMcas_cmp_b     cmp        pb_casn    dc_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=2.2   l=0.5  nf=2  ad=0.319  as=0.638  pd=2.78   ps=5.56
XMdio_cmp_b1    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMdio_cmp_b2    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMdio_cmp_b3    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMdio_cmp_b4    dc_b       cmp        dsc_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcas_dump_b    dump_b     pb_casn    dd_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=4.4   l=0.5  nf=4  ad=0.638  as=0.957  pd=5.56   ps=8.34
XMdio_dump_b    dd_b       dump_b     dsd_b      vss       sky130_fd_pr__nfet_01v8      w=13.44 l=2    nf=16 ad=1.9488 as=2.1924 pd=18.08  ps=20.34
XMsw_cmp_b      dsc_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=3.4   l=0.35 nf=2  ad=0.493  as=0.986  pd=3.98   ps=7.96 ; load switch drop
XMsw_dump_b     dsd_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=6.8   l=0.35 nf=4  ad=0.986  as=1.479  pd=7.96   ps=11.94 ; load switch drop

* charge dummies, on only while the segment is off
XMdum_tail_b    p_full_b   pb_tail    p_full_b   vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32 ; balances one tail
XMdum_cmp_b     p_full     cmp        p_full     vss       sky130_fd_pr__nfet_01v8      w=3.36  l=2    nf=4  ad=0.4872 as=0.7308 pd=4.52   ps=6.78 ; two cmp units

.ends pcmfb
