* dill-phasor carrier-state bench: the output phase of the eight carrier states at the limiter output
*
* Circuit, as in the top (cells/dill_phasor.sp) with the DAC and sample_ff replaced by bench parts:
* bias (VBN for the CML tails, VB for the sink, VSW for its steering gates, high range) -> lo_gen ->
* quad -> limiter -> the PA driver's input (tb/pa_load.sp) with 20 fF of wire a side.
* Sources (architecture, "Benches"): the 5 GHz clock of tb/harness.sp (0.3 V p-p a side about 0.75 V,
* 25 ps edges, 50 ohm a side; its duty is the parameter ck_duty, the high time at the differential
* crossing over the period); RSTB and the selects ROTL/ROTLB, SGIL/SGILB, SGQL/SGQLB from PWL sources
* (20 ps edges) through 1 kohm each, about a kit buffer's output resistance (each complement from a
* source of its own, fed the complementary level, so that true and complement switch together),
* with the top's 30 fF select-wire loads: 40-70 ps edges at lo_gen's pins.
* DAC stand-in: the full scale of the high range (255 units) as one sink of the units' total size
* on bias's VB, and one steering pair of the units' total size whose gates swing 0..VSW (driven as
* sample_ff drives the array's gates). It sends all 2 mA to IC (code 255: the I carrier alone) or
* to IS (code 0: the Q carrier alone), with the array's bus wire on IC and IS.
*
* Windows. The carrier that carries no current still toggles its switch pair, and its feedthrough
* moves the output by degrees with that carrier's polarity (1.6 deg at tt), so each of the eight
* carrier states (I and Q, direct and rotated, each polarity) is run twice, with the idle carrier in
* each polarity: 16 windows, each holding one combination of the sink's side, ROT, SGI and SGQ, in a
* Gray order (one line changes at each boundary bk; the sink's side once, at b8):
*   window  1 2 3 4 5 6 7 8 | 9 10 11 12 13 14 15 16
*   sink    I I I I I I I I | Q  Q  Q  Q  Q  Q  Q  Q
*   ROT     0 0 0 0 1 1 1 1 | 1  1  1  1  0  0  0  0
*   SGI     0 0 1 1 1 1 0 0 | 0  0  1  1  1  1  0  0
*   SGQ     0 1 1 0 0 1 1 0 | 0  1  1  0  0  1  1  0
* A window's pair of lines (SGI, SGQ) is a carrier quadrant's (0,0) (1,0) (1,1) (0,1), so the I and
* the Q window of one quadrant are that quadrant's two curve ends, with its own feedthrough.
* phasor/carrier.py finds the boundaries on the lines at lo_gen's pins and the sink's gates, reads
* each window's last four carrier periods (ending 0.25 ns before its boundary) and refuses any
* window that has not settled. Timing, from runs at ss_hot and ss_cold (notes/failures.md): after a
* select the output comes within 0.05 deg of its final phase in 1.1-2.6 ns (first rebuild of
* lo_gen) and 1.2-2.1 ns (retimed lo_gen, ss_hot), where a 3.6 ns window was refused once (halves
* 0.104 deg apart) and 4.4 ns ones read within 0.044 deg of each other: 4.0 ns a window; the first
* window settles about 2 ns after the divider's first edge (1.5 ns); the sink's switch (both
* steering gates and the full scale) needs a window of 5.4 ns or more (6.0 here).
* Writes carrier.dat: OP-ON, XP-XN, the divider's I (dip-din) and Q (dqp-dqn), ROTL, SGIL, SGQL and
* the sink's two steering gates. Prints (post, python3 -m phasor.carrier bench): the eight states'
* phases, the terms derived from them and the junction steps they add.

.param ck_duty=0.5
* RSTB's PWL starts at 470 ps and crosses mid-level at lo_gen's pin about 510 ps, about 100 ps after
* the CKP rising crossing at 412.5 ps (cells/lo_gen.sp: the divider's count holds for ~+/-50 ps
* about 90 ps)
.param t_rst=0.47n
* boundaries: window k (1..16) ends at bk; the window after the sink's switch (b8) is t_sink longer
.param t_first=5.0n t_win=4.0n t_sink=2.0n
.param b1={t_first} b2={t_first + t_win} b3={t_first + 2 * t_win} b4={t_first + 3 * t_win}
.param b5={t_first + 4 * t_win} b6={t_first + 5 * t_win} b7={t_first + 6 * t_win}
.param b8={t_first + 7 * t_win} b9={t_first + 8 * t_win + t_sink} b10={t_first + 9 * t_win + t_sink}
.param b11={t_first + 10 * t_win + t_sink} b12={t_first + 11 * t_win + t_sink}
.param b13={t_first + 12 * t_win + t_sink} b14={t_first + 13 * t_win + t_sink}
.param b15={t_first + 14 * t_win + t_sink} b16={t_first + 15 * t_win + t_sink}
.param t_stop={b16 + 0.45n}
.param t_edge=20p

.include tb/pa_load.sp

* supplies: the analog core alone on vdd; bench logic on vddd; the PA driver on vddpa
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vddpa vddpa 0 {vdd}

* 5 GHz clock, as tb/harness.sp (0.6..0.9 V a side, 25 ps edges, 50 ohm; CKP rising crossings at
* 12.5 ps + k 200 ps), but standing at its crossing (0.75 V both sides) at the operating point: with
* the clock held at CKP low, half of lo_gen's CML latches (the divider's master and two reset
* retimers) hold, so the DC solution is bistable in three places, and 2 of 20 seeds at tt lost their
* operating point (notes/failures.md); at the crossing every latch is half open and the solution
* is unique. The repeated part (r=25p) is one period from the first edge's top.
vckp ckp_s 0 pwl(0 0.75 12.5p 0.75 25p 0.9 {ck_duty * 200p} 0.9 {ck_duty * 200p + 25p} 0.6 200p 0.6 225p 0.9) r=25p
vckn ckn_s 0 pwl(0 0.75 12.5p 0.75 25p 0.6 {ck_duty * 200p} 0.6 {ck_duty * 200p + 25p} 0.9 200p 0.9 225p 0.6) r=25p
rckp ckp_s ckp 50
rckn ckn_s ckn 50

* RSTB and RANGE (high range) through 1 kohm each: the select lines' source impedance, so that the
* bench's CMOS lines cost no devices (eight kit buffers were a fifth of the bench's devices; R5)
vrstb rstb_s 0 pwl(0 0 {t_rst} 0 {t_rst + 50p} {vdd})
rbrstb rstb_s rstb 1k
vrange range_s 0 {vdd}
rbrange range_s range 1k

