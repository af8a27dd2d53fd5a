* ----------------------------------------------------------------------------
* function_setup.sp   closed loop and source of the function benches
* ----------------------------------------------------------------------------
* The deck supplies vdd, vocm, vrefn, vrefp, ibias and lp, the source common
* mode scm and the differential square wave sd.
.param cf_side=10
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include bench/closed_loop.sp

* source
Vss     vss    0      0
Bsrcp   src_p  0      v = v(scm) + 0.5*v(sd)
Bsrcn   src_n  0      v = v(scm) - 0.5*v(sd)

* Gear integration, because the trapezoidal rule rings on the supply
* current through the large bias reservoirs. The truncation-error limit is
* tight as in the trip bench, because with the default the solver can step
* over a deglitch Schmitt trigger edge and leave a 2 ns runt on a select line.
.option method=gear trtol=1
