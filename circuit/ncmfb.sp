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
XMsw_tail_a      tail_sw_a  vdd        vss        vss   sky130_fd_pr__nfet_01v8      w=12    l=0.35 nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58  ; always on, matches XMsw_tail_b
XMsw_load_a      load_sw_a  vss        vdd        vdd   sky130_fd_pr__pfet_01v8      w=96    l=0.35 nf=6  ad=27.84  as=27.84  pd=195.48 ps=195.48 ; always on, matches XMsw_load_b

* tails
XMtail_p_a       tail_p_a   nb_cmtail  tail_sw_a  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=30 ad=13.92  as=13.92  pd=113.4  ps=113.4  ; about 10 uA each, L 2 as the core tail
XMtail_n_a       tail_n_a   nb_cmtail  tail_sw_a  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=30 ad=13.92  as=13.92  pd=113.4  ps=113.4  ; about 10 uA each, L 2 as the core tail

* sense pairs
* The vocm side is one finger in five, so cmn carries a fifth of the tail at
* balance. This raises the common-mode gain per uA of diode current.
XMsense_p_a      dummy_a    outp       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=1    nf=12 ad=13.92  as=13.92  pd=102.96 ps=102.96 ; 4/5 of the tail, L 1 for area
XMref_p_a        cmn        vocm       tail_p_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=12    l=1    nf=3  ad=3.48   as=3.48   pd=25.74  ps=25.74  ; 1/5 of the tail, 12 um2 for matching
XMsense_n_a      dummy_a    outn       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=1    nf=12 ad=13.92  as=13.92  pd=102.96 ps=102.96 ; 4/5 of the tail, L 1 for area
XMref_n_a        cmn        vocm       tail_n_a   vss   sky130_fd_pr__nfet_01v8_lvt  w=12    l=1    nf=3  ad=3.48   as=3.48   pd=25.74  ps=25.74  ; 1/5 of the tail, 12 um2 for matching

* diodes
* Each diode sits under a replica of the core cascode, so it runs at the
* loads' Vsd and the cmn mirror ratio holds over process and temperature.
* The diodes and the cmn loads are L 1 um and the mirror ratio is about 1.2,
* which puts the cmn pole near 110 MHz, far above the common-mode loop's UGF.
XMdiode_a        dio_src_a  cmn        load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=7.56  l=1    nf=18 ad=2.1924 as=2.1924 pd=25.56  ps=25.56  ; about 4 uA at the cmn load density
XMcas_dio_a      cmn        nb_casp    dio_src_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=9.75  l=0.75 nf=1  ad=2.8275 as=2.8275 pd=20.08  ps=20.08  ; core cascode density, loads' Vsd
XMdummy_a        dum_src_a  dummy_a    load_sw_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=30.24 l=1    nf=72 ad=8.7696 as=8.7696 pd=102.24 ps=102.24 ; sense side current at diode density, equal drains
XMcas_dum_a      dummy_a    nb_casp    dum_src_a  vdd   sky130_fd_pr__pfet_01v8_lvt  w=39    l=0.75 nf=3  ad=11.31  as=11.31  pd=79.74  ps=79.74  ; core cascode density, loads' Vsd

* ============================================================================
* b segment
* ============================================================================
* switches
XMsw_tail_b      tail_sw_b  n_full     vss        vss   sky130_fd_pr__nfet_01v8      w=12    l=0.35 nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58  ; drop under 5 mV at 21 uA
XMsw_load_b      load_sw_b  n_full_b   vdd        vdd   sky130_fd_pr__pfet_01v8      w=96    l=0.35 nf=6  ad=27.84  as=27.84  pd=195.48 ps=195.48 ; drop under 5 mV at 21 uA

* tails
XMtail_p_b       tail_p_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=30 ad=13.92  as=13.92  pd=113.4  ps=113.4  ; about 10 uA each, L 2 as the core tail
XMtail_n_b       tail_n_b   nb_cmtail  tail_sw_b  vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=30 ad=13.92  as=13.92  pd=113.4  ps=113.4  ; about 10 uA each, L 2 as the core tail

* sense pairs
XMsense_p_b      dummy_b    outp       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=1    nf=12 ad=13.92  as=13.92  pd=102.96 ps=102.96 ; 4/5 of the tail, L 1 for area
XMref_p_b        cmn        vocm       tail_p_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=12    l=1    nf=3  ad=3.48   as=3.48   pd=25.74  ps=25.74  ; 1/5 of the tail, 12 um2 for matching
XMsense_n_b      dummy_b    outn       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=1    nf=12 ad=13.92  as=13.92  pd=102.96 ps=102.96 ; 4/5 of the tail, L 1 for area
XMref_n_b        cmn        vocm       tail_n_b   vss   sky130_fd_pr__nfet_01v8_lvt  w=12    l=1    nf=3  ad=3.48   as=3.48   pd=25.74  ps=25.74  ; 1/5 of the tail, 12 um2 for matching

* charge dummies, on only while the segment is off
XMcharge_tail_b  n_full     nb_cmtail  n_full     vss   sky130_fd_pr__nfet_01v8_lvt  w=48    l=2    nf=30 ad=13.92  as=13.92  pd=113.4  ps=113.4  ; balances both tails
XMcharge_diode_b n_full_b   cmn        n_full_b   vdd   sky130_fd_pr__pfet_01v8_lvt  w=3.78  l=1    nf=9  ad=1.0962 as=1.0962 pd=12.78  ps=12.78  ; balances XMdiode_b

* diodes
XMdiode_b        dio_src_b  cmn        load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=7.56  l=1    nf=18 ad=2.1924 as=2.1924 pd=25.56  ps=25.56  ; about 4 uA at the cmn load density
XMcas_dio_b      cmn        nb_casp    dio_src_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=9.75  l=0.75 nf=1  ad=2.8275 as=2.8275 pd=20.08  ps=20.08  ; core cascode density, loads' Vsd
XMdummy_b        dum_src_b  dummy_b    load_sw_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=30.24 l=1    nf=72 ad=8.7696 as=8.7696 pd=102.24 ps=102.24 ; sense side current at diode density, equal drains
XMcas_dum_b      dummy_b    nb_casp    dum_src_b  vdd   sky130_fd_pr__pfet_01v8_lvt  w=39    l=0.75 nf=3  ad=11.31  as=11.31  pd=79.74  ps=79.74  ; core cascode density, loads' Vsd

.ends ncmfb
