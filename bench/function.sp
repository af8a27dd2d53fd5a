Logta function bench
* ----------------------------------------------------------------------------
* function.sp   slow common-mode sweeps from power-up
* ----------------------------------------------------------------------------
* Every source ramps up with the supply over 5 us and the transient starts
* with no operating point, so the run is also the start-up check. The source
* common mode sweeps 0.60 to 1.00 V and back, first with LP high and then
* with LP low, at 10 mV/us from 0.66 to 0.88 V, where both thresholds lie
* with every trip point that mismatch can give, and at 60 mV/us outside,
* with holds at both ends. A 20 mV differential square wave toggles every
* 2 us for the closed-loop gain.
.param lp=1
.include bench/function_setup.sp

* supplies and references, ramped with the supply
Vdd     vdd    0      pwl(0 0 5u {vdd})
Vocm    vocm   0      pwl(0 0 5u 0.84)
Vrefn   vrefn  0      pwl(0 0 5u 0.775)
Vrefp   vrefp  0      pwl(0 0 5u 0.830)
Ibias   vdd    ibias  pwl(0 0 5u 10u)
Vlp     lp     0      pwl(0 0 5u {vdd} 72u {vdd} 72.01u 0)

* source: LP high sweeps 10..71 us, LP low sweeps 75..136 us
Vscm    scm    0      pwl(0 0 5u 0.60 13u 0.60 14u 0.66 36u 0.88 38u 1.00 42u 1.00
+                         44u 0.88 66u 0.66 67u 0.60 78u 0.60 79u 0.66 101u 0.88
+                         103u 1.00 107u 1.00 109u 0.88 131u 0.66 132u 0.60 137u 0.60)
Vsd     sd     0      pulse(-0.01 0.01 11u 2n 2n 2u 4u)

* The run starts without an operating point, so it can use the KLU solver,
* which is about 1.5 times faster here. KLU fails the operating points of
* the other benches.
.option klu

.control
set wr_singlescale
set wr_vecnames
save inp inn outp outn src_p src_n n_sel p_sel vdd vdd#branch xdut.n_en xdut.n_full xdut.p_en xdut.p_full
tran 5n 137u 0 20n uic
let n_en = v(xdut.n_en)
let n_full = v(xdut.n_full)
let p_en = v(xdut.p_en)
let p_full = v(xdut.p_full)
let supply = -vdd#branch
wrdata function.dat v(inp) v(inn) v(outp) v(outn) v(src_p) v(src_n) v(n_sel) v(p_sel) n_en n_full p_en p_full supply v(vdd)
echo "lp_high_up   1 10e-6  42e-6" > segments.txt
echo "lp_high_down 1 42e-6  71e-6" >> segments.txt
echo "lp_low_up    0 75e-6  107e-6" >> segments.txt
echo "lp_low_down  0 107e-6 136e-6" >> segments.txt
echo "11e-6 2e-6" > square_wave.txt
.endc
.end
