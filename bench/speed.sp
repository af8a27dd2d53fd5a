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
  op
  print v(n_sel) v(p_sel)
  ac dec 10 100 1g
  let ol = v(outp) - v(outn)
  let ol_re = real(ol)
  let ol_im = imag(ol)
  wrdata speed_lp{$mode}.dat ol_re ol_im
end
.endc
.end
