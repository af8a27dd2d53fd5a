* ----------------------------------------------------------------------------
* core.sp   both telescopic cores and their common-mode loops
* ----------------------------------------------------------------------------
.subckt core vdd vss inp inn outp outn vocm
+ nb_tail nb_casn nb_casp nb_load nb_cmtail
+ pb_tail pb_casp pb_casn pb_load pb_dref
+ n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b

* NMOS-input core, upper end of the range
Xncore  vdd vss inp inn outp outn nb_tail nb_casn nb_casp nb_load cmn
+       n_en n_en_b n_full n_full_b  ncore
Xncmfb  vdd vss outp outn vocm cmn nb_cmtail nb_casp n_full n_full_b  ncmfb

* PMOS-input core, lower end of the range
Xpcore  vdd vss inp inn outp outn pb_tail pb_casp pb_casn pb_load pb_dref cmp
+       p_en p_en_b p_full p_full_b  pcore
Xpcmfb  vdd vss outp outn vocm cmp pb_tail pb_casn p_full p_full_b  pcmfb
.ends core
