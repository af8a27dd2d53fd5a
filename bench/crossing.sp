Logta crossing bench
* ----------------------------------------------------------------------------
* crossing.sp   slow threshold crossings from a settled state
* ----------------------------------------------------------------------------
* The function bench without its power-up and its fast parts, for the
* mismatch runs. The transient starts from the operating point at 0.66 V
* source common mode, just below the window, and the source sweeps 0.66 to
* 0.88 V and back at 10 mV/us, first with LP high and then with LP low. LP
* falls below the window, where it selects nothing. The 20 mV square wave
* toggles every 2 us on odd microseconds.
.param lp=1 nsn=0 nsp=1
.include bench/function_setup.sp

* supplies and references
Vdd     vdd    0      {vdd}
Vocm    vocm   0      0.84
Vrefn   vrefn  0      0.775
Vrefp   vrefp  0      0.830
Ibias   vdd    ibias  10u
Vlp     lp     0      pwl(0 {vdd} 48u {vdd} 48.01u 0)

* source: LP high sweeps 3..47 us, LP low sweeps 49..93 us
Vscm    scm    0      pwl(0 0.66 3u 0.66 25u 0.88 47u 0.66 49u 0.66 71u 0.88 93u 0.66 93.5u 0.66)
Vsd     sd     0      pulse(-0.01 0.01 1u 40n 40n 1.96u 4u)

.include bench/states.sp

* The DC operating point fails gmin and source stepping on the extracted
* core, after which ngspice falls back to a transient op anyway. The DC
* passes are skipped, and the transient op runs 3 us from the states of
* states.sp. The supply current then moves by 0.2 uA and the output common
* mode by 0.05 mV before the first sweep (tt). Without a DC solution the
* run can use KLU.
.option klu

* The square wave's 40 ns edges and the 40 ns largest time step take 23 %
* of the solver iterations off against the function bench's 2 ns and
* 20 ns. They moved no count, every handover_step_mv by less than 0.002 mV
* and handover_cm by at most 1.4 mV (signoff sim crossing, tt, extracted,
* circuit of d0effb7).
.control
set wr_singlescale
set wr_vecnames
optran 0 0 0 100n 3u 0
save inp inn outp outn src_p src_n n_sel p_sel vdd vdd#branch xdut.n_en xdut.n_full xdut.p_en xdut.p_full
tran 5n 93.5u 0 40n
let n_en = v(xdut.n_en)
let n_full = v(xdut.n_full)
let p_en = v(xdut.p_en)
let p_full = v(xdut.p_full)
let supply = -vdd#branch
wrdata function.dat v(inp) v(inn) v(outp) v(outn) v(src_p) v(src_n) v(n_sel) v(p_sel) n_en n_full p_en p_full supply v(vdd)
echo "lp_high_up   1 0       25e-6" > segments.txt
echo "lp_high_down 1 25e-6   47.5e-6" >> segments.txt
echo "lp_low_up    0 48.5e-6 71e-6" >> segments.txt
echo "lp_low_down  0 71e-6   93e-6" >> segments.txt
echo "1e-6 2e-6" > square_wave.txt
.endc
.end
