Logta speed bench
* ----------------------------------------------------------------------------
* speed.sp   unity-gain frequency with LP low over LP high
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
set wr_singlescale
set wr_vecnames
save outp outn n_sel p_sel vdd
foreach mode 1 0
  alterparam lp = $mode
  reset
  ac dec 10 100 1g
  let cl = v(outp) - v(outn)
  let cl_re = real(cl)
  let cl_im = imag(cl)
  wrdata speed_lp{$mode}.dat cl_re cl_im
  setplot previous
  let nlev = v(n_sel)/v(vdd)
  let plev = v(p_sel)/v(vdd)
  echo "$&nlev $&plev" >> states.txt
  print v(n_sel) v(p_sel)
end
.endc
.end
