* ----------------------------------------------------------------------------
* bias.sp   bias lines of every block from the 10 uA input
* ----------------------------------------------------------------------------
.subckt bias vdd vss ibias vocm
+ nb_tail nb_casn nb_casp nb_load nb_cmtail
+ pb_tail pb_casp pb_casn pb_load pb_cmtail cb_tail

* ============================================================================
* reference and line groups
* ============================================================================
* Every line is mirrored from this one diode. The groups below draw 5.2 uA
* (NMOS core), 5.1 uA (PMOS core) and 1.1 uA (comparators) at tt, so the
* block takes 21.4 uA from vdd with the input.
XMref     ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 10 uA at gm/Id near 15

Xlines_n  vdd vss ibias vocm nb_tail nb_casn nb_casp nb_load nb_cmtail  bias_n
Xlines_p  vdd vss ibias vocm pb_tail pb_casp pb_casn pb_load pb_cmtail  bias_p
Xlines_c  vdd vss ibias cb_tail                                        bias_c
.ends bias

.subckt bias_n vdd vss nref vocm nb_tail nb_casn nb_casp nb_load nb_cmtail

* ============================================================================
* PMOS load line
* ============================================================================
* The diode sits under a replica of the core cascode, so it runs at the
* loads' own Vsd and the mirror ratio holds over process and temperature.
XMsink_load      nb_load    nref       vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=3.8   l=1    nf=4  ad=1.102  as=1.102  pd=9.92   ps=9.92    ; 7.6 uA from the 10 uA reference, area for matching
XMdiode_load     load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=9.6   l=2     nf=12 ad=2.784  as=2.784  pd=26.16  ps=26.16   ; load finger density
XMcas_load       nb_load    nb_casp    load_rep   vdd   sky130_fd_pr__pfet_01v8_lvt  w=15.2  l=0.75 nf=1  ad=4.408  as=4.408  pd=31.98  ps=31.98   ; core cascode density, loads' Vsd

* ============================================================================
* NMOS tail lines
* ============================================================================
XMsrc_tail       tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=2     nf=16 ad=3.654  as=3.654  pd=34.48  ps=34.48   ; 10 uA, large so the tail line matches
XMcas_tail       nb_tail    nb_casp    tail_rep   vdd   sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.75 nf=1  ad=5.8    as=5.8    pd=41.16  ps=41.16   ; same Vsd as the load diode
XMdiode_tail     nb_tail    nb_tail    vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=34.6  l=2    nf=16 ad=10.034 as=10.034 pd=78.48  ps=78.48   ; trimmed for a 12 uA tail, tail L
XMsrc_cmtail     cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=6.3   l=2     nf=8  ad=1.827  as=1.827  pd=17.24  ps=17.24   ; 5 uA
XMcas_cmtail     nb_cmtail  nb_casp    cmtail_rep vdd   sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.75 nf=1  ad=2.9    as=2.9    pd=21.16  ps=21.16   ; same Vsd as the load diode
XMdiode_cmtail   nb_cmtail  nb_cmtail  vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=18.72 l=2    nf=16 ad=5.4288 as=5.4288 pd=46.72  ps=46.72   ; trimmed for 4 uA per CMFB pair, tail L

* ============================================================================
* PMOS cascode line
* ============================================================================
* The upper device runs in triode and sets the load drop, so the line follows
* vdd and the PMOS threshold together.
XMsplit_casp     split_casp nb_casp    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=3    nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42   ; long, about 0.33 V load drop
XMdiode_casp     nb_casp    nb_casp    split_casp vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.75 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58   ; core cascode density
XMsink_casp      nb_casp    nref       vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=1    nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58   ; 1 uA

