* ----------------------------------------------------------------------------
* pcore.sp   PMOS-input telescopic core, a and b segments
* ----------------------------------------------------------------------------
.subckt pcore vdd vss inp inn outp outn pb_tail pb_casp pb_casn pb_load pb_dref cmp
+ p_en p_en_b p_full p_full_b

* The a and b input devices of a side share one drain node (dn for inp, dp
* for inn) and its regulated cascodes, so a b segment switches without
* moving that node.

* ============================================================================
* a segment (p_en)
* ============================================================================
* tail and its switch
XMsw_tail_a     tsw_a      p_en_b     vdd        vdd       sky130_fd_pr__pfet_01v8      w=32    l=0.35 nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9 ; drop 3 mV at 14 uA, copied in the bias diode
XMtail_a        tail_a     pb_tail    tsw_a      vdd       sky130_fd_pr__pfet_01v8      w=70    l=1    nf=14 ad=10.15  as=11.6   pd=74.06  ps=84.64 ; 14 uA, standard Vt for matching, Vdsat 75 mV cold

* input pair, n-well on vdd
XMin_p_a        dn         inp        tail_a     vdd       sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22 ; 80 um2, gm within 13 % of the NMOS pair
XMin_n_a        dp         inn        tail_a     vdd       sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22 ; matches XMin_p_a

* cascodes
XMcasp_n_a      outn       gn         dn         vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9 ; gate from the dn booster, Vdsat 90 mV hot
XMcasp_p_a      outp       gp         dp         vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9 ; gate from the dp booster
XMcasn_n_a      outn       pb_casn    ln_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16 ; gm ro near 80
XMcasn_p_a      outp       pb_casn    lp_a       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16 ; gm ro near 80

* loads, fixed and cmp share
* The cmp share is built from instances equal to the CMFB diode, because the
* kit shifts each instance's threshold over the corners by an amount that
* scales with its total width.
XMfix_n_a       ln_a       pb_load    lsn_a      vss       sky130_fd_pr__nfet_01v8      w=16    l=4    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9 ; 8 of 14 units, L 4 for matching
XMfix_p_a       lp_a       pb_load    lsp_a      vss       sky130_fd_pr__nfet_01v8      w=16    l=4    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9 ; 8 of 14 units, L 4 for matching
XMcm_n_a1       ln_a       cmp        lsn_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; 2 of 14 units each, short for the cmp pole
XMcm_n_a2       ln_a       cmp        lsn_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_n_a3       ln_a       cmp        lsn_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_p_a1       lp_a       cmp        lsp_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52 ; 2 of 14 units each, short for the cmp pole
XMcm_p_a2       lp_a       cmp        lsp_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_p_a3       lp_a       cmp        lsp_a      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52

* load switches
XMsw_load_n_a   lsn_a      p_en       vss        vss       sky130_fd_pr__nfet_01v8      w=6     l=0.35 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74 ; drop 2 mV at 7 uA, copied in the diodes
XMsw_load_p_a   lsp_a      p_en       vss        vss       sky130_fd_pr__nfet_01v8      w=6     l=0.35 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74 ; drop 2 mV at 7 uA, copied in the diodes

* charge dummies
* Each dummy holds a channel while its segment is off and loses it at
* turn-on, returning part of the charge that the segment takes from its line.
* The input dummies do the same for inp and inn, which the pair's channel
* kicked by up to 29 mV within 10 ns of a whole-core turn-on.
* The pb_load dummies return more than the loads take. The surplus offsets
* the charge that the cascodes pass to the outputs while dn and dp settle
* after a whole-core turn-on, so their sizes were set on that hand-over.
XMdum_in_p_a    p_en_b     inp        p_en_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58  ; pair channel charge, one segment
XMdum_in_n_a    p_en_b     inn        p_en_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58  ; matches XMdum_in_p_a
XMdum_tail_a    p_en_b     pb_tail    p_en_b     vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32 ; three sevenths of the tail
XMdum_fix_a     p_en       pb_load    p_en       vss       sky130_fd_pr__nfet_01v8      w=20    l=4    nf=5  ad=3.48   as=3.48   pd=25.74  ps=25.74 ; five eighths of a fixed load
XMdum_cm_a      p_en       cmp        p_en       vss       sky130_fd_pr__nfet_01v8      w=5.04  l=2    nf=6  ad=0.7308 as=0.9744 pd=6.78   ps=9.04 ; three cmp units

* ============================================================================
* b segment (p_full)
* ============================================================================
* tail and its switch
XMsw_tail_b     tsw_b      p_full_b   vdd        vdd       sky130_fd_pr__pfet_01v8      w=32    l=0.35 nf=8  ad=4.64   as=5.8    pd=34.32  ps=42.9
XMtail_b        tail_b     pb_tail    tsw_b      vdd       sky130_fd_pr__pfet_01v8      w=70    l=1    nf=14 ad=10.15  as=11.6   pd=74.06  ps=84.64

* input pair, n-well on vdd
XMin_p_b        dn         inp        tail_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
XMin_n_b        dp         inn        tail_b     vdd       sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22

