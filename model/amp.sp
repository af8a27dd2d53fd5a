Logta model bench, transistor sweep
* ----------------------------------------------------------------------------
* amp.sp   whole amplifier open loop at the model's points
* ----------------------------------------------------------------------------
* The ac bench's set-up at five input common-mode points, each clear of the
* thresholds' hysteresis bands, so each point's detector state follows from
* its level alone. LP high first, then LP low. model/bench.py places the kit
* header and the cells after the title.
.param lp=1 icm=0.72 nsn=0 nsp=1
.include bench/open_loop.sp

.control
set wr_singlescale
set wr_vecnames
save outp outn n_sel p_sel lp vdd
echo "" > points.txt
echo "" > states.txt
let count = 0
foreach mode 1 0
  foreach level 0.72 0.76 0.80 0.86 0.92
    let count = count + 1
    set state_n = 0
    set state_p = 1
    if $level > 0.785
      set state_n = 1
    end
    if $level > 0.840
      set state_p = 0
    end
    alterparam lp = $mode
    alterparam icm = $level
    alterparam nsn = $state_n
    alterparam nsp = $state_p
    reset
    ac dec 10 100 1g
    let cl = v(outp) - v(outn)
    let cl_re = real(cl)
    let cl_im = imag(cl)
    set file = "amp_point$&count"
    wrdata {$file}.dat cl_re cl_im

    * state at the ac analysis's own operating point
    setplot previous
    let nlev = v(n_sel)/v(vdd)
    let plev = v(p_sel)/v(vdd)
    echo "$&nlev $&plev" >> states.txt
    echo "{$file}.dat $level set $mode" >> points.txt
  end
end
.endc
.end
