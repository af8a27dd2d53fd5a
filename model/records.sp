Logta model records
* ----------------------------------------------------------------------------
* records.sp   long input common-mode sweep and slow hand-over, model only
* ----------------------------------------------------------------------------
* The drive of open_loop.sp around the compiled model. In each mode the ac
* runs step the input common mode from 0.60 to 1.10 V in 2 mV, and the
* transient run moves it through both thresholds as a 2 kHz sine (0.68 to
* 0.92 V) under a 1 mV, 1 MHz differential signal in the unity loop.
* model/records.py places the supply and temperature after the title.
.param lp=1 icm=0.80

* supplies and references
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vocm   vocm   0      dc 0.84  ac 0
Vrefn  vrefn  0      0.775
Vrefp  vrefp  0      0.830
Ibias  vdd    ibias  10u
Vlp    lp     0      {lp*vdd}

* input drive, unity differential loop
Vcm    cm     0      dc {icm}  sin({icm} 0.12 2k)
Vac    drive  0      dc 0  ac 1  sin(0 1m 1meg)
Eloop  held   0      outp  outn  1
Einp1  inp    inp_x  drive 0  0.5
Einp2  inp_x  cm     held  0  -0.5
Einn1  inn    inn_x  drive 0  -0.5
Einn2  inn_x  cm     held  0  0.5

* model under test
.include model_instance.spice
Cloadp outp   0      1p
Cloadn outn   0      1p
.csparam rail={vdd}

.control
pre_osdi logta.osdi
set wr_singlescale
set wr_vecnames
compose levels start=0.60 stop=1.1001 step=0.002
set list = ( $&levels )
echo "" > record_points.txt
foreach mode 1 0
  let lp_level = $mode * $&rail
  alter vlp dc = $&lp_level
  let count = 0
  foreach level $list
    let count = count + 1
    alter vcm dc = $level
    ac dec 10 100 1g
    let cl = v(outp) - v(outn)
    let cl_re = real(cl)
    let cl_im = imag(cl)
    set file = "record_lp{$mode}_$&count"
    wrdata {$file}.dat cl_re cl_im
    echo "{$file}.dat $level sweep $mode" >> record_points.txt
  end

  * slow hand-over
  tran 5n 500u 0 5n
  let icm_t = (v(inp) + v(inn))/2
  let cm_out = (v(outp) + v(outn))/2 - v(vocm)
  let error = v(inp) - v(inn)
  let n_level = v(n_sel)/v(vdd)
  let p_level = v(p_sel)/v(vdd)
  wrdata record_tran_lp{$mode}.dat icm_t n_level p_level cm_out error
end
.endc
.end
