Logta targets bench
* ----------------------------------------------------------------------------
* targets.sp   common-mode target of each CMFB loop alone
* ----------------------------------------------------------------------------
* With one core or one a segment on, its own loop alone sets the output
* common mode, which is that loop's target. The enable lines are driven at
* the rails in place of the select block. Each target is taken over the
* core's own input common-mode range, because the tail's Vds moves it.
.param icm=0.80 nen=0 nfull=0 pen=0 pfull=0
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/core.sp

* supplies and references
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vocm    vocm   0      0.84
Ibias   vdd    ibias  10u

* enable lines
Vnen    n_en     0    {nen*vdd}
Vnenb   n_en_b   0    {(1-nen)*vdd}
Vnfull  n_full   0    {nfull*vdd}
Vnfullb n_full_b 0    {(1-nfull)*vdd}
Vpen    p_en     0    {pen*vdd}
Vpenb   p_en_b   0    {(1-pen)*vdd}
Vpfull  p_full   0    {pfull*vdd}
Vpfullb p_full_b 0    {(1-pfull)*vdd}

* unity differential loop at the input common mode
Vcm     cm     0      {icm}
Eloop   held   0      outp  outn  1
Einp    inp    cm     held  0  -0.5
Einn    inn    cm     held  0  0.5

Xbias   vdd vss ibias vocm
+       nb_tail nb_casn nb_casp nb_load nb_cmtail
+       pb_tail pb_casp pb_casn pb_load pb_dref cb_tail  bias
Xcore   vdd vss inp inn outp outn vocm
+       nb_tail nb_casn nb_casp nb_load nb_cmtail
+       pb_tail pb_casp pb_casn pb_load pb_dref
+       n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b  core
Cloadp  outp   0      1p
Cloadn  outn   0      1p
.nodeset v(outp)=0.84 v(outn)=0.84
.option rshunt=1e12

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
    if $level = 0.80
      set centre{$loop} = "$&target"
    end
  end
end
let difference_a = $centre1 - $centre3
let difference_full = $centre2 - $centre4
echo "difference_a_mv = $&difference_a"
echo "difference_full_mv = $&difference_full"
.endc
.end
