Logta trip bench
* ----------------------------------------------------------------------------
* trip.sp   window detector trip points and hysteresis
* ----------------------------------------------------------------------------
* Both inputs ramp together at 1 mV/us from 0.745 to 0.865 V, up and then
* down, so each trip point carries less than 0.1 mV of comparator and
* deglitch delay. Every trip point within 30 mV of its reference lies on
* the slow part, and the ramp runs at 9 mV/us outside it.
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/windet.sp

* supplies and references
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vocm    vocm   0      0.84
Vrefn   vrefn  0      0.775
Vrefp   vrefp  0      0.830
Ibias   vdd    ibias  10u

* input common mode through the amplifier's source impedance
Vicm    ramp   0      pwl(0 0.70 5u 0.70 10u 0.745 130u 0.865 135u 0.90 140u 0.90
+                         145u 0.865 265u 0.745 270u 0.70 275u 0.70)
Rinp    ramp   inp    100k
Rinn    ramp   inn    100k
Cinp    inp    0      0.2p
Cinn    inn    0      0.2p

Xbias    vdd vss ibias vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_cmtail cb_tail  bias
Xwindet  vdd vss inp inn vrefn vrefp cb_tail n_sel p_sel  windet
Cn_sel   n_sel  0     20f
Cp_sel   p_sel  0     20f

* Gear integration and a tight truncation-error limit. With the defaults
* the solver steps over the deglitch Schmitt trigger edges in 5 ns strides,
* rings or lands on a half-switched state, and shows select edges that a
* 10 ns step does not.
.option method=gear trtol=1

.control
set wr_singlescale
set wr_vecnames
save inp n_sel p_sel vdd
tran 10n 275u 0 50n
wrdata trip.dat v(inp) v(n_sel) v(p_sel) v(vdd)
.endc
.end
