* ----------------------------------------------------------------------------
* bias.sp   bias lines of every block from the 10 uA input
* ----------------------------------------------------------------------------
.subckt bias vdd vss ibias vocm
+ nb_tail nb_casn nb_casp nb_load nb_cmtail
+ pb_tail pb_casp pb_casn pb_load pb_dref cb_tail

* ============================================================================
* reference and line groups
* ============================================================================
* Every line is mirrored from this one diode.
XMref     ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=5  l=1  ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 10 uA at gm/Id near 15

Xlines_n  vdd vss ibias vocm nb_tail nb_casn nb_casp nb_load nb_cmtail  bias_n
Xlines_p  vdd vss ibias vocm pb_tail pb_casp pb_casn pb_load pb_dref    bias_p
Xlines_c  vdd vss ibias cb_tail                                        bias_c
.ends bias

.subckt bias_n vdd vss nref vocm nb_tail nb_casn nb_casp nb_load nb_cmtail

* ============================================================================
* PMOS load line
* ============================================================================
* The diode sits under a replica of the core cascode, so it runs at the
* loads' own Vsd and the mirror ratio holds over process and temperature.
* The diode and its mirrors are single-finger instances like the drawn loads,
* because the kit's corner threshold shift scales with each instance's width.
XMsink_load      nb_load    nref       vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=3.8   l=1    nf=4  ad=1.102  as=1.102  pd=9.92   ps=9.92    ; 7.6 uA from the 10 uA reference, area for matching
XMdiode_load_1   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18   ; load finger density, one instance per drawn finger
XMdiode_load_2   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_3   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_4   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_5   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_6   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_7   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_8   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_9   load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_10  load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_11  load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMdiode_load_12  load_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.8   l=2    nf=1  ad=0.232  as=0.232  pd=2.18   ps=2.18  
XMcas_load       nb_load    nb_casp    load_rep   vdd   sky130_fd_pr__pfet_01v8_lvt  w=15.2  l=0.75 nf=1  ad=4.408  as=4.408  pd=31.98  ps=31.98   ; core cascode density, loads' Vsd

* ============================================================================
* NMOS tail lines
* ============================================================================
XMsrc_tail_1     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155  ; 20 uA, 50 um2 so the tail line matches
XMsrc_tail_2     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_3     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_4     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_5     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_6     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_7     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_8     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_9     tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_10    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_11    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_12    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_13    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_14    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_15    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_16    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_17    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_18    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_19    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_20    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_21    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_22    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_23    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_24    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_25    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_26    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_27    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_28    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_29    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_30    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_31    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_tail_32    tail_rep   nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMcas_tail       nb_tail    nb_casp    tail_rep   vdd   sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.75 nf=2  ad=11.6   as=11.6   pd=81.16  ps=81.16  ; same Vsd as the load diode
XMdiode_tail     nb_tail    nb_tail    vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=69.2  l=2    nf=32 ad=20.068 as=20.068 pd=156.96 ps=156.96 ; trimmed for a 12 uA tail, tail L
XMsrc_cmtail_1   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155  ; 10 uA
XMsrc_cmtail_2   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_3   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_4   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_5   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_6   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_7   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_8   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_9   cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_10  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_11  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_12  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_13  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_14  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_15  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMsrc_cmtail_16  cmtail_rep nb_load    vdd        vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.7875 l=2    nf=1  ad=0.2284 as=0.2284 pd=2.155  ps=2.155 
XMcas_cmtail     nb_cmtail  nb_casp    cmtail_rep vdd   sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.75 nf=2  ad=5.8    as=5.8    pd=41.16  ps=41.16  ; same Vsd as the load diode
XMdiode_cmtail   nb_cmtail  nb_cmtail  vss        vss   sky130_fd_pr__nfet_01v8_lvt  w=37.44 l=2    nf=32 ad=10.8576 as=10.8576 pd=93.44  ps=93.44  ; trimmed for 4 uA per CMFB pair, tail L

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

.subckt bias_p vdd vss nref vocm pb_tail pb_casp pb_casn pb_load pb_dref

* ============================================================================
* NMOS mirrors from nref
* ============================================================================
* Each output is a series stack of reference-sized units, because a single
* narrow device mirrors nref with about 20 % spread over the corners.
XMmir_tail_1    pb_tail    nref       tail_1     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; 3 units in series, 3 uA
XMmir_tail_2    tail_1     nref       tail_2     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_tail_3    tail_2     nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit

XMmir_dref_1    dref_g     nref       dref_1     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; 5 units in series, 1.8 uA
XMmir_dref_2    dref_1     nref       dref_2     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_dref_3    dref_2     nref       dref_3     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_dref_4    dref_3     nref       dref_4     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_dref_5    dref_4     nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit

XMmir_casp_1    pb_casp    nref       casp_1     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; 9 units in series, 1 uA
XMmir_casp_2    casp_1     nref       casp_2     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_3    casp_2     nref       casp_3     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_4    casp_3     nref       casp_4     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_5    casp_4     nref       casp_5     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_6    casp_5     nref       casp_6     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_7    casp_6     nref       casp_7     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_8    casp_7     nref       casp_8     vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit
XMmir_casp_9    casp_8     nref       vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; reference-sized unit

