Logta noise bench
* ----------------------------------------------------------------------------
* noise.sp   input-referred noise, 1 kHz to 10 MHz
* ----------------------------------------------------------------------------
.param lp=1 icm=0.80 nsn=1 nsp=1
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include bench/open_loop.sp

.control
op
let nlev = v(n_sel)/v(vdd)
let plev = v(p_sel)/v(vdd)
echo "$&nlev $&plev" >> states.txt
print v(n_sel) v(p_sel)
noise v(outp,outn) vac dec 20 1k 10meg

* The integrated noise is the plot that the analysis leaves current, and
* keepopinfo (bench/states.sp) adds an operating-point plot before it.
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
