* dill-phasor settle bench: two 180-degree steps, high range, timed from SCLK falling at sample_ff
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/settle.vvp"] delay=1p
* clock start, RSTB release
.param t_ck=0.1n t_rst=0.7n range_hi=1
.include tb/harness.sp

.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(sclk) v(xdut.ds7) v(xdut.sgil) v(xdut.vsw)
* 8 ps largest step: settle_ns within 1 ps of 4 ps
tran 1p 21.85n 0 8p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
wrdata settle.dat vout vi v(sclk) v(xdut.ds7) v(xdut.sgil) v(xdut.vsw)
.endc
