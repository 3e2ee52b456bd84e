* dill-phasor drift run: one word held for 42 ns, the slow nodes probed
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/drift.vvp"] delay=1p
* clock start, RSTB release
.param t_ck=0.1n t_rst=0.7n range_hi=1
.include tb/harness.sp

.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(sclk) v(xdut.vb) v(xdut.vsw) v(xdut.vbn)
+ v(xdut.xlo.vbl) v(xdut.ic) v(xdut.is) v(xdut.xp) v(xdut.xn) v(xdut.xbias.vbx) i(vdd)
+ v(xdut.xlo.xvi.t) v(xdut.xlo.xti.t) v(xdut.xlo.xdi.t) v(xdut.xlim.t1) v(xdut.ds7) v(xdut.dsb7)
tran 1p 41.9n 0 8p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
let idd = -i(vdd)
wrdata drift.dat vout vi v(sclk) v(xdut.vb) v(xdut.vsw) v(xdut.vbn) v(xdut.xlo.vbl) v(xdut.ic) v(xdut.is) v(xdut.xp) v(xdut.xn) v(xdut.xbias.vbx) idd v(xdut.xlo.xvi.t) v(xdut.xlo.xti.t) v(xdut.xlo.xdi.t) v(xdut.xlim.t1) v(xdut.ds7) v(xdut.dsb7)
.endc
