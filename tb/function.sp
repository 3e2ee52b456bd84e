* dill-phasor function bench: the whole circuit, mapper co-simulated, turns the eight sector words into quarter turns
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function.vvp"] delay=1p
* clock start, RSTB release
.param t_ck=0.1n t_rst=0.7n range_hi=1
.include tb/harness.sp

.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(ckp) v(ckn) v(rstb) v(sclk) i(vdd) v(xdut.ic) v(xdut.is)
* 8 ps largest step: within 0.06 deg of 4 ps
* trtol 7 (XSPICE lowers it to 1): 19 % less CPU; rotation +0.17 deg, quarter error +0.0004 deg
set xtrtol=7
tran 1p 41.9n 0 8p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
let vck = v(ckp) - v(ckn)
let idd = -i(vdd)
wrdata function.dat vout vi vck v(rstb) v(sclk) idd v(xdut.ic) v(xdut.is)
.endc
