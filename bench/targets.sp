Logta targets bench
* ----------------------------------------------------------------------------
* targets.sp   common-mode target of each CMFB loop alone
* ----------------------------------------------------------------------------
* Each target is taken over the core's own input common-mode range, because
* the tail's Vds moves it.
.param icm=0.80 nen=0 nfull=0 pen=0 pfull=0
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include bench/loop_alone.sp

.control
save outp outn
* loop: 1 ncore a, 2 ncore full, 3 pcore a, 4 pcore full
foreach loop 1 2 3 4
  alterparam nen = 0
  alterparam nfull = 0
  alterparam pen = 0
  alterparam pfull = 0
  if $loop = 1
    alterparam nen = 1
    set levels = ( 0.75 0.80 0.86 0.92 )
  end
  if $loop = 2
    alterparam nen = 1
    alterparam nfull = 1
    set levels = ( 0.75 0.80 0.86 0.92 )
  end
  if $loop = 3
    alterparam pen = 1
    set levels = ( 0.72 0.78 0.80 0.86 )
  end
  if $loop = 4
    alterparam pen = 1
    alterparam pfull = 1
    set levels = ( 0.72 0.78 0.80 0.86 )
  end
  foreach level $levels
    alterparam icm = $level
    reset
    op
    let target = 1000*((v(outp) + v(outn))/2 - 0.84)
    echo "# loop $loop icm $level: target $&target mV from vocm"
    echo "target_error_mv = $&target"
  end
end
.endc
.end
