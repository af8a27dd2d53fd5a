* ----------------------------------------------------------------------------
* states.sp   logic state of Xdut from the expected selection
* ----------------------------------------------------------------------------
* Parameters from the deck: nsn and nsp (n_sel and p_sel, 0 or 1) and lp.
* Every logic node of the detector and the select block, and each
* comparator's latch, gets its level, so the operating point converges as
* a DC solution and never falls back to a transient one that leaves a latch
* or a stack node between its states.
.param ns_ctrl={1 - lp*nsn*nsp} ns_nfull={nsn*(1 - lp*nsn*nsp)} ns_pfull={nsp*(1 - lp*nsn*nsp)}

* detector
.nodeset v(n_sel)={nsn*vdd} v(p_sel)={nsp*vdd}
+ v(xdut.xwindet.raw_n)={nsn*vdd} v(xdut.xwindet.above_n)={nsn*vdd} v(xdut.xwindet.n_sel_b)={(1-nsn)*vdd}
+ v(xdut.xwindet.xfilter_n.ramp)={(1-nsn)*vdd} v(xdut.xwindet.xfilter_n.held_b)={nsn*vdd} v(xdut.xwindet.xfilter_n.held)={(1-nsn)*vdd}
+ v(xdut.xwindet.raw_p)={(1-nsp)*vdd} v(xdut.xwindet.above_p)={(1-nsp)*vdd}
+ v(xdut.xwindet.xfilter_p.ramp)={nsp*vdd} v(xdut.xwindet.xfilter_p.held_b)={(1-nsp)*vdd} v(xdut.xwindet.xfilter_p.held)={nsp*vdd}
+ v(xdut.xwindet.xabove_n.drain_ref)={0.8*nsn} v(xdut.xwindet.xabove_n.drain_in)={0.8*(1-nsn)} v(xdut.xwindet.xabove_n.stage)={(1-nsn)*vdd}
+ v(xdut.xwindet.xabove_p.drain_ref)={0.8*(1-nsp)} v(xdut.xwindet.xabove_p.drain_in)={0.8*nsp} v(xdut.xwindet.xabove_p.stage)={nsp*vdd}
+ v(xdut.xwindet.xfilter_n.rise)={(1-nsn)*vdd} v(xdut.xwindet.xfilter_n.rise_lo)={nsn*vdd}
+ v(xdut.xwindet.xfilter_n.fall)={nsn*vdd} v(xdut.xwindet.xfilter_n.fall_lo)={(1-nsn)*vdd}
+ v(xdut.xwindet.hold_n_high)=0 v(xdut.xwindet.hold_n_low)=0
+ v(xdut.xwindet.xfilter_p.rise)={nsp*vdd} v(xdut.xwindet.xfilter_p.rise_lo)={(1-nsp)*vdd}
+ v(xdut.xwindet.xfilter_p.fall)={(1-nsp)*vdd} v(xdut.xwindet.xfilter_p.fall_lo)={nsp*vdd}
+ v(xdut.xwindet.hold_p_high)=0 v(xdut.xwindet.hold_p_low)=0

* select block and switch lines
.nodeset v(xdut.xselect.both_b)={(1-nsn*nsp)*vdd} v(xdut.xselect.lp_b)={(1-lp)*vdd} v(xdut.xselect.ctrl)={ns_ctrl*vdd}
+ v(xdut.xselect.nand_mid)=0 v(xdut.xselect.n_full_m)=0 v(xdut.xselect.p_full_m)=0
+ v(xdut.xselect.n_en_x)={(1-nsn)*vdd} v(xdut.xselect.p_en_x)={(1-nsp)*vdd}
+ v(xdut.xselect.n_full_x)={(1-ns_nfull)*vdd} v(xdut.xselect.p_full_x)={(1-ns_pfull)*vdd}
+ v(xdut.xselect.xn_en.enable)={nsn*vdd} v(xdut.xselect.xn_en.late)={nsn*vdd} v(xdut.xselect.xn_en.early_b)={(1-nsn)*vdd}
+ v(xdut.xselect.xp_en.enable)={nsp*vdd} v(xdut.xselect.xp_en.late)={nsp*vdd} v(xdut.xselect.xp_en.early_b)={(1-nsp)*vdd}
+ v(xdut.xselect.xp_en.load_late)={nsp*vdd} v(xdut.xselect.xp_en.load_early_b)={(1-nsp)*vdd} v(xdut.xselect.xp_en.load_b)={(1-nsp)*vdd}
+ v(xdut.xselect.xp_en.load_mid)=0
+ v(xdut.xselect.xn_full.enable)={ns_nfull*vdd} v(xdut.xselect.xn_full.late)={ns_nfull*vdd} v(xdut.xselect.xn_full.early_b)={(1-ns_nfull)*vdd}
+ v(xdut.xselect.xp_full.enable)={ns_pfull*vdd} v(xdut.xselect.xp_full.late)={ns_pfull*vdd} v(xdut.xselect.xp_full.early_b)={(1-ns_pfull)*vdd}
+ v(xdut.n_en)={nsn*vdd} v(xdut.n_en_b)={(1-nsn)*vdd} v(xdut.p_en)={nsp*vdd} v(xdut.p_en_b)={(1-nsp)*vdd}
+ v(xdut.n_full)={ns_nfull*vdd} v(xdut.n_full_b)={(1-ns_nfull)*vdd}
+ v(xdut.p_full)={ns_pfull*vdd} v(xdut.p_full_b)={(1-ns_pfull)*vdd}

* outputs
.nodeset v(outp)=0.84 v(outn)=0.84

* off segments
* A switched-off segment leaves its tail and drain nodes on nothing but
* junction leakage, where gmin and source stepping stall. One teraohm from
* every node to ground defines them and moves no figure by a measurable
* amount (the outputs see about 10 MOhm).
.option rshunt=1e12

* Every operating point of these benches needs gmin stepping, so the plain
* Newton pass before it is skipped, which saves about a quarter of each
* operating point's time.
.option noopiter

* An ac analysis finds its own operating point, so the benches take the
* state from that point (kept as a plot of its own) and run no op before it.
.option keepopinfo
