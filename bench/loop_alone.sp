* ----------------------------------------------------------------------------
* loop_alone.sp   one CMFB loop alone, enable lines forced
* ----------------------------------------------------------------------------
* With one core or one a segment on, its own loop alone sets the output
* common mode, which is that loop's target. The enable lines are driven at
* the rails in place of the select block.
.include circuit/core.sp

* supplies and references
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vocm    vocm   0      0.84
Ibias   vdd    ibias  10u

* enable lines
Vnen    n_en     0    {nen*vdd}
Vnenb   n_en_b   0    {(1-nen)*vdd}
Vnfull  n_full   0    {nfull*vdd}
Vnfullb n_full_b 0    {(1-nfull)*vdd}
Vpen    p_en     0    {pen*vdd}
Vpenb   p_en_b   0    {(1-pen)*vdd}
Vpfull  p_full   0    {pfull*vdd}
Vpfullb p_full_b 0    {(1-pfull)*vdd}

* unity differential loop at the input common mode
Vcm     cm     0      {icm}
Eloop   held   0      outp  outn  1
Einp    inp    cm     held  0  -0.5
Einn    inn    cm     held  0  0.5

Xbias   vdd vss ibias vocm
+       nb_tail nb_casn nb_casp nb_load nb_cmtail
+       pb_tail pb_casp pb_casn pb_load pb_dref cb_tail  bias
Xcore   vdd vss inp inn outp outn vocm
+       nb_tail nb_casn nb_casp nb_load nb_cmtail
+       pb_tail pb_casp pb_casn pb_load pb_dref
+       n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b  core
Cloadp  outp   0      1p
Cloadn  outn   0      1p
.nodeset v(outp)=0.84 v(outn)=0.84
.option rshunt=1e12

* As in the other benches, the plain Newton pass before gmin stepping is
* skipped.
.option noopiter