* ============================================================================
* NMOS cascode line
* ============================================================================
* A standard-Vt follower from vocm and an lvt diode shift down by the threshold
* difference, which holds over process and temperature. The cascode replica on
* top then puts the input drains near vocm - 0.24 V. vocm only sees a gate.
XMfollow_casn    vdd        vocm       shift_casn vss   sky130_fd_pr__nfet_01v8      w=0.42  l=1    nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42   ; standard Vt, narrow
XMsink_casn      shift_casn nref       vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=0.5   l=1    nf=1  ad=0.145 as=0.145 pd=1.58   ps=1.58   ; 1 uA, follower and replica
XMdiode_shift    drain_casn drain_casn shift_casn vss   sky130_fd_pr__nfet_01v8_lvt  w=18.3  l=1    nf=1  ad=5.307 as=5.307 pd=37.18  ps=37.18  ; lvt, wide, sets the 0.24 V shift
XMdiode_casn     nb_casn    nb_casn    drain_casn vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.5  nf=1  ad=0.122 as=0.122 pd=1.42   ps=1.42   ; core cascode replica
XMsrc_casn       nb_casn    nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18    ; 0.63 uA, below the 1 uA sink

* ============================================================================
* line reservoirs
* ============================================================================
* The lines into switched segments carry about 2 pF, so the gate charge a
* segment takes or returns at switching moves them by a few mV only. The
* cascode lines need it most: a turning-on segment pulls its input drains
* down by 0.4 V through the cascodes' Cgs.
XMres_tail       vss        nb_tail    vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=40    l=8    nf=4  ad=11.6  as=11.6  pd=82.32  ps=82.32  ; about 2 pF on nb_tail
XMres_load       vdd        nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=40    l=8    nf=4  ad=11.6  as=11.6  pd=82.32  ps=82.32  ; about 2 pF on nb_load
XMres_casn       vss        nb_casn    vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=40    l=8    nf=4  ad=11.6  as=11.6  pd=82.32  ps=82.32  ; about 2 pF on nb_casn
XMres_casp       vdd        nb_casp    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=40    l=8    nf=4  ad=11.6  as=11.6  pd=82.32  ps=82.32  ; about 2 pF on nb_casp

* ============================================================================
* wire estimates
* ============================================================================
Cw_nb_tail       nb_tail    vss        5f               ; wire estimate
Cw_nb_casn       nb_casn    vss        5f               ; wire estimate
Cw_nb_casp       nb_casp    vss        5f               ; wire estimate
Cw_nb_load       nb_load    vss        5f               ; wire estimate
Cw_nb_cmtail     nb_cmtail  vss        5f               ; wire estimate
.ends bias_n

.subckt bias_p vdd vss nref vocm pb_tail pb_casp pb_casn pb_load pb_cmtail

* ============================================================================
* NMOS mirrors from nref
* ============================================================================
* Each output is a series stack of reference-sized units, because a single
* narrow device mirrors nref with about 20 % spread over the corners.
XMmir_tail_1    pb_tail    nref       tail_1     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 9 units in series, 1 uA
XMmir_tail_2    tail_1     nref       tail_2     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_3    tail_2     nref       tail_3     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_4    tail_3     nref       tail_4     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_5    tail_4     nref       tail_5     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_6    tail_5     nref       tail_6     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_7    tail_6     nref       tail_7     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_8    tail_7     nref       tail_8     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_tail_9    tail_8     nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit

XMmir_cmtail_1  pb_cmtail  nref       cmtail_1   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 9 units in series, 1 uA
XMmir_cmtail_2  cmtail_1   nref       cmtail_2   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_3  cmtail_2   nref       cmtail_3   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_4  cmtail_3   nref       cmtail_4   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_5  cmtail_4   nref       cmtail_5   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_6  cmtail_5   nref       cmtail_6   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_7  cmtail_6   nref       cmtail_7   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_8  cmtail_7   nref       cmtail_8   vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_cmtail_9  cmtail_8   nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit

XMmir_casp_1    pb_casp    nref       casp_1     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; 8 units in series, 1.1 uA
XMmir_casp_2    casp_1     nref       casp_2     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_3    casp_2     nref       casp_3     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_4    casp_3     nref       casp_4     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_5    casp_4     nref       casp_5     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_6    casp_5     nref       casp_6     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_7    casp_6     nref       casp_7     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit
XMmir_casp_8    casp_7     nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58  ; reference-sized unit