* selects, each with its complement from a complementary source
vrot rot_s 0 pwl(0 0 {b4} 0 {b4 + t_edge} {vdd} {b12} {vdd} {b12 + t_edge} 0)
vrotb rotb_s 0 pwl(0 {vdd} {b4} {vdd} {b4 + t_edge} 0 {b12} 0 {b12 + t_edge} {vdd})
vsgi sgi_s 0 pwl(0 0 {b2} 0 {b2 + t_edge} {vdd} {b6} {vdd} {b6 + t_edge} 0 {b10} 0 {b10 + t_edge} {vdd} {b14} {vdd} {b14 + t_edge} 0)
vsgib sgib_s 0 pwl(0 {vdd} {b2} {vdd} {b2 + t_edge} 0 {b6} 0 {b6 + t_edge} {vdd} {b10} {vdd} {b10 + t_edge} 0 {b14} 0 {b14 + t_edge} {vdd})
vsgq sgq_s 0 pwl(0 0 {b1} 0 {b1 + t_edge} {vdd} {b3} {vdd} {b3 + t_edge} 0 {b5} 0 {b5 + t_edge} {vdd} {b7} {vdd} {b7 + t_edge} 0 {b9} 0 {b9 + t_edge} {vdd} {b11} {vdd} {b11 + t_edge} 0 {b13} 0 {b13 + t_edge} {vdd} {b15} {vdd} {b15 + t_edge} 0)
vsgqb sgqb_s 0 pwl(0 {vdd} {b1} {vdd} {b1 + t_edge} 0 {b3} 0 {b3 + t_edge} {vdd} {b5} {vdd} {b5 + t_edge} 0 {b7} 0 {b7 + t_edge} {vdd} {b9} {vdd} {b9 + t_edge} 0 {b11} 0 {b11 + t_edge} {vdd} {b13} {vdd} {b13 + t_edge} 0 {b15} 0 {b15 + t_edge} {vdd})
rbrot rot_s rotl 1k
rbrotb rotb_s rotlb 1k
rbsgi sgi_s sgil 1k
rbsgib sgib_s sgilb 1k
rbsgq sgq_s sgql 1k
rbsgqb sgqb_s sgqlb 1k
* select-wire loads of the top (sample_ff -> lo_gen, about 300 um)
xwrot rotl 0 cparasitic c=30f
xwrotb rotlb 0 cparasitic c=30f
xwsgi sgil 0 cparasitic c=30f
xwsgib sgilb 0 cparasitic c=30f
xwsgq sgql 0 cparasitic c=30f
xwsgqb sgqlb 0 cparasitic c=30f

* the blocks
xbias range vb vsw vbn vdd 0 bias
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
xquad ic is loip loin loqp loqn xp xn vdd 0 quad
xlim xp xn vbn op on vdd 0 limiter

