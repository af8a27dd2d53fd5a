Logta model bench, model sweep
* ----------------------------------------------------------------------------
* model_ac.sp   Verilog-A model open loop at the transistor sweep's points
* ----------------------------------------------------------------------------
* The drive of open_loop.sp around the compiled model. The instance line with
* the fitted parameters comes from the run folder, and model/bench.py places
* the supply and temperature after the title.
.param lp=1 icm=0.72

* supplies and references
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vocm   vocm   0      dc 0.84  ac 0
Vrefn  vrefn  0      0.775
Vrefp  vrefp  0      0.830
Ibias  vdd    ibias  10u
Vlp    lp     0      {lp*vdd}

* input drive, unity differential loop
Vcm    cm     0      {icm}
Vac    drive  0      dc 0  ac 1
Eloop  held   0      outp  outn  1
Einp1  inp    inp_x  drive 0  0.5
Einp2  inp_x  cm     held  0  -0.5
Einn1  inn    inn_x  drive 0  -0.5
Einn2  inn_x  cm     held  0  0.5

* model under test
.include model_instance.spice
Cloadp outp   0      1p
Cloadn outn   0      1p
.option keepopinfo

.control
pre_osdi logta.osdi
set wr_singlescale
set wr_vecnames
save outp outn n_sel p_sel vdd
echo "" > model_points.txt
echo "" > model_states.txt
let count = 0
foreach mode 1 0
  foreach level 0.72 0.76 0.80 0.86 0.92
    let count = count + 1
    alterparam lp = $mode
    alterparam icm = $level
    reset
    ac dec 10 100 1g
    let cl = v(outp) - v(outn)
    let cl_re = real(cl)
    let cl_im = imag(cl)
    set file = "model_point$&count"
    wrdata {$file}.dat cl_re cl_im
    setplot previous
    let nlev = v(n_sel)/v(vdd)
    let plev = v(p_sel)/v(vdd)
    echo "$&nlev $&plev" >> model_states.txt
    echo "{$file}.dat $level set $mode" >> model_points.txt
  end
end
.endc
.end
