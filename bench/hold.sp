Logta held-input bench
* ----------------------------------------------------------------------------
* hold.sp   held source common mode through both trip bands
* ----------------------------------------------------------------------------
* The source common mode steps through the n_sel band (ICM 0.758 to 0.792 V)
* and the p_sel band (0.813 to 0.847 V), each the 17 mV trip budget on
* either side of its reference, upward and then downward, in 2 mV steps of
* ICM taken in 30 ns and held for 2 us each. The ICM is the mean of the
* source and output common modes, so the source sits at 2 ICM - 0.84 V.
* The differential source stays at zero and LP is fixed for the run.
.param lp=1 cf_side=10
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include bench/closed_loop.sp

* supplies and references, ramped with the supply
Vdd     vdd    0      pwl(0 0 5u {vdd})
Vss     vss    0      0
Vocm    vocm   0      pwl(0 0 5u 0.84)
Vrefn   vrefn  0      pwl(0 0 5u 0.775)
Vrefp   vrefp  0      pwl(0 0 5u 0.830)
Ibias   vdd    ibias  pwl(0 0 5u 10u)
Vlp     lp     0      pwl(0 0 5u {lp*vdd})

* source, its staircase set in the control section
Vscm    scm    0      pwl(0 0 5u 0.64)
Bsrcp   src_p  0      v = v(scm)
Bsrcn   src_n  0      v = v(scm)

* Gear integration and a tight truncation-error limit, as in the trip
* bench, because a Schmitt trigger edge stepped over leaves a runt on a
* select line that would count as an edge. The run starts from power-up,
* so it can use KLU. From the nodesets of bench/states.sp the operating
* point falls back to a transient one at most corners and takes longer.
.option method=gear trtol=1 klu

.control
set wr_singlescale
set wr_vecnames
save scm inp inn n_sel p_sel lp vdd

* hold plan
* The source rests at ICM 0.740 V, below both bands, from the end of the
* ramp to 8 us. Each pass runs from its first to its last ICM in 2 mV
* steps, and the top hold of the upward pass starts the downward one.
let start_icm = 0.740
let ramp      = 5e-6
let settle    = 8e-6
let hold      = 2e-6
let move      = 30e-9
compose first values 0.758 0.813 0.845 0.792
compose last  values 0.792 0.847 0.813 0.758
compose count values 18    18    17    18
compose lead  values 60e-9 60e-9 30e-9 60e-9

* staircase
let holds = count[0] + count[1] + count[2] + count[3]
let wave = vector(4 + 4*holds)
let wave[0] = 0
let wave[1] = 0
let wave[2] = ramp
let wave[3] = 2*start_icm - 0.84
let hold_begin = vector(holds)
let hold_end = vector(holds)
let hold_icm = vector(holds)
let now = settle
let index = 0
let pass = 0
while pass < 4
  let point = 0
  while point < count[pass]
    if point = 0
      let now = now + lead[pass]
    else
      let now = now + move
    end
    let hold_begin[index] = now
    let now = now + hold
    let hold_end[index] = now
    let hold_icm[index] = first[pass] + point*(last[pass] - first[pass])/(count[pass] - 1)
    let wave[4 + 4*index] = hold_begin[index]
    let wave[5 + 4*index] = 2*hold_icm[index] - 0.84
    let wave[6 + 4*index] = hold_end[index]
    let wave[7 + 4*index] = 2*hold_icm[index] - 0.84
    let index = index + 1
    let point = point + 1
  end
  let pass = pass + 1
end
alter @vscm[pwl] = wave
let stop = now

* A 200 ns largest step takes 45 % of the time points off against 50 ns.
* The select levels moved by less than 0.1 mV, and the cycling of ff_hot
* sample 1 with LP low on the circuit before the hold-off still shows (13
* edges after the first 1 us). A lone decision of ff_hot sample 4 with LP
* low, within microvolts of its trip point, came 1.28 us into its hold
* with 50 ns steps and within the first 1 us with 200 ns steps.
tran 5n $&stop 0 200n uic
let icm = (v(inp) + v(inn))/2
wrdata hold.dat v(scm) icm v(n_sel) v(p_sel) v(vdd)

* hold list
let lp_high = floor(v(lp)[length(v(lp)) - 1]/v(vdd)[length(v(vdd)) - 1] + 0.5)
echo "" > holds.txt
let index = 0
while index < holds
  let begin = hold_begin[index]
  let finish = hold_end[index]
  let level = hold_icm[index]
  if index < count[0] + count[1]
    set direction = up
  else
    set direction = down
  end
  echo "$&begin $&finish $&level $direction $&lp_high" >> holds.txt
  let index = index + 1
end
.endc
.end