* DAC stand-in at code 255 (IC) or code 0 (IS). Sink: 255 units of dac_array's sink (w=40u l=10u
* ng=4 each) as one device, so VB carries the array's gate load (cells/bias.sp sizes its filter
* for it) and the full scale follows the reference as the array's does. Steering: 255 units'
* switches (2.88u/0.13u ng=2 each) per side as one device, gates at VSW (on) or 0 (off), so the
* sink's drain sits where the array's do and the switches stay cascodes.
xsink ns vb 0 0 sg13_lv_nmos w=10200u l=10u ng=1020
xswi ic seli ns 0 sg13_lv_nmos w=734.4u l=0.13u ng=510
xswq is selq ns 0 sg13_lv_nmos w=734.4u l=0.13u ng=510
* IC, IS bus wire of the array (tb/blocks/dac_cap_tb.sp: 0.18 pF a bus, 0.71 pF in all with the
* switch drains at code 128)
xwic ic 0 cparasitic c=180f
xwis is 0 cparasitic c=180f
* Steering-gate drivers, as sample_ff's: an NMOS follower from the supply, pulsed, makes the rising
* edge, a PMOS from VSW finishes it and holds the gate at VSW, an NMOS pulls it to 0; the bench
* sources reach them through kit buffers. Charging a ~0.6 pF gate from VSW itself drooped VSW by
* 30-40 mV for ns, which moved the sink's drain and, through its gate-drain capacitance, VB and the
* full scale (notes/failures.md). Make before break: the IS switch turns on at b8, the IC switch
* turns off t_mbb later, so the sink's drain never collapses.
.subckt tb_swdrv P ENB G VSW VDD
* follower: on for the pulse P only, it lifts G to about VDD - VTH (0.6-0.8 V, just under VSW)
xfn VDD P G 0 sg13_lv_nmos w=20u l=0.13u ng=4
* PMOS finish to VSW and hold (fingers <= 5 um: wide PMOS fingers lose their current in the model)
xpp G ENB VSW VSW sg13_lv_pmos w=20u l=0.13u ng=4
* pull-down
xdn G ENB 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
.ends tb_swdrv
.param t_mbb=0.15n t_pulse=0.5n
* IC's gate: held (ENB low) until b8 + t_mbb, then pulled down; its pulse source stays low
vseli selib_s 0 pwl(0 0 {b8 + t_mbb} 0 {b8 + t_mbb + t_edge} {vdd})
vpi pi_s 0 0
* IS's gate: pulsed up at b8 and held from then on
vselq selqb_s 0 pwl(0 {vdd} {b8} {vdd} {b8 + t_edge} 0)
vpq pq_s 0 pwl(0 0 {b8} 0 {b8 + t_edge} {vdd} {b8 + t_pulse} {vdd} {b8 + t_pulse + t_edge} 0)
xbseli enib selib_s vddd 0 sg13g2_buf_4
xbpi pi pi_s vddd 0 sg13g2_buf_4
xbselq enqb selqb_s vddd 0 sg13g2_buf_4
xbpq pq pq_s vddd 0 sg13g2_buf_4
xdseli pi enib seli vsw vddd tb_swdrv
xdselq pq enqb selq vsw vddd tb_swdrv

* the load: the PA driver's input pair and 20 fF of wire a side
xpa op on vddpa 0 pa_load
xwop op 0 cparasitic c=20f
xwon on 0 cparasitic c=20f

* First guesses for the operating point: VB as tb/harness.sp (Newton can miss it under mismatch);
* the divider's nets in the state reset gives them (I = 1, Q = 0: VDD and VDD - 0.5 V); IS, which
* floats (no current, its switch off).
.nodeset v(vb)=0.27 v(xbias.vbx)=0.27
.nodeset v(xlo.dip)=1.2 v(xlo.din)=0.7 v(xlo.dqp)=0.7 v(xlo.dqn)=1.2 v(is)=1.1

* 8 ps largest step (4 ps before): at tt the quadrature read 0.0652 against 0.0655 deg, theta_rot
* 45.95 against 45.87 deg, the duty terms within 0.003 deg, for 38 % less CPU
.tran 1p {t_stop} 0 8p
.control
save v(op) v(on) v(xp) v(xn) v(xlo.dip) v(xlo.din) v(xlo.dqp) v(xlo.dqn) v(rotl) v(sgil) v(sgql) v(seli) v(selq)
run
let vout = v(op) - v(on)
let vx = v(xp) - v(xn)
let vi = v(xlo.dip) - v(xlo.din)
let vq = v(xlo.dqp) - v(xlo.dqn)
wrdata carrier.dat vout vx vi vq v(rotl) v(sgil) v(sgql) v(seli) v(selq)
.endc
.end