* ============================================================================
* PMOS tail line
* ============================================================================
* Every PMOS current source of the PMOS core and its CMFB mirrors this diode.
* The lvt device above the drain holds the diode near 0.25 V of Vsd, inside
* the 0.15 to 0.75 V that the core tails see over the corners and the range.
* The mirror devices of this block are single-finger instances equal to the
* drawn fingers that they copy. The kit scales its corner threshold shift
* with the width of each instance, and the drawn core is extracted finger by
* finger, so a multi-finger instance here would not track it.
XMrsw_tail      tail_sw    vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=7     l=0.35 nf=2  ad=1.015  as=2.03   pd=7.58   ps=15.16 ; tail switch drop
XMdio_tail_1    tail_x     pb_tail    tail_sw    vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; three core tail fingers
XMdio_tail_2    tail_x     pb_tail    tail_sw    vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMdio_tail_3    tail_x     pb_tail    tail_sw    vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMlvl_tail      pb_tail    pb_tail    tail_x     vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1          ad=0.435  as=0.435  pd=3.58   ps=3.58 ; strong inversion, sets the diode Vsd

* ============================================================================
* NMOS load and cascode lines
* ============================================================================
* The long triode device puts the load drains near 0.32 V. The load diode
* runs under a cascode replica at the loads' own Vds, and its source copies
* the tail diode's switch drop and Vsd, so the fixed share tracks the tail.
XMrsw_src_load  load_sw_p  vss        vdd        vdd       sky130_fd_pr__pfet_01v8      w=28    l=0.35 nf=8  ad=4.06   as=5.075  pd=30.32  ps=37.9 ; tail switch drop
XMsrc_load_1    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; twelve tail fingers, 12 uA, area for matching
XMsrc_load_2    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_3    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_4    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_5    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_6    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_7    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_8    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_9    load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_10   load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_11   load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMsrc_load_12   load_top   pb_tail    load_sw_p  vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58
XMlvl_load_1    pb_load    pb_tail    load_top   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1          ad=0.435  as=0.435  pd=3.58   ps=3.58 ; four copies of XMlvl_tail, at its density
XMlvl_load_2    pb_load    pb_tail    load_top   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1          ad=0.435  as=0.435  pd=3.58   ps=3.58
XMlvl_load_3    pb_load    pb_tail    load_top   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1          ad=0.435  as=0.435  pd=3.58   ps=3.58
XMlvl_load_4    pb_load    pb_tail    load_top   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1          ad=0.435  as=0.435  pd=3.58   ps=3.58
XMcas_load_1    pb_load    pb_casn    load_x     vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58 ; core cascode fingers and density
XMcas_load_2    pb_load    pb_casn    load_x     vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMcas_load_3    pb_load    pb_casn    load_x     vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMcas_load_4    pb_load    pb_casn    load_x     vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_1    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58 ; fixed load fingers and density
XMdio_load_2    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_3    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_4    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_5    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_6    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_7    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_8    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_9    load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_10   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_11   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_12   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_13   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_14   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_15   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_16   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_17   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_18   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_19   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_20   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_21   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_22   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_23   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMdio_load_24   load_x     pb_load    load_sw    vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMrsw_load      load_sw    vdd        vss        vss       sky130_fd_pr__nfet_01v8      w=10    l=0.35 nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16 ; load switch drop
XMsrc_casn      pb_casn    pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8      w=5     l=1          ad=1.45   as=1.45   pd=10.58  ps=10.58 ; 1 uA
XMdio_casn      pb_casn    pb_casn    split_casn vss       sky130_fd_pr__nfet_01v8_lvt  w=2     l=0.5        ad=0.58   as=0.58   pd=4.58   ps=4.58 ; core cascode finger
XMsplit_casn    split_casn pb_casn    vss        vss       sky130_fd_pr__nfet_01v8      w=0.42  l=6          ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; triode, about 0.37 V

* ============================================================================
* booster reference
* ============================================================================
* pb_dref is vocm plus 1.8 uA through the poly resistor. The follower and
* the diode carry equal currents, so their Vsg cancel. The drop is set for
* 0.975 V at ff and 85 C with low resistors, where the pair and cascode
* share the least headroom, and stays at 1.02 V or less with high resistors,
* where the booster tails are shortest of Vsd.
XMsrc_dref      dref_top   pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32 ; follower and diode, about 3 uA each
XMfol_dref      vss        vocm       dref_top   dref_top  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 ; own n-well
XMdio_dref      pb_dref    dref_g     dref_top   dref_top  sky130_fd_pr__pfet_01v8_lvt  w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16 ; matches XMfol_dref
XRshift         pb_dref    dref_g     vss       sky130_fd_pr__res_high_po    w=1     l=270                                    ; 88 kOhm

* ============================================================================
* cascode gate hold line
* ============================================================================
* A core cascode replica at the a-segment density with its source on
* pb_dref, the level that each booster output starts from at turn-on.
XMrep_casp      pb_casp    pb_casp    pb_dref    vdd       sky130_fd_pr__pfet_01v8_lvt  w=10    l=0.5  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16 ; core cascode fingers

* ============================================================================
* line reservoirs
* ============================================================================
XMres_load      vss        pb_load    vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=40    l=8    nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74 ; about 2 pF on pb_load
XMres_dref      vss        pb_dref    vss        vss       sky130_fd_pr__nfet_01v8_lvt  w=20    l=8    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16 ; about 1 pF on pb_dref
XMres_casp      vdd        pb_casp    vdd        vdd       sky130_fd_pr__pfet_01v8      w=20    l=8    nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16 ; about 1 pF on pb_casp

* ============================================================================
* wire estimates
* ============================================================================
Cw_pb_tail      pb_tail    vss        5f            ; wire estimate
Cw_pb_casp      pb_casp    vss        5f            ; wire estimate
Cw_pb_casn      pb_casn    vss        5f            ; wire estimate
Cw_pb_load      pb_load    vss        5f            ; wire estimate
Cw_pb_dref      pb_dref    vss        5f            ; wire estimate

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

