Logta offset bench
* ----------------------------------------------------------------------------
* offset.sp   input offset of one mismatch sample
* ----------------------------------------------------------------------------
* The choke loop closes unity DC feedback, so the differential output at the
* operating point is the input offset times A / (1 + A). The choke is cut to
* 1 nH because no ac analysis follows, and a mismatch sample whose operating
* point falls back to a transient one then still closes the loop.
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
save outp outn n_sel p_sel
alter lloop = 1e-9
op
print v(n_sel) v(p_sel)
let offset_mv = (v(outp) - v(outn))*1000
echo "offset_mv = $&offset_mv"
.endc
.end
