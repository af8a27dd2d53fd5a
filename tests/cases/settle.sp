* first-order settling, 18 ns rising and 36 ns falling, 90 % divider
* Two switches halve both the series and the shunt resistance until
* 600 ns, so the rising edge at 100 ns and the falling edge at 1100 ns see
* different time constants with the same settled level.
Vin   in   0    pwl(0 0 100n 0 102n 1 1100n 1 1102n 0)
Vctl  ctl  0    pwl(0 1 600n 1 601n 0)
R1    in   out  20k
R2    in   mid  20k
S1    mid  out  ctl 0 swm
Rd1   out  0    180k
Rd2   low  0    180k
S2    out  low  ctl 0 swm
C1    out  0    2p
.model swm sw vt=0.5 vh=0.1 ron=1e-3 roff=1e15
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 2000n 0 0.1n
let outd = v(out)
wrdata step.dat outd
.endc
.end
