* ----------------------------------------------------------------------------
* closed_loop.sp   Logta in inverting feedback, loop factor one half
* ----------------------------------------------------------------------------
* The deck supplies vdd, vocm, vrefn, vrefp, ibias, lp and the source nodes
* src_p and src_n.
.include circuit/core.sp
.include circuit/windet.sp
.include circuit/logta.sp

* feedback network
* 200 kOhm res_high_po (w 1 um, l 615 um) and a MIM capacitor across each
* feedback resistor equal to the amplifier input capacitance, so the loop
* factor stays one half at every frequency. The input measured 0.19 to
* 0.22 pF per side at tt from 0.72 to 0.92 V (1 to 3 MHz), so cf_side is
* 10 um (0.21 pF).
XRinp   src_p  net_p  vss  sky130_fd_pr__res_high_po  w=1  l=615
XRinn   src_n  net_n  vss  sky130_fd_pr__res_high_po  w=1  l=615
XRfbp   outn   net_p  vss  sky130_fd_pr__res_high_po  w=1  l=615
XRfbn   outp   net_n  vss  sky130_fd_pr__res_high_po  w=1  l=615
XCfbp   outn   net_p  sky130_fd_pr__cap_mim_m3_1  w={cf_side}  l={cf_side}
XCfbn   outp   net_n  sky130_fd_pr__cap_mim_m3_1  w={cf_side}  l={cf_side}

* loop-gain injection, 0 V and 0 A outside the ac analysis
Vinjp   inp    net_p  dc 0  ac 0
Vinjn   inn    net_n  dc 0  ac 0
Iinjp   0      inp    dc 0  ac 0
Iinjn   0      inn    dc 0  ac 0

* device under test
Xdut    vdd vss inp inn outp outn vocm vrefn vrefp ibias lp n_sel p_sel  logta
Cloadp  outp   0      1p
Cloadn  outn   0      1p
