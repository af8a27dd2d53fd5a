Logta function bench
* ----------------------------------------------------------------------------
* function.sp   slow common-mode sweeps from power-up
* ----------------------------------------------------------------------------
* Every source ramps up with the supply over 5 us and the transient starts
* with no operating point, so the run is also the start-up check. The source
* common mode sweeps 0.60 to 1.00 V and back at 10 mV/us, first with LP high
* and then with LP low, while a 20 mV differential square wave toggles every
* 2 us for the closed-loop gain.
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
Vlp     lp     0      pwl(0 0 5u {vdd} 92u {vdd} 92.01u 0)

* source: LP high sweeps 10..90 us, LP low sweeps 100..180 us
Vscm    scm    0      pwl(0 0 5u 0.60 10u 0.60 50u 1.00 90u 0.60 100u 0.60 140u 1.00 180u 0.60 182u 0.60)
Vsd     sd     0      pulse(-0.01 0.01 11u 2n 2n 2u 4u)
Bsrcp   src_p  0      v = v(scm) + 0.5*v(sd)
Bsrcn   src_n  0      v = v(scm) - 0.5*v(sd)

* Gear integration, because the trapezoidal rule rings on the supply
* current through the large bias reservoirs. The run starts without an
* operating point, so it can use the KLU solver, which is about 1.5 times
* faster here. KLU fails the operating points of the other benches.
.option method=gear klu

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn src_p src_n n_sel p_sel vdd vdd#branch xdut.n_en xdut.n_full xdut.p_en xdut.p_full
tran 5n 182u 0 20n uic
let n_en = v(xdut.n_en)
let n_full = v(xdut.n_full)
let p_en = v(xdut.p_en)
let p_full = v(xdut.p_full)
let supply = -vdd#branch
wrdata function.dat v(inp) v(inn) v(outp) v(outn) v(src_p) v(src_n) v(n_sel) v(p_sel) n_en n_full p_en p_full supply v(vdd)
echo "lp_high_up   1 10e-6  50e-6" > segments.txt
echo "lp_high_down 1 50e-6  90e-6" >> segments.txt
echo "lp_low_up    0 100e-6 140e-6" >> segments.txt
echo "lp_low_down  0 140e-6 180e-6" >> segments.txt
.endc
.end
