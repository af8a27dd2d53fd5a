Logta cmloop bench
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain in each selection region
* ----------------------------------------------------------------------------
* The vocm-to-output transfer of a loop whose sense pairs compare the output
* with vocm is T = L / (1 + L), so L is found without opening the loop.
.param lp=1 icm=0.74 nsn=0 nsp=1
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include bench/open_loop.sp

.control
set wr_singlescale
set wr_vecnames
save outp outn n_sel p_sel lp vdd
echo "" > points.txt

* below, inside and above the window
alterparam icm = 0.74
alterparam nsn = 0
alterparam nsp = 1
reset
alter vac ac = 0
alter vocm ac = 1
op
print v(n_sel) v(p_sel)
let lp_high = v(lp) > 0.5*v(vdd)
set mode = "$&lp_high"
ac dec 20 10 10g
let cm = (v(outp) + v(outn))/2
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm_below.dat cm_re cm_im
echo "cm_below.dat 0.74 below $mode" >> points.txt

alterparam icm = 0.80
alterparam nsn = 1
alterparam nsp = 1
reset
alter vac ac = 0
alter vocm ac = 1
op
print v(n_sel) v(p_sel)
let lp_high = v(lp) > 0.5*v(vdd)
set mode = "$&lp_high"
ac dec 20 10 10g
let cm = (v(outp) + v(outn))/2
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm_window.dat cm_re cm_im
echo "cm_window.dat 0.80 window $mode" >> points.txt

alterparam icm = 0.90
alterparam nsn = 1
alterparam nsp = 0
reset
alter vac ac = 0
alter vocm ac = 1
op
print v(n_sel) v(p_sel)
let lp_high = v(lp) > 0.5*v(vdd)
set mode = "$&lp_high"
ac dec 20 10 10g
let cm = (v(outp) + v(outn))/2
let cm_re = real(cm)
let cm_im = imag(cm)
wrdata cm_above.dat cm_re cm_im
echo "cm_above.dat 0.90 above $mode" >> points.txt

.endc
.end
