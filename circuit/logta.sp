* ----------------------------------------------------------------------------
* logta.sp   Logta top level
* ----------------------------------------------------------------------------
.subckt logta vdd vss inp inn outp outn vocm vrefn vrefp ibias lp n_sel p_sel

Xbias    vdd vss ibias vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_dref cb_tail  bias

Xcore    vdd vss inp inn outp outn vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_dref
+        n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b  core

Xwindet  vdd vss inp inn vrefn vrefp cb_tail ibias n_sel p_sel  windet

Xselect  vdd vss n_sel p_sel lp
+        n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b  select
.ends logta