* cascodes
XMcasp_n_b      outn       gn         dn         vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMcasp_p_b      outp       gp         dp         vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=0.5  nf=8  ad=5.8    as=7.25   pd=42.32  ps=52.9
XMcasn_n_b      outn       pb_casn    ln_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
XMcasn_p_b      outp       pb_casn    lp_b       vss       sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5  nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* loads, fixed and cmp share
XMfix_n_b       ln_b       pb_load    lsn_b      vss       sky130_fd_pr__nfet_01v8      w=16    l=4    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9
XMfix_p_b       lp_b       pb_load    lsp_b      vss       sky130_fd_pr__nfet_01v8      w=16    l=4    nf=8  ad=2.32   as=2.9    pd=18.32  ps=22.9
XMcm_n_b1       ln_b       cmp        lsn_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_n_b2       ln_b       cmp        lsn_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_n_b3       ln_b       cmp        lsn_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_p_b1       lp_b       cmp        lsp_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_p_b2       lp_b       cmp        lsp_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52
XMcm_p_b3       lp_b       cmp        lsp_b      vss       sky130_fd_pr__nfet_01v8      w=1.68  l=2    nf=2  ad=0.2436 as=0.4872 pd=2.26   ps=4.52

* load switches
XMsw_load_n_b   lsn_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=6     l=0.35 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74
XMsw_load_p_b   lsp_b      p_full     vss        vss       sky130_fd_pr__nfet_01v8      w=6     l=0.35 nf=4  ad=0.87   as=1.305  pd=7.16   ps=10.74

* charge dummies
* The b segment switches while the a segment runs, and the dip that its
* cmp units leave on cmp reaches the outputs through the a segment's cmp
* loads. Its cmp dummy therefore holds all six units, twice the a dummy.
XMdum_in_p_b    p_full_b   inp        p_full_b   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58
XMdum_in_n_b    p_full_b   inn        p_full_b   vdd       sky130_fd_pr__pfet_01v8_lvt  w=1     l=1          ad=0.29   as=0.29   pd=2.58   ps=2.58
XMdum_tail_b    p_full_b   pb_tail    p_full_b   vdd       sky130_fd_pr__pfet_01v8      w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32
XMdum_fix_b     p_full     pb_load    p_full     vss       sky130_fd_pr__nfet_01v8      w=18    l=4    nf=5  ad=3.132  as=3.132  pd=23.34  ps=23.34 ; nine sixteenths of a fixed load
XMdum_cm_b      p_full     cmp        p_full     vss       sky130_fd_pr__nfet_01v8      w=10.08 l=2    nf=12 ad=1.4616 as=1.7052 pd=13.56  ps=15.82 ; six cmp units

* ============================================================================
* cascode boosters, one a side
* ============================================================================
* Each booster holds its drain node at pb_dref and stays biased while the
* core is off. Its reference input is then tied to the drain node and the
* cascode gate is held at pb_casp, so it resumes within a few ns. The
* reference switch closes with the tail and the hold switch opens with the
* loads, so the two never conduct together.

* dn booster
XMbtail_n       bs_n       pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8      w=10    l=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16 ; 2 uA, tail density, Vsd 0.11 V at ss_cold
XMbref_n        bm_n       br_n       bs_n       bs_n      sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22 ; weak inversion for the tail headroom, 2 mV sigma
XMbsense_n      gn         dn         bs_n       bs_n      sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22 ; matches XMbref_n
XMbdio_n        bm_n       bm_n       vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58 ; long for gain, output down to 0.24 V
XMbmir_n        gn         bm_n       vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58 ; matches XMbdio_n

* dn booster reference and hold
XMbref_sw_n     br_n       p_en_b     pb_dref    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26 ; reference while the core is on
XMbhold_sw_n    br_n       p_en       dn         vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26 ; balances the booster while the core is off
XMgate_hold_n   gn         p_en_b     pb_casp    vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42 ; cascode gate held while the core is off

* dp booster
XMbtail_p       bs_p       pb_tail    vdd        vdd       sky130_fd_pr__pfet_01v8      w=10    l=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
XMbref_p        bm_p       br_p       bs_p       bs_p      sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
XMbsense_p      gp         dp         bs_p       bs_p      sky130_fd_pr__pfet_01v8_lvt  w=80    l=1    nf=16 ad=11.6   as=13.05  pd=84.64  ps=95.22
XMbdio_p        bm_p       bm_p       vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58
XMbmir_p        gp         bm_p       vss        vss       sky130_fd_pr__nfet_01v8      w=2     l=4          ad=0.58   as=0.58   pd=4.58   ps=4.58

* dp booster reference and hold
XMbref_sw_p     br_p       p_en_b     pb_dref    vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMbhold_sw_p    br_p       p_en       dp         vdd       sky130_fd_pr__pfet_01v8_lvt  w=0.84  l=0.35       ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XMgate_hold_p   gp         p_en_b     pb_casp    vss       sky130_fd_pr__nfet_01v8      w=0.42  l=0.35       ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends pcore
