Logta power bench
* ----------------------------------------------------------------------------
* power.sp   supply power at 0.80 V input common mode
* ----------------------------------------------------------------------------
* Current is averaged over a transient that follows the operating point, so
* an operating point that failed over into a transient one still shows.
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
save n_sel p_sel vdd vdd#branch
foreach mode 1 0
  alterparam lp = $mode
  reset
  tran 10n 4u
  meas tran supply avg vdd#branch from=2u to=4u
  meas tran level_n min n_sel from=2u to=4u
  meas tran level_p min p_sel from=2u to=4u
  meas tran rail avg vdd from=2u to=4u
  let nlev = level_n/rail
  let plev = level_p/rail
  echo "$&nlev $&plev" >> states.txt
  let window = floor(level_n/rail + 0.5)*floor(level_p/rail + 0.5)
  if window
    let power_mw = -supply*rail*1000
    if $mode
      echo "power_mw = $&power_mw"
    else
      echo "power_full_mw = $&power_mw"
    end
  else
    echo "power: detector not in the window state at 0.80 V, no figure"
  end
end
.endc
.end
