Logta offset bench
* ----------------------------------------------------------------------------
* offset.sp   input offset of one mismatch sample
* ----------------------------------------------------------------------------
* The fixture closes unity differential feedback, so the differential output
* at the operating point is the input offset times A / (1 + A).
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
save outp outn n_sel p_sel vdd
op
let nlev = v(n_sel)/v(vdd)
let plev = v(p_sel)/v(vdd)
echo "$&nlev $&plev" >> states.txt
print v(n_sel) v(p_sel)
let offset_mv = (v(outp) - v(outn))*1000
echo "offset_mv = $&offset_mv"
.endc
.end
