Logta trip bench
* ----------------------------------------------------------------------------
* trip.sp   window detector trip points, hysteresis, decision and hold-off
* ----------------------------------------------------------------------------
* Both inputs ramp together at 1 mV/us through 22 mV on either side of each
* reference, up and then down, so each trip point carries less than 0.1 mV
* of comparator and deglitch delay. Every trip point that the trip budget
* allows lies on a slow part, and the ramp runs at about 9 mV/us between
* them.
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
Vicm    ramp   0      pwl(0 0.70 5u 0.70 11u 0.753 55u 0.797 56.2u 0.808 100.2u 0.852 105.7u 0.90
+                         110.7u 0.90 116.2u 0.852 160.2u 0.808 161.4u 0.797 205.4u 0.753 211.4u 0.70
+                         216.4u 0.70)
Rinp    ramp   inp    100k
Rinn    ramp   inn    100k
Cinp    inp    0      0.2p
Cinn    inn    0      0.2p

Xbias    vdd vss ibias vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_cmtail cb_tail  bias
Xwindet  vdd vss inp inn vrefn vrefp cb_tail ibias n_sel p_sel  windet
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
save inp n_sel p_sel vdd xwindet.raw_n xwindet.raw_p xwindet.hold_n_high xwindet.hold_n_low xwindet.hold_p_high xwindet.hold_p_low

* trip points
tran 10n 216.4u 0 100n
wrdata trip.dat v(inp) v(n_sel) v(p_sel) v(vdd)
let nlevel = v(n_sel)/v(vdd)
let plevel = v(p_sel)/v(vdd)
meas tran n_up_at when nlevel=0.5 rise=1
meas tran n_down_at when nlevel=0.5 fall=1
meas tran p_up_at when plevel=0.5 fall=1
meas tran p_down_at when plevel=0.5 rise=1
* Each trip point is read 100 ns before its select edge, ahead of the
* hold-off switch's kick on the inputs.
let n_up_before = n_up_at - 100e-9
let n_down_before = n_down_at - 100e-9
let p_up_before = p_up_at - 100e-9
let p_down_before = p_down_at - 100e-9
meas tran n_up find v(inp) at=$&n_up_before
meas tran n_down find v(inp) at=$&n_down_before
meas tran p_up find v(inp) at=$&p_up_before
meas tran p_down find v(inp) at=$&p_down_before

* decision time
* The source impedance drops to 1 kOhm and the input common mode steps to
* 20 mV past each trip point of this run, each time from a level where the
* comparator has settled in its other state. Steps lie 1.2 us apart, so
* each hold-off ends before the next step.
let n_low = n_down - 0.02
let n_high = n_up + 0.02
let p_low = p_down - 0.02
let p_high = p_up + 0.02
echo "n_rise 0.301e-6 $&n_up" > decisions.txt
echo "p_rise 1.501e-6 $&p_up" >> decisions.txt
echo "p_fall 2.701e-6 $&p_down" >> decisions.txt
echo "n_fall 3.901e-6 $&n_down" >> decisions.txt
alter rinp 1k
alter rinn 1k
alter @vicm[pwl] = [ 0 $&n_low 0.3u $&n_low 0.302u $&n_high 1.5u $&n_high 1.502u $&p_high 2.7u $&p_high 2.702u $&p_low 3.9u $&p_low 3.902u $&n_low 5.1u $&n_low ]
tran 0.5n 5.1u 0 5n
wrdata decision.dat v(inp) v(xwindet.raw_n) v(xwindet.raw_p) v(vdd) v(xwindet.hold_n_high) v(xwindet.hold_n_low) v(xwindet.hold_p_high) v(xwindet.hold_p_low)
.endc
.end
