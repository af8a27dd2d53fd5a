Logta acends bench
* ----------------------------------------------------------------------------
* acends.sp   open loop at the window ends, both cores on
* ----------------------------------------------------------------------------
* Hysteresis and comparator offset can keep the NMOS core on down to 0.75 V
* and the PMOS core on up to 0.86 V. The references are moved 25 mV past
* these points, more than half the hysteresis and the trip-point drift
* together, so the detector itself holds the window state where the ac
* sweep never takes either core.
.param lp=1 icm=0.75 nsn=1 nsp=1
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
save outp outn n_sel p_sel lp vdd xdut.n_en xdut.n_full xdut.p_en xdut.p_full
echo "" > points.txt
echo "" > lines.txt

* NMOS core at its low end
alterparam icm = 0.75
reset
alter vrefn dc = 0.725
ac dec 10 100 1g
let cl = v(outp) - v(outn)
let cl_re = real(cl)
let cl_im = imag(cl)
wrdata acend_low.dat cl_re cl_im
setplot previous
let nlev = v(n_sel)/v(vdd)
let plev = v(p_sel)/v(vdd)
echo "$&nlev $&plev" >> states.txt
let n_en = v(xdut.n_en)/v(vdd)
let n_full = v(xdut.n_full)/v(vdd)
let p_en = v(xdut.p_en)/v(vdd)
let p_full = v(xdut.p_full)/v(vdd)
echo "acend_low.dat $&n_en $&n_full $&p_en $&p_full" >> lines.txt
print v(n_sel) v(p_sel)
let window = floor(v(n_sel)/v(vdd) + 0.5)*floor(v(p_sel)/v(vdd) + 0.5)
set inside = "$&window"
let lp_high = floor(v(lp)/v(vdd) + 0.5)
set mode = "$&lp_high"
if $inside
  echo "acend_low.dat 0.75 window $mode" >> points.txt
else
  echo "acends: detector not in the window state at 0.75 V, point left out"
end

* PMOS core at its high end
alterparam icm = 0.86
reset
alter vrefp dc = 0.885
ac dec 10 100 1g
let cl = v(outp) - v(outn)
let cl_re = real(cl)
let cl_im = imag(cl)
wrdata acend_high.dat cl_re cl_im
setplot previous
let nlev = v(n_sel)/v(vdd)
let plev = v(p_sel)/v(vdd)
echo "$&nlev $&plev" >> states.txt
let n_en = v(xdut.n_en)/v(vdd)
let n_full = v(xdut.n_full)/v(vdd)
let p_en = v(xdut.p_en)/v(vdd)
let p_full = v(xdut.p_full)/v(vdd)
echo "acend_high.dat $&n_en $&n_full $&p_en $&p_full" >> lines.txt
print v(n_sel) v(p_sel)
let window = floor(v(n_sel)/v(vdd) + 0.5)*floor(v(p_sel)/v(vdd) + 0.5)
set inside = "$&window"
if $inside
  echo "acend_high.dat 0.86 window $mode" >> points.txt
else
  echo "acends: detector not in the window state at 0.86 V, point left out"
end
.endc
.end
