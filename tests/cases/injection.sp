* loop broken at a loaded node, voltage and current injection
* Forward path: gate node g (capacitance cg) drives an inverting gain with
* one pole. Feedback: rf from the output to x, rs from x to ground.
.param gain=300 p1=200k cg=1p rf=100k rs=100k
E1    a   0   0 g {gain}
R1    a   b   1k
C1    b   0   {1/(6.283185307179586*1k*p1)}
E2    o   0   b 0 1
Rf    o   x   {rf}
Rs    x   0   {rs}
Cg    g   0   {cg}
Vinj  g   x   dc 0 ac 1
Iinj  0   g   dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 10g
let tv = -v(x)/v(g)
let tv_re = real(tv)
let tv_im = imag(tv)
wrdata loop_v.dat tv_re tv_im
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 10g
* current into the feedback side over current into the gate side
let ti = i(vinj)/(1 - i(vinj))
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_i.dat ti_re ti_im
.endc
.end
