Logta step bench
* ----------------------------------------------------------------------------
* step.sp   closed-loop settling across both thresholds
* ----------------------------------------------------------------------------
* The source common mode steps from 0.60 to 1.00 V and back with a 0.2 V
* differential step, so each edge hands the amplifier from one core to the
* other. The loop gain of the same network is taken by Middlebrook's double
* injection at three source common modes.
.param lp=1 cf_side=10 nsn=0 nsp=1 src_cm=0.60 src_d=-0.1
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include bench/closed_loop.sp

* supplies and references
Vdd     vdd    0      {vdd}
Vss     vss    0      0
Vocm    vocm   0      0.84
Vrefn   vrefn  0      0.775
Vrefp   vrefp  0      0.830
Ibias   vdd    ibias  10u
Vlp     lp     0      {lp*vdd}

* source: 2 ns edges at 500 ns and 1500 ns
* Each level is a constant plus a step that starts at zero, so the operating
* points of the loop-gain runs follow src_cm and src_d alone.
Vscm    scm    scm_x  {src_cm}
Vscm_s  scm_x  0      pwl(0 0 500n 0 502n 0.40 1500n 0.40 1502n 0)
Vsd     sd     sd_x   {src_d}
Vsd_s   sd_x   0      pwl(0 0 500n 0 502n 0.2 1500n 0.2 1502n 0)
Bsrcp   src_p  0      v = v(scm) + 0.5*v(sd)
Bsrcn   src_n  0      v = v(scm) - 0.5*v(sd)

.include bench/states.sp

* Every operating point of this closed loop fails gmin and source stepping
* and lands on ngspice's transient operating point, so both are skipped,
* which saves about 40 s a point at ss_hot.
.option gminsteps=0 srcsteps=0

.control
set wr_singlescale
set wr_vecnames
save outp outn n_sel p_sel lp vdd inp inn net_p net_n vinjp#branch vinjn#branch

* settling
tran 0.2n 2500n 0 0.5n
let nlev = v(n_sel)[0]/v(vdd)[0]
let plev = v(p_sel)[0]/v(vdd)[0]
echo "$&nlev $&plev" >> states.txt
let outd = v(outp) - v(outn)
wrdata step.dat outd

* loop gain below, inside and above the window
echo "" > loop_points.txt
foreach point 1 2 3
  if $point = 1
    alterparam src_cm = 0.60
    alterparam src_d = 0
    alterparam nsn = 0
    alterparam nsp = 1
  end
  if $point = 2
    alterparam src_cm = 0.80
    alterparam src_d = 0
    alterparam nsn = 1
    alterparam nsp = 1
  end
  if $point = 3
    alterparam src_cm = 1.00
    alterparam src_d = 0
    alterparam nsn = 1
    alterparam nsp = 0
  end
  reset
  alter vinjp ac = 0.5
  alter vinjn ac = -0.5
  ac dec 20 10 10g
  let tv = -(v(net_p) - v(net_n))/(v(inp) - v(inn))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata loop{$point}_v.dat tv_re tv_im
  setplot previous
  let nlev = v(n_sel)/v(vdd)
  let plev = v(p_sel)/v(vdd)
  echo "$&nlev $&plev" >> states.txt
  let icm = (v(inp) + v(inn))/2
  let lp_high = floor(v(lp)/v(vdd) + 0.5)
  set mode = "$&lp_high"
  set level = "$&icm"
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 0.5
  alter iinjn ac = -0.5
  ac dec 20 10 10g
  let feedback = i(vinjp) - i(vinjn)
  let ti = feedback/(1 - feedback)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop{$point}_i.dat ti_re ti_im
  echo "loop$point $level point$point $mode" >> loop_points.txt
end
.endc
.end
