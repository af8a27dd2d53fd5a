Logta target match bench
* ----------------------------------------------------------------------------
* match.sp   difference of the CMFB loops' targets at 0.80 V
* ----------------------------------------------------------------------------
* The mismatch rows need only the 0.80 V point of each loop, so the samples
* skip the rest of the targets bench's sweep.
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
  end
  if $loop = 2
    alterparam nen = 1
    alterparam nfull = 1
  end
  if $loop = 3
    alterparam pen = 1
  end
  if $loop = 4
    alterparam pen = 1
    alterparam pfull = 1
  end
  reset
  op
  let target = 1000*((v(outp) + v(outn))/2 - 0.84)
  echo "# loop $loop: target $&target mV from vocm"
  set centre{$loop} = "$&target"
end
let difference_a = $centre1 - $centre3
let difference_full = $centre2 - $centre4
echo "difference_a_mv = $&difference_a"
echo "difference_full_mv = $&difference_full"
.endc
.end
