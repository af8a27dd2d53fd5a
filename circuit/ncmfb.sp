* ----------------------------------------------------------------------------
* ncmfb.sp    common-mode feedback for ncore, a and b segments
* ----------------------------------------------------------------------------
.subckt ncmfb vdd vss outp outn vocm cmn nb_cmtail nb_casp n_full n_full_b

* ============================================================================
* a segment
* ============================================================================
* Always on, so cmn stays at its balanced level while ncore is off. Its
* switches match the drops of the b segment's.

* switches
XMsw_tail_a      tail_sw_a  vdd        vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; always on, matches XMsw_tail_b
XMsw_load_a      load_sw_a  vss        vdd        vdd   sky130_fd_pr__pfet_01v8      w=32    l=0.35 nf=2  ad=9.28  as=9.28  pd=65.16  ps=65.16  ; always on, matches XMsw_load_b

* tails
XMtail_p_a       tail_p_a   nb_cmtail  tail_sw_a  vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=10 ad=4.64 as=4.64 pd=37.8 ps=37.8  ; 4 uA each, L 2 as the core tail
XMtail_n_a       tail_n_a   nb_cmtail  tail_sw_a  vss   sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=10 ad=4.64 as=4.64 pd=37.8 ps=37.8  ; 4 uA each, L 2 as the core tail

* sense pairs
* The vocm side is one finger against two, so cmn carries a third of the tail
* at balance. This raises the common-mode gain per uA of diode current.
XMsense_p_a      dummy_a    outp       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32   ; four fingers, 4/5 of the tail
XMref_p_a        cmn        vocm       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    ; one finger, 1/5 of the tail
XMsense_n_a      dummy_a    outn       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32   ; four fingers, 4/5 of the tail
XMref_n_a        cmn        vocm       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    ; one finger, 1/5 of the tail

* diodes
* Each diode sits under a replica of the core cascode, so it runs at the
* loads' Vsd and the cmn mirror ratio holds over process and temperature.
XMdiode_a        dio_src_a  cmn        load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2 nf=6 ad=1.392 as=1.392 pd=13.08 ps=13.08  ; 1.6 uA at load finger density
XMcas_dio_a      cmn        nb_casp    dio_src_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.25  l=0.75 nf=1  ad=0.9425 as=0.9425 pd=7.08   ps=7.08    ; core cascode density, loads' Vsd
XMdummy_a        dum_src_a  dummy_a    load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt w=19.2 l=2 nf=24 ad=5.568 as=5.568 pd=52.32 ps=52.32  ; sense side current at diode density, equal drains
XMcas_dum_a      dummy_a    nb_casp    dum_src_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=13    l=0.75 nf=1  ad=3.77   as=3.77   pd=26.58  ps=26.58   ; core cascode density, loads' Vsd

* ============================================================================
* b segment
* ============================================================================
* switches
XMsw_tail_b      tail_sw_b  n_full     vss        vss   sky130_fd_pr__nfet_01v8      w=4     l=0.35 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58   ; drop under 5 mV at 8 uA
XMsw_load_b      load_sw_b  n_full_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=32    l=0.35 nf=2  ad=9.28  as=9.28  pd=65.16  ps=65.16  ; drop under 5 mV at 8 uA

* tails
XMtail_p_b       tail_p_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=2    nf=10 ad=4.64   as=4.64   pd=37.8   ps=37.8    ; 4 uA each, L 2 as the core tail
XMtail_n_b       tail_n_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=2    nf=10 ad=4.64   as=4.64   pd=37.8   ps=37.8    ; 4 uA each, L 2 as the core tail

* sense pairs
XMsense_p_b      dummy_b    outp       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32   ; four fingers, 4/5 of the tail
XMref_p_b        cmn        vocm       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    ; one finger, 1/5 of the tail
XMsense_n_b      dummy_b    outn       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.5  nf=4  ad=4.64   as=4.64   pd=34.32  ps=34.32   ; four fingers, 4/5 of the tail
XMref_n_b        cmn        vocm       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58    ; one finger, 1/5 of the tail

* charge dummies, on only while the segment is off
XMcharge_tail_b  n_full     nb_cmtail  n_full     vss   sky130_fd_pr__nfet_01v8_lvt  w=16    l=2    nf=10 ad=4.64   as=4.64   pd=37.8   ps=37.8    ; balances both tails
XMcharge_diode_b n_full_b   cmn        n_full_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=2.4   l=2     nf=3  ad=0.696  as=0.696  pd=6.54   ps=6.54    ; balances XMdiode_b

* diodes
XMdiode_b        dio_src_b  cmn        load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt w=4.8 l=2  nf=6 ad=1.392 as=1.392 pd=13.08 ps=13.08  ; 1.6 uA at load finger density
XMcas_dio_b      cmn        nb_casp    dio_src_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.25  l=0.75 nf=1  ad=0.9425 as=0.9425 pd=7.08   ps=7.08    ; core cascode density, loads' Vsd
XMdummy_b        dum_src_b  dummy_b    load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt w=19.2 l=2  nf=24 ad=5.568 as=5.568 pd=52.32 ps=52.32  ; sense side current at diode density, equal drains
XMcas_dum_b      dummy_b    nb_casp    dum_src_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=13    l=0.75 nf=1  ad=3.77   as=3.77   pd=26.58  ps=26.58   ; core cascode density, loads' Vsd

.ends ncmfb
