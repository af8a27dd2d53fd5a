Logta ac bench
* ----------------------------------------------------------------------------
* ac.sp   open-loop sweep of the input common mode
* ----------------------------------------------------------------------------
.param lp=1 icm=0.72 nsn=0 nsp=1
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
let count = 0
let up_n = vector(12)*0
let up_p = vector(12)*0
let up_held = vector(12)*0

* upward and then downward, state carried from the point before
set state_n = 0
set state_p = 1
foreach level 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92 0.92 0.90 0.88 0.86 0.84 0.82 0.80 0.78 0.76 0.74 0.72
  let count = count + 1
  set direction = up
  if count > 11
    set direction = down
  end
  * a level clear of a threshold's band decides the state; inside it the
  * state carries over from the point before
  if $level > 0.785
    set state_n = 1
  end
  if $level < 0.765
    set state_n = 0
  end
  if $level > 0.840
    set state_p = 0
  end
  if $level < 0.820
    set state_p = 1
  end

  * A downward point in the state that the upward point at its level was
  * set to, and held, is the same operating point, so its file is reused.
  * Only the points inside the hysteresis bands are simulated twice.
  let mirror = 23 - count
  let reuse = 0
  if count > 11
    if up_held[mirror] = 1
      if up_n[mirror] = $state_n
        if up_p[mirror] = $state_p
          let reuse = 1
        end
      end
    end
  end
  if reuse = 1
    set file = "ac_point$&mirror"
    echo "icm $level $direction: n_sel $state_n p_sel $state_p, as the upward point"
    echo "{$file}.dat $level $direction $mode" >> points.txt
  else
    alterparam icm = $level
    alterparam nsn = $state_n
    alterparam nsp = $state_p
    reset
    ac dec 10 100 1g
    let cl = v(outp) - v(outn)
    let cl_re = real(cl)
    let cl_im = imag(cl)
    set file = "ac_point$&count"
    wrdata {$file}.dat cl_re cl_im

    * state at the ac analysis's own operating point
    setplot previous
    let nlev = v(n_sel)/v(vdd)
    let plev = v(p_sel)/v(vdd)
    echo "$&nlev $&plev" >> states.txt
    let n_en = v(xdut.n_en)/v(vdd)
    let n_full = v(xdut.n_full)/v(vdd)
    let p_en = v(xdut.p_en)/v(vdd)
    let p_full = v(xdut.p_full)/v(vdd)
    echo "{$file}.dat $&n_en $&n_full $&p_en $&p_full" >> lines.txt
    let high_n = floor(nlev + 0.5)
    let high_p = floor(plev + 0.5)
    if count < 12
      let up_n[count] = $state_n
      let up_p[count] = $state_p
      if high_n = $state_n
        if high_p = $state_p
          let up_held[count] = 1
        end
      end
    end
    set state_n = "$&high_n"
    set state_p = "$&high_p"
    let lp_high = floor(v(lp)/v(vdd) + 0.5)
    set mode = "$&lp_high"
    echo "icm $level $direction: n_sel $state_n p_sel $state_p"
    echo "{$file}.dat $level $direction $mode" >> points.txt
  end
end
.endc
.end
