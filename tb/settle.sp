* dill-phasor settle bench: two 180-degree steps, high range, timed from SCLK falling at sample_ff
*
* Sequence (tb/cosim/settle.svh): words 191, 704, 704, 192, one an SCLK period; word k reaches
* sample_ff's outputs on SCLK's falling edge k (the first at 0.95 ns, then 1.75 ns + 5 ns k; the 5 GHz
* clock starts at 0.1 ns and RSTB rises at 0.7 ns, as in tb/function.sp). The steps are 191 -> 704
* (J - 1 -> J + 512: code, ROT and both polarities change, R4) and 704 -> 192 (w -> w + 512 on one
* entry: code and ROT kept, both polarities flip). Word 2 repeats word 1: an SCLK edge that changes
* nothing (T4). A word's phase is read over the 1.8 ns before the next falling edge; every window
* must have stopped moving. The run ends just after the falling edge that follows word 3 (21.85 ns).
* settle_ns is read from SCLK's falling edge at sample_ff's clock pin to the first output crossing
* from which every later one, up to the next falling edge, is within 1 degree of the new word's
* settled phase; the bench prints no figure if the output moves before that edge (R2).
* edge_kick_deg: the largest excursion of the output phase, over every crossing from the same-word
* edge to the next edge, from the phase read before it.
* Prints (post: phasor/post.py settle): settle_ns twice, edge_kick_deg (and edge_kick_at_ns, when
* after the edge), and the delays from SCLK falling to DS7 and to SGIL crossing mid-swing
* (ds7_delay_ps, sgil_delay_ps), the R2 probe.
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/settle.vvp"] delay=1p
.param t_ck=0.1n t_rst=0.7n range_hi=1
.include tb/harness.sp

* 8 ps largest step (4 ps before): at ss_hot settle_ns moved by under 1 ps and edge_kick_deg from
* 0.049 to 0.040, for 22 % less CPU (notes/failures.md, 'Benches cut for CI's time')
.control
save v(op) v(on) v(xdut.xlo.dip) v(xdut.xlo.din) v(sclk) v(xdut.ds7) v(xdut.sgil) v(xdut.vsw)
tran 1p 21.85n 0 8p
let vout = v(op) - v(on)
let vi = v(xdut.xlo.dip) - v(xdut.xlo.din)
wrdata settle.dat vout vi v(sclk) v(xdut.ds7) v(xdut.sgil) v(xdut.vsw)
.endc
