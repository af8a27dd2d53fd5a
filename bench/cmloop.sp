Logta cmloop bench
* ----------------------------------------------------------------------------
* cmloop.sp   common-mode loop gain in each selection region
* ----------------------------------------------------------------------------
* The blocks are wired as in logta and core, except that the core drains
* (drain_p, drain_n) reach the outputs through 0 V injection sources. Both
* loops close through the outputs, so a common-mode double injection there
* (Middlebrook) gives the loop gain of the two loops together.
.param lp=1 icm=0.74 nsn=0 nsp=1
.include circuit/ncore.sp
.include circuit/pcore.sp
.include circuit/ncmfb.sp
.include circuit/pcmfb.sp
.include circuit/bias.sp
.include circuit/cmp.sp
.include circuit/select.sp
.include circuit/windet.sp

* supplies and references
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vocm   vocm   0      0.84
Vrefn  vrefn  0      0.775
Vrefp  vrefp  0      0.830
Ibias  vdd    ibias  10u
Vlp    lp     0      {lp*vdd}

* input drive, unity differential loop as in the ac bench
Vcm    cm     0      {icm}
Eloop  held   0      outp  outn  1
Einp   inp    cm     held  0  -0.5
Einn   inn    cm     held  0  0.5

* amplifier with its outputs opened for injection
* The wrapper keeps the instance names of logta, so the state nodesets of the
* other benches apply here too.
.subckt logta_open vdd vss inp inn outp outn drain_p drain_n vocm vrefn vrefp ibias lp n_sel p_sel
Xbias    vdd vss ibias vocm
+        nb_tail nb_casn nb_casp nb_load nb_cmtail
+        pb_tail pb_casp pb_casn pb_load pb_dref cb_tail  bias
Xncore   vdd vss inp inn drain_p drain_n nb_tail nb_casn nb_casp nb_load cmn
+        n_en n_en_b n_full n_full_b  ncore
Xncmfb   vdd vss outp outn vocm cmn nb_cmtail nb_casp n_full n_full_b  ncmfb
Xpcore   vdd vss inp inn drain_p drain_n pb_tail pb_casp pb_casn pb_load pb_dref cmp
+        p_en p_en_b p_full p_full_b  pcore
Xpcmfb   vdd vss outp outn vocm cmp pb_tail pb_casn p_full p_full_b  pcmfb
Xwindet  vdd vss inp inn vrefn vrefp cb_tail ibias n_sel p_sel  windet
Xselect  vdd vss n_sel p_sel lp
+        n_en n_en_b n_full n_full_b p_en p_en_b p_full p_full_b  select
.ends logta_open

Xdut     vdd vss inp inn outp outn drain_p drain_n vocm vrefn vrefp ibias lp n_sel p_sel  logta_open
Cloadp   outp   0    1p
Cloadn   outn   0    1p

* common-mode injection
Vinjp    outp   drain_p  dc 0  ac 0
Vinjn    outn   drain_n  dc 0  ac 0
Iinjp    0      outp     dc 0  ac 0
Iinjn    0      outn     dc 0  ac 0

.include bench/states.sp

.control
set wr_singlescale
set wr_vecnames
save outp outn drain_p drain_n n_sel p_sel lp vdd vinjp#branch vinjn#branch
echo "" > points.txt
foreach region 1 2 3
  if $region = 1
    alterparam icm = 0.74
    alterparam nsn = 0
    alterparam nsp = 1
  end
  if $region = 2
    alterparam icm = 0.80
    alterparam nsn = 1
    alterparam nsp = 1
  end
  if $region = 3
    alterparam icm = 0.90
    alterparam nsn = 1
    alterparam nsp = 0
  end
  reset
  alter vinjp ac = 1
  alter vinjn ac = 1
  ac dec 10 100 1g
  let tv = -(v(drain_p) + v(drain_n))/(v(outp) + v(outn))
  let tv_re = real(tv)
  let tv_im = imag(tv)
  wrdata cm{$region}_v.dat tv_re tv_im
  setplot previous
  let nlev = v(n_sel)/v(vdd)
  let plev = v(p_sel)/v(vdd)
  echo "$&nlev $&plev" >> states.txt
  print v(n_sel) v(p_sel)
  let lp_high = floor(v(lp)/v(vdd) + 0.5)
  let level = (v(inp) + v(inn))/2
  set mode = "$&lp_high"
  set icm_level = "$&level"
  alter vinjp ac = 0
  alter vinjn ac = 0
  alter iinjp ac = 1
  alter iinjn ac = 1
  ac dec 10 100 1g
  let feedback = i(vinjp) + i(vinjn)
  let ti = feedback/(2 - feedback)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata cm{$region}_i.dat ti_re ti_im
  echo "cm$region $icm_level region$region $mode" >> points.txt
end
.endc
.end
