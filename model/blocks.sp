Logta model block bench
* ----------------------------------------------------------------------------
* blocks.sp   each core and its CMFB alone, for the model fit
* ----------------------------------------------------------------------------
* The NMOS and PMOS cores are wired apart, each with its own inputs, outputs
* and CMFB, so every analysis measures both at once. The outputs are held at
* vocm. The inputs sit at the window centre with the a segments alone and
* with both, then at each core's far end (0.92 V for the NMOS core, 0.72 V
* for the PMOS core) with both. In each state the first ac run drives the
* inputs differentially and the outputs in common mode, and the second
* drives the outputs differentially. A symmetric core keeps the two modes
* apart, so the first run gives gm and the common-mode loop and the second
* the differential output admittance. model/bench.py places the kit header
* and the cells after the title.
.param icm=0.80 vout=0.84

* supplies and references
Vdd      vdd      0    {vdd}
Vss      vss      0    0
Vocm     vocm     0    0.84
Ibias    vdd      ibias  10u

* enable lines, a segments first
Vnen     n_en     0    {vdd}
Vnenb    n_en_b   0    0
Vnfull   n_full   0    0
Vnfullb  n_full_b 0    {vdd}
Vpen     p_en     0    {vdd}
Vpenb    p_en_b   0    0
Vpfull   p_full   0    0
Vpfullb  p_full_b 0    {vdd}

* drives
Vinp_n   inp_n    0    dc {icm}   ac 0.5
Vinn_n   inn_n    0    dc {icm}   ac -0.5
Voutp_n  outp_n   0    dc {vout}  ac 1
Voutn_n  outn_n   0    dc {vout}  ac 1
Vinp_p   inp_p    0    dc {icm}   ac 0.5
Vinn_p   inn_p    0    dc {icm}   ac -0.5
Voutp_p  outp_p   0    dc {vout}  ac 1
Voutn_p  outn_p   0    dc {vout}  ac 1

* blocks
Xbias    vdd vss ibias vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_dref cb_tail  bias
Xncore   vdd vss inp_n inn_n outp_n outn_n nb_tail nb_casn nb_casp nb_load cmn
+        n_en n_en_b n_full n_full_b  ncore
Xncmfb   vdd vss outp_n outn_n vocm cmn nb_cmtail nb_casp n_full n_full_b  ncmfb
Xpcore   vdd vss inp_p inn_p outp_p outn_p pb_tail pb_casp pb_casn pb_load pb_dref cmp
+        p_en p_en_b p_full p_full_b  pcore
Xpcmfb   vdd vss outp_p outn_p vocm cmp pb_tail pb_casn p_full p_full_b  pcmfb

* As in the open-loop benches, off segments get a defined level and the
* plain Newton pass that always fails here is skipped. KLU takes about a
* quarter off the operating points of the extracted core.
.option rshunt=1e12
.option noopiter
.option keepopinfo
.option klu

.csparam far_n=0.92 far_p=0.72

.control
set wr_singlescale
set wr_vecnames
echo "" > block_dc.txt
foreach state 1 2 3
  set name = a
  if $state = 2
    set name = full
    alter vnfull dc = $rail
    alter vnfullb dc = 0
    alter vpfull dc = $rail
    alter vpfullb dc = 0
  end
  if $state = 3
    set name = far
    alter vinp_n dc = $&far_n
    alter vinn_n dc = $&far_n
    alter vinp_p dc = $&far_p
    alter vinn_p dc = $&far_p
  end

  * inputs differential, outputs in common mode
  foreach side n p
    alter vinp_{$side} ac = 0.5
    alter vinn_{$side} ac = -0.5
    alter voutp_{$side} ac = 1
    alter voutn_{$side} ac = 1
  end
  ac dec 20 100 1g
  foreach side n p
    let outp_{$side}_re = real(i(voutp_{$side}))
    let outp_{$side}_im = imag(i(voutp_{$side}))
    let outn_{$side}_re = real(i(voutn_{$side}))
    let outn_{$side}_im = imag(i(voutn_{$side}))
  end
  wrdata block_{$name}_in.dat outp_n_re outp_n_im outn_n_re outn_n_im outp_p_re outp_p_im outn_p_re outn_p_im

  * input common mode, output common mode against vocm, and the current
  * each output sources
  setplot previous
  let rail_level = v(vdd)
  set rail = "$&rail_level"
  let icm_n = (v(inp_n) + v(inn_n))/2
  let icm_p = (v(inp_p) + v(inn_p))/2
  let offset_n = (v(outp_n) + v(outn_n))/2 - v(vocm)
  let offset_p = (v(outp_p) + v(outn_p))/2 - v(vocm)
  let source_pn = i(voutp_n)
  let source_nn = i(voutn_n)
  let source_pp = i(voutp_p)
  let source_np = i(voutn_p)
  echo "$name n $&icm_n $&offset_n $&source_pn $&source_nn" >> block_dc.txt
  echo "$name p $&icm_p $&offset_p $&source_pp $&source_np" >> block_dc.txt

  * outputs differential
  foreach side n p
    alter vinp_{$side} ac = 0
    alter vinn_{$side} ac = 0
    alter voutp_{$side} ac = 0.5
    alter voutn_{$side} ac = -0.5
  end
  ac dec 20 100 1g
  foreach side n p
    let outp_{$side}_re = real(i(voutp_{$side}))
    let outp_{$side}_im = imag(i(voutp_{$side}))
    let outn_{$side}_re = real(i(voutn_{$side}))
    let outn_{$side}_im = imag(i(voutn_{$side}))
  end
  wrdata block_{$name}_out.dat outp_n_re outp_n_im outn_n_re outn_n_im outp_p_re outp_p_im outn_p_re outn_p_im
end
.endc
.end