* ============================================================================
* PMOS tail lines
* ============================================================================
XMrsw_tail      tail_rep   vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tail switch replica
XMdio_tail      pb_tail    pb_tail    tail_rep   vdd       sky130_fd_pr__pfet_01v8_lvt  w=4.4   l=1          ad=1.276  as=1.276  pd=9.38   ps=9.38   ; one core tail finger
XMrsw_cmtail    cmtail_rep vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=2     l=0.35       ad=0.58   as=0.58   pd=4.58   ps=4.58   ; cmfb switch replica
XMdio_cmtail    pb_cmtail  pb_cmtail  cmtail_rep vdd       sky130_fd_pr__pfet_01v8_lvt  w=4     l=1          ad=1.16   as=1.16   pd=8.58   ps=8.58   ; one cmfb tail finger

* ============================================================================
* NMOS load and cascode lines
* ============================================================================
XMsrc_load      pb_casn    pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8_lvt  w=4.4   l=1          ad=1.276  as=1.276  pd=9.38   ps=9.38   ; 1 uA into the casn stack
XMrep_casn      pb_casn    pb_casn    pb_load    vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; sixth of core density, load Vds
XMdio_load      pb_load    pb_load    load_rep   vss       sky130_fd_pr__nfet_01v8_lvt  w=1.22  l=1          ad=0.354  as=0.354  pd=3.02   ps=3.02   ; core load density
XMrsw_load      load_rep   vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=0.667 l=0.35       ad=0.193  as=0.193  pd=1.913  ps=1.913  ; load switch replica

* ============================================================================
* PMOS cascode line, tracks vocm
* ============================================================================
* casp_mid follows vocm. The replica has its own n-well, so the core cascode
* (n-well on vdd) sits above it by its body effect plus the density ratio,
* which puts the input drains near vocm + 0.22 V.
XMsrc_casp      casp_top   pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8_lvt  w=8.8   l=1    nf=2  ad=1.276  as=2.552  pd=9.38   ps=18.76  ; 2 uA, follower takes half
XMfollow        vss        vocm       casp_top   casp_top  sky130_fd_pr__pfet_01v8_lvt  w=2.9   l=1          ad=0.841  as=0.841  pd=6.38   ps=6.38   ; vocm follower, n-well on source
XMshift         casp_mid   casp_mid   casp_top   casp_top  sky130_fd_pr__pfet_01v8_lvt  w=4     l=1    nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   ; cancels the follower Vsg
XMrep_casp      pb_casp    pb_casp    casp_mid   casp_mid  sky130_fd_pr__pfet_01v8_lvt  w=16    l=1.5  nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16  ; half core density, own n-well

* ============================================================================
* wire estimates
* ============================================================================
Cw_pb_tail      pb_tail    vss        5f            ; wire estimate
Cw_pb_casp      pb_casp    vss        5f            ; wire estimate
Cw_pb_casn      pb_casn    vss        5f            ; wire estimate
Cw_pb_load      pb_load    vss        5f            ; wire estimate
Cw_pb_cmtail    pb_cmtail  vss        5f            ; wire estimate

.ends bias_p

.subckt bias_c vdd vss nref cb_tail

* ============================================================================
* nref mirror
* ============================================================================
* Eight copies of the reference diode in series give an eighth of its current
* and track it across corners. A single narrow device would drift by about
* 20 % over corners through narrow-width effects.
XMsink1     cb_tail  nref     sink1    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit, 1.1 uA
XMsink2     sink1    nref     sink2    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink3     sink2    nref     sink3    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink4     sink3    nref     sink4    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink5     sink4    nref     sink5    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink6     sink5    nref     sink6    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink7     sink6    nref     sink7    vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit
XMsink8     sink7    nref     vss      vss      sky130_fd_pr__nfet_01v8_lvt  w=5    l=1   ad=1.45  as=1.45  pd=10.58 ps=10.58 ; XMref unit

* ============================================================================
* pmos diode
* ============================================================================
XMdiode     cb_tail  cb_tail  vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=2    l=1   nf=2 ad=0.29  as=0.58  pd=0.58  ps=4.58  ; two of seven cmp tail fingers

* wire estimate
Cw_cb_tail  cb_tail  vss      5f
.ends bias_c

