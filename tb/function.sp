* dill-phasor function bench: the whole circuit, mapper co-simulated, turns the eight sector words into quarter turns
*
* Sequence (tb/cosim/function.svh, tb/cosim/mapper_seq.sv): in the first 16 ps of Verilog time the
* mapper is reset, the two nominal entries (index 0: rotated carrier of quadrant -1, index 128: direct
* carrier, both at a = 0.5) are loaded and word 0 is registered, while the 5 GHz clock is held; the
* clock starts at 0.1 ns; RSTB rises at 0.7 ns, three clock periods later, after the reset chain has
* taken RSTB's low level (two CKP rising edges). SCLK (200 MHz) rises first at 0.1 ns and falls at
* 0.8 ns, so that sample_ff takes word 0 early (the operating point holds no word); from then on it
* keeps its 200 MHz grid, and the words k*128, k = 0..7, follow one an SCLK period. Word k reaches
* sample_ff's outputs on SCLK's falling edge k (about 0.95 ns, then 1.75 ns + 5 ns k); its phase is
* read over the 1.8 ns (four or five carrier periods) before the next falling edge, the last word's
* from 3.2 ns after its edge for as long, where the run ends (phasor/post.py function): 41.9 ns in
* all. Each read window must have stopped moving (its halves within 0.1 degree).
* Prints (post): quarter_err_deg, rotation_deg (four values), power_mw (over seven whole SCLK periods),
* ic_min_v, is_min_v (R6) and ic_mean_v, is_mean_v (the quad's common source over the read windows).
* The post prints nothing if the divider did not start in its defined state after RSTB (R11), or if
* any phase cannot be read.
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/function.vvp"] delay=1p
.param t_ck=0.1n t_rst=0.7n range_hi=1
.include tb/harness.sp

* 8 ps largest step (4 ps before): at tt and ss_hot the quarter error and the rotation moved by at
* most 0.01 and 0.06 deg, for 16-20 % less CPU (notes/failures.md, 'Benches cut for CI's time')
.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(ckp) v(ckn) v(rstb) v(sclk) i(vdd) v(xdut.ic) v(xdut.is)
tran 1p 41.9n 0 8p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
let vck = v(ckp) - v(ckn)
let idd = -i(vdd)
wrdata function.dat vout vi vck v(rstb) v(sclk) idd v(xdut.ic) v(xdut.is)
.endc
