Logta control logic bench
* ----------------------------------------------------------------------------
* logic.sp   logta_ctrl around the amplifier model in d_cosim
* ----------------------------------------------------------------------------
* Run in a folder that holds logic.vvp (bench/logic_cosim.sv with
* rtl/logta_ctrl.sv, from iverilog -g2012) and logta.osdi (model/logta.va).
* The source common mode sweeps 0.60 to 1.00 V and back twice in 8 us,
* then 66 times at 1 us a sweep, so that the hand-over count saturates.

* ============================================================================
* Amplifier model in inverting feedback
* ============================================================================
.model amplifier logta

* Gear integration, because under the trapezoidal rule the time step fell
* to about 30 ps from 0.84 us on and the run did not end in 20 minutes.
.option method=gear

Vdd     vdd     0  1.8
Vocm    vocm    0  0.84
Vrefn   vrefn   0  0.775
Vrefp   vrefp   0  0.830
Ibias   vdd     ibias  10u

Namp    vdd 0 inp inn outp outn vocm vrefn vrefp ibias lp sel_n sel_p  amplifier

Rinp    scm     inp    200k
Rinn    scm     inn    200k
Rfbp    outn    inp    200k
Rfbn    outp    inn    200k
Cfbp    outn    inp    0.2p
Cfbn    outp    inn    0.2p
Cloadp  outp    0      1p
Cloadn  outn    0      1p

* source common mode, slow sweeps plus 66 fast ones from 10 us
Vslow   scm     fast   pwl(0 0.60 1u 0.60 3u 1.00 5u 0.60 7u 1.00 9u 0.60 78u 0.60 80u 1.00)
Vfast   fast    0      pulse(0 0.40 10u 0.4995u 0.4995u 1n 1u 66)

* ============================================================================
* Control logic
* ============================================================================
* clk rises through 0.9 V at 10.1 ns + k x 20 ns. Writes and the clear
* change 5 ns after a falling edge, so each is taken by one rising edge:
* LP is written low at 310 ns and high at 510 ns, and the count is
* cleared at 77.01 us.
Vclk    clk     0  pulse(0 1.8 10n 0.2n 0.2n 9.8n 20n)
Vrst    rst_n   0  pwl(0 0 103n 0 103.2n 1.8)
Vwr     lp_wr   0  pwl(0 0 305n 0 305.2n 1.8 325n 1.8 325.2n 0 505n 0 505.2n 1.8 525n 1.8 525.2n 0)
Vin     lp_in   0  pwl(0 0 400n 0 400.2n 1.8)
Vclr    clear   0  pwl(0 0 77.005u 0 77.0052u 1.8 77.025u 1.8 77.0252u 0)

Ain     [clk rst_n lp_wr lp_in clear sel_n sel_p]
+       [d_clk d_rst_n d_lp_wr d_lp_in d_clear d_sel_n d_sel_p]  to_logic
Actrl   [d_clk d_rst_n d_lp_wr d_lp_in d_clear d_sel_n d_sel_p]
+       [d_lp d_status_n d_status_p d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]  control
Aout    [d_lp d_status_n d_status_p d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+       [lp status_n status_p c7 c6 c5 c4 c3 c2 c1 c0]  to_analog

.model to_logic  adc_bridge  in_low=0.9 in_high=0.9
.model to_analog dac_bridge  out_low=0 out_high=1.8
.model control   d_cosim     simulation="ivlng" sim_args=["logic.vvp"]

Bcount  count   0  v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)) / 1.8

.control
pre_osdi logta.osdi
set num_threads=1
save clk sel_n sel_p status_n status_p lp count
tran 2n 81u 0 5n

let failures = 0

* LP at the amplifier pin
compose lp_times  values 90n 250n 450n 650n
compose lp_wanted values 1   1    0    1
let i = 0
while i lt length(lp_times)
  let when = lp_times[i]
  let wanted = 1.8 * lp_wanted[i]
  let level = -1
  meas tran level find v(lp) at=$&when
  if abs(level - wanted) gt 0.18
    echo "# lp is $&level V at $&when s, wanted $&wanted V"
    let failures = failures + 1
  end
  let i = i + 1
end

* Status two clocks behind each selection edge of the slow sweeps
foreach side n p
  let k = 1
  while k le 4
    let edge = -1
    let seen = -1
    meas tran edge when v(sel_$side)=0.9 cross=$&k from=1u to=9.5u
    meas tran seen when v(status_$side)=0.9 cross=$&k from=1u to=9.6u
    let clocks = floor((seen - 10.1n) / 20n) - floor((edge - 10.1n) / 20n)
    if edge lt 0 or seen lt 0 or clocks ne 2
      echo "# status_$side edge $&k: selection at $&edge s, status at $&seen s, $&clocks clocks"
      let failures = failures + 1
    else
      echo "# status_$side edge $&k: 2 clocks"
    end
    let k = k + 1
  end
end

* Status edges against selection edges over the whole run
let points = length(time)
let later = time[1, points - 1]
let after_reset = later gt 300n
foreach side n p
  let above = v(sel_$side) gt 0.9
  let edges = mean(abs(above[1, points - 1] - above[0, points - 2]) * after_reset) * (points - 1)
  let above = v(status_$side) gt 0.9
  let followed = mean(abs(above[1, points - 1] - above[0, points - 2]) * after_reset) * (points - 1)
  echo "# sel_$side: $&edges edges, status_$side: $&followed"
  if abs(edges - followed) gt 0.5
    let failures = failures + 1
  end
end

* Hand-over count against region changes since reset or clear
let above_n = v(sel_n) gt 0.9
let above_p = v(sel_p) gt 0.9
let changes = abs(above_n[1, points - 1] - above_n[0, points - 2]) + abs(above_p[1, points - 1] - above_p[0, points - 2])
compose count_times  values 9.5u 50u 76.5u 77.5u  80.5u
compose count_starts values 0    0   0     77.01u 77.01u
let i = 0
while i lt length(count_times)
  let when = count_times[i]
  let start = count_starts[i]
  let wanted = mean(changes * (later gt start) * (later le when)) * (points - 1)
  if wanted gt 255
    let wanted = 255
  end
  let found = -1
  meas tran found find v(count) at=$&when
  if abs(found - wanted) gt 0.5
    echo "# count is $&found at $&when s, wanted $&wanted"
    let failures = failures + 1
  else
    echo "# count $&found at $&when s"
  end
  let i = i + 1
end

echo "failures = $&failures"
.endc
.end
