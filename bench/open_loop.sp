* ----------------------------------------------------------------------------
* open_loop.sp   Logta with supplies and a unity differential loop
* ----------------------------------------------------------------------------
* Parameters from the deck: icm (input common mode), nsn and nsp (detector
* state for .nodeset, 0 or 1), lp.
.include circuit/core.sp
.include circuit/windet.sp
.include circuit/logta.sp

* supplies and references
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vocm   vocm   0      dc 0.84  ac 0
Vrefn  vrefn  0      0.775
Vrefp  vrefp  0      0.830
Ibias  vdd    ibias  10u
Vlp    lp     0      {lp*vdd}

* input drive
* The differential output is fed straight back to the inputs, so the DC
* loop holds in any operating-point method. The benches record the closed
* loop T and recover the open-loop gain as T / (1 - T).
Vcm    cm     0      {icm}
Vac    drive  0      dc 0  ac 1
Eloop  held   0      outp  outn  1
Einp1  inp    inp_x  drive 0  0.5
Einp2  inp_x  cm     held  0  -0.5
Einn1  inn    inn_x  drive 0  -0.5
Einn2  inn_x  cm     held  0  0.5

* device under test
Xdut   vdd vss inp inn outp outn vocm vrefn vrefp ibias lp n_sel p_sel  logta
Cloadp outp   0      1p
Cloadn outn   0      1p

* detector and select state from the sweep direction
.include bench/states.sp
