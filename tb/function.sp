* dill-phasor function bench: the whole circuit, mapper co-simulated, turns the eight sector words into quarter turns
*
* Sequence (tb/cosim/function.svh): mapper reset until 0.5 ns; the two nominal entries (index 0:
* rotated carrier of quadrant -1, index 128: direct carrier, both at a = 0.5) are loaded while the
* 5 GHz clock is held; the clock starts at 1.5 ns; RSTB rises at 2.5 ns; SCLK (200 MHz) rises
* first at 3 ns; the words k*128, k = 0..7, follow one an SCLK period. Word k reaches sample_ff's
* outputs on SCLK's falling edge k + 1 (5.5 ns + 5 ns (k + 1), the mapper's two registers); its phase
* is read from 2.5 ns after that edge to the next one (phasor/post.py function).
* Prints (post): quarter_err_deg, rotation_deg (four values), power_mw, and ic_min_v, is_min_v (R6).
* The post prints nothing if the divider did not start in its defined state after RSTB (R11), or if
* any phase cannot be read.
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function.vvp"] delay=1p
.param t_ck=1.5n t_rst=2.5n range_hi=1
.include tb/harness.sp

.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(ckp) v(ckn) v(rstb) v(sclk) i(vdd) v(xdut.ic) v(xdut.is)
tran 1p 50.6n 0 4p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
let vck = v(ckp) - v(ckn)
let idd = -i(vdd)
wrdata function.dat vout vi vck v(rstb) v(sclk) idd v(xdut.ic) v(xdut.is)
.endc
