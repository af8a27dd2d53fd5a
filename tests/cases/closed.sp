* unity feedback around the two-pole gain, closed-loop ratio out
.param gain=1000 p1=10k p2=50meg
Vin  in 0 dc 0 ac 1
E0   x  0 in d 1
E1   a  0 x  0 {gain}
R1   a  b 1k
C1   b  0 {1/(6.283185307179586*1k*p1)}
E2   c  0 b  0 1
R2   c  d 1k
C2   d  0 {1/(6.283185307179586*1k*p2)}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 10g
let cl_re = real(v(d))
let cl_im = imag(v(d))
wrdata closed.dat cl_re cl_im
.endc
.end
