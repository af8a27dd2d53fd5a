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
noise v(outp,outn) vac dec 20 1k 10meg

* The integrated noise is the plot that the analysis leaves current. The
* spectral densities come before it, and before them the analysis's own
* operating point, which keepopinfo (bench/states.sp) keeps.
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"

* state at that operating point
setplot previous
setplot previous
let nlev = v(n_sel)/v(vdd)
let plev = v(p_sel)/v(vdd)
echo "$&nlev $&plev" >> states.txt
print v(n_sel) v(p_sel)
.endc
.end
