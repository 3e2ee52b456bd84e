* sample_ff: the DAC code and carrier selects of dill-phasor, captured on SCLK falling, with the
* steering-gate drivers.
*
* Ports: SCLK (CMOS 200 MHz, through a kit buffer), D7..D0 ROT SGI SGQ (from the mapper's kit buffers,
* changing on SCLK rising: 2.5 ns of setup and hold to the falling edge), DS7..DS0 DSB7..DSB0 (steering
* gates, 0..VSW), ROTL ROTLB SGIL SGILB SGQL SGQLB (lo_gen's selects, 0..VDD), VSW, VDD, VSS.
*
* Eleven master-slave flip-flops (master transparent while SCLK is high, slave while it is low: the
* outputs move only after SCLK falls) on one clock tree: SCLK -> nck -> ck, 11 loads on each line;
* the slaves' PMOS take SCLK itself. Each flip-flop's slave is written from both sides at once, so
* Q and QB move together. For DS/DSB the driver (sff_sdrv) rises through an NMOS follower from a
* rail vpu pulsed to VDD for ~0.8 ns after SCLK falls when the code changes (VSW otherwise) and
* settles at VSW through a PMOS from the VSW rail; its pull-down is
* enabled by the complementary line, so that DS and DSB cross high and a steering pair is never both
* off (make before break). Widths scale with each line's load (2^k gates of ~0.8 fF plus the wire
* estimated in cells/dac_array.py). Each select line is one inverter on VDD (sff_cdrv) from the
* opposite flip-flop output, into lo_gen's select switches.
*
* Sizes from tables/mos_tt.csv and tables/inv_tt.csv; all devices L = 0.13 um except the keepers,
* the pulse delay and the VSW capacitor. Timing and the reasons for the change detector, the select
* path and the VSW capacitor: notes/failures.md (settling and the sample-clock kick).

* ---- one master-slave flip-flop, falling-edge (ck = SCLK, nck = its complement) ----
* The slave is written from both sides at once (m2 -> s1 and m1b -> s2 through two gates), so that Q
* and QB move together whichever way D goes: the DS and DSB drivers then start their edges together.
.subckt sff_dff D CK NCK CKS Q QB VDD VSS wqn=1u wqp=2u
* master transmission gate, open while CK = 1; tables/inv_tt.csv Wn=0.5 FO1 27 ps
xtmn m1 CK D VSS sg13_lv_nmos w=0.5u l=0.13u
xtmp m1 NCK D VDD sg13_lv_pmos w=0.5u l=0.13u
* master inverters: m2 = not D, m1b = D (both drive a slave gate); tables/inv_tt.csv Wn=1 FO2 34 ps
xmin m2 m1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmip m2 m1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmbn m1b m2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbp m1b m2 VDD VDD sg13_lv_pmos w=2u l=0.13u
* weak master keeper (long, narrow): overpowered by the gate when writing
xmkn m1 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xmkp m1 m2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* slave gates, open while CK = 0: s1 <- m2, s2 <- m1b. The PMOS halves take CKS, SCLK itself at
* the block's pin: the NMOS opens with nck one stage after SCLK, and a PMOS on ck (two stages) left
* the slave side that rises 60 ps behind the one that falls, and the select line it drives with it
* (ss_hot). Opening the slave this early is safe: D holds 2.5 ns either side of the falling edge.
xtan s1 NCK m2 VSS sg13_lv_nmos w=1u l=0.13u
xtap s1 CKS m2 VDD sg13_lv_pmos w=1u l=0.13u
xtbn s2 NCK m1b VSS sg13_lv_nmos w=1u l=0.13u
xtbp s2 CKS m1b VDD sg13_lv_pmos w=1u l=0.13u
* slave keeper: two weak cross-coupled inverters
xk1n s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk1p s2 s1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xk2n s1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk2p s1 s2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* outputs: Q = not s1 = D, QB = not s2 = not D; tables/inv_tt.csv Wn=1 FO2 34 ps (pre-driver load);
* the select flip-flops' are 2u/4u (they drive the select line drivers, 12-24 um of gate)
xqn Q s1 VSS VSS sg13_lv_nmos w={wqn} l=0.13u
xqp Q s1 VDD VDD sg13_lv_pmos w={wqp} l=0.13u
xqbn QB s2 VSS VSS sg13_lv_nmos w={wqn} l=0.13u
xqbp QB s2 VDD VDD sg13_lv_pmos w={wqp} l=0.13u
.ends sff_dff

* ---- steering driver: Y = A, 0..VSW; YO is the complementary line of the same bit ----
* Rising edge: an NMOS follower (gate a2 = A) from VPU, the pulsed pull-up rail (VDD for about 0.8 ns
* after each SCLK fall, at VSW otherwise), charges the line fast to about VDD - VT (0.5 .. 0.75 V by
* corner), so that most of the line's charge comes from VDD and not from the VSW rail; a PMOS from VSW,
* gated one stage later than the follower (a3), finishes the edge and holds the level at VSW. Between
* pulses VPU sits at VSW, so the followers neither leak into the lines nor pull them (a follower held
* on at VGS = VDD - VSW from VDD leaks 0.6 uA/um at tt, 3.3 uA/um at ff_cold). A PMOS alone would be
* slow: with its source at VSW and its bulk at VDD it gives 14 uA/um at tt, 5 uA/um at ss_cold for
* |VGS| = 0.7 V. Its n-well is at VSW (one well for the sixteen, the lines never rise above VSW),
* not VDD: with VDD - VSW = 0.4-0.5 V of back bias it finished the edge ~1 ns late at ss_cold, and
* each unit's source node, which follows the gate, recovered after it (notes/failures.md, settling).
* Falling edge: two NMOS in series, one gated by a1 and one by YO, so a line can fall only once its
* complement has risen above VT: a steering pair is never both off (make before break).
* Sizes per line load C (fF), scaled from bit 7 (C = 270 fF): wp = 50u x C/270 (PMOS, fingers of 5 um
* at most: an sg13_lv_pmos finger wider than 10 um loses its current in the model); wu = 20u x C/270
* (follower; tables/mos_tt.csv n L=0.13 VGS=0.9: ~130 uA/um at the start of the edge); a3 falls
* a little later (NMOS pn/2) so that the PMOS turns on after the follower has done the start of the
* edge, and rises fast (pp) so that it turns off before a falling line's pull-down starts; pull-down
* wd = 18u x C/270 (gate a1 at VDD) over wdo = 2 wd (gate at the line's VSW level, tables/mos_tt.csv
* n L=0.13 VGS=0.7: 40 uA/um); inverters a1 (pn/pp: into xdn and a2), a2 (qn/qp: into xun and a3),
* a3 (pn/pp: into xfp), about FO4.
.subckt sff_sdrv A Y YO VSW VPU VDD VSS wp=10u ngp=2 wu=4u ngu=1 wd=1u wdo=2u ngd=1 pn=1u pp=2u
+ qn=0.5u qp=1u
xpn a1 A VSS VSS sg13_lv_nmos w={pn} l=0.13u
xpp a1 A VDD VDD sg13_lv_pmos w={pp} l=0.13u
xqn a2 a1 VSS VSS sg13_lv_nmos w={qn} l=0.13u
xqp a2 a1 VDD VDD sg13_lv_pmos w={qp} l=0.13u
xrn a3 a2 VSS VSS sg13_lv_nmos w={pn/2} l=0.13u
xrp a3 a2 VDD VDD sg13_lv_pmos w={pp} l=0.13u
xun VPU a2 Y VSS sg13_lv_nmos w={wu} l=0.13u ng={ngu}
xfp Y a3 VSW VSW sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xdn Y a1 dm VSS sg13_lv_nmos w={wd} l=0.13u ng={ngd}
xdo dm YO VSS VSS sg13_lv_nmos w={wdo} l=0.13u ng={ngd}
.ends sff_sdrv

* ---- full-swing select driver: one inverter on VDD, fed by the flip-flop's opposite output
* (Y = not QB = D), straight into lo_gen's select switch gates over the 300 um select wire ----
* One stage after the flip-flop, not three: the select path sets when a polarity or carrier change
* reaches lo_gen's retiming latches, which launch it only on a clock edge (notes/failures.md,
* settling). Sizes per instance: ROTL/ROTLB each drive two 48 um switch gates (~135 fF) and 30 fF
* of wire: 8u/16u, tables/inv_ss_hot.csv Wn=4 FO4 63 ps, here ~FO 3.5 a 4 um; SGIL etc. one 16 um
* gate (~22 fF) and 30 fF of wire: 4u/8u, ~FO 2.5.
.subckt sff_cdrv A Y VDD VSS wn=4u wp=8u ngn=1 ngp=2
xfn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xfp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends sff_cdrv

* ---- change detector of one code bit: X = D xor Q, Q and QB the slave's (old) outputs ----
* Two transmission gates: D passes while Q = 0, not D while Q = 1; minimum devices (one NOR gate
* input a bit, static).
.subckt sff_xor D Q QB X VDD VSS
xin db D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xip db D VDD VDD sg13_lv_pmos w=1u l=0.13u
xan X QB D VSS sg13_lv_nmos w=0.5u l=0.13u
xap X Q D VDD sg13_lv_pmos w=0.5u l=0.13u
xbn X Q db VSS sg13_lv_nmos w=0.5u l=0.13u
xbp X QB db VDD sg13_lv_pmos w=0.5u l=0.13u
.ends sff_xor

.subckt sample_ff SCLK D7 D6 D5 D4 D3 D2 D1 D0 ROT SGI SGQ DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0
+ DSB7 DSB6 DSB5 DSB4 DSB3 DSB2 DSB1 DSB0 ROTL ROTLB SGIL SGILB SGQL SGQLB VSW VDD VSS

* ---- clock tree: SCLK -> nck -> ck; each line: 11 x (three gates, ~1 fF each) + wire 15 fF ----
* ~50 fF a line: tables/inv_tt.csv Wn=4 FO4 46 ps (ck); nck also drives the ck stage (12 um of
* gate, ~17 fF) and the change latch: Wn=4 (nck opens the slaves through their NMOS, so its
* rise starts every output edge: 85 ps after SCLK at ss_hot with Wn=2)
xc1n nck SCLK VSS VSS sg13_lv_nmos w=4u l=0.13u
xc1p nck SCLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xc2n ck nck VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc2p ck nck VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* clock wires across the 11 flip-flops (~150 um each)
xw_nck nck VSS cparasitic c=15f
xw_ck ck VSS cparasitic c=15f

* ---- pulsed pull-up rail vpu for the steering drivers' followers: VDD from SCLK falling for ~0.8 ns,
* VSW otherwise; pulsed only when the code changes ----
* delay of ck through four slow inverters (L = 0.5 um: ~0.18 ns a stage at tt, as simulated in
* dac_tb), NAND with nck and the change flag chl: low from nck rising until ckd falls (~0.75 ns at
* tt). A pulse returns vpu's charge (~0.27 pF from VDD to VSW, ~120 fC) to VSW when it ends: VSW
* stepped +12 mV at ss_hot and every on steering gate with it, 1.3-1.6 ns after SCLK fell, and the
* output phase moved 0.5-0.7 deg on a same-word edge (notes/failures.md, sample-clock kick). So a
* word that keeps its code gets no pulse.
* Change flag: per code bit, D xor Q (the new bit at the pin against the slave's old one, valid
* while SCLK is high), ORed over the eight bits, and held in a latch that closes as SCLK falls,
* before the flag can move: a Q moves ~60 ps after SCLK's mid-swing and the flag falls through the
* NOR's PMOS stack ~0.15 ns after that, while the latch's PMOS closes with nck at ~50 ps. Minimum devices:
* nothing here is timed within a period but the latch's close.
xx7 D7 q7 qb7 x7 VDD VSS sff_xor
xx6 D6 q6 qb6 x6 VDD VSS sff_xor
xx5 D5 q5 qb5 x5 VDD VSS sff_xor
xx4 D4 q4 qb4 x4 VDD VSS sff_xor
xx3 D3 q3 qb3 x3 VDD VSS sff_xor
xx2 D2 q2 qb2 x2 VDD VSS sff_xor
xx1 D1 q1 qb1 x1 VDD VSS sff_xor
xx0 D0 q0 qb0 x0 VDD VSS sff_xor
* OR8 = NAND2(NOR4, NOR4); NOR4 PMOS stacks of four at 2 um (static, ~2 ns to settle is plenty)
xna1 o1 x7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xna2 o1 x6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xna3 o1 x5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xna4 o1 x4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa1 o1 x7 pa1 VDD sg13_lv_pmos w=2u l=0.13u
xpa2 pa1 x6 pa2 VDD sg13_lv_pmos w=2u l=0.13u
xpa3 pa2 x5 pa3 VDD sg13_lv_pmos w=2u l=0.13u
xpa4 pa3 x4 VDD VDD sg13_lv_pmos w=2u l=0.13u
xnb1 o2 x3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb2 o2 x2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb3 o2 x1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb4 o2 x0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpb1 o2 x3 pb1 VDD sg13_lv_pmos w=2u l=0.13u
xpb2 pb1 x2 pb2 VDD sg13_lv_pmos w=2u l=0.13u
xpb3 pb2 x1 pb3 VDD sg13_lv_pmos w=2u l=0.13u
xpb4 pb3 x0 VDD VDD sg13_lv_pmos w=2u l=0.13u
xnc1 chg o1 nc VSS sg13_lv_nmos w=1u l=0.13u
xnc2 nc o2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xpc1 chg o1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpc2 chg o2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* latch: transparent while SCLK is high (NMOS on SCLK itself, PMOS on nck), so it closes at SCLK's
* own edge; a weak keeper holds chl through the low half period
xln chl SCLK chg VSS sg13_lv_nmos w=0.5u l=0.13u
xlp chl nck chg VDD sg13_lv_pmos w=0.5u l=0.13u
xl1n chlb chl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl1p chlb chl VDD VDD sg13_lv_pmos w=1u l=0.13u
xl2n chl chlb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xl2p chl chlb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xy1n y1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy1p y1 ck VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy2n y2 y1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy2p y2 y1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy3n y3 y2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy3p y3 y2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy4n ckd y3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy4p ckd y3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* NAND3(nck, ckd, chl) -> pgb; two inverters to the header's gate (~80 fF), about FO3 each:
* the rail's rise starts every rising line's edge (at ss_cold it rose 0.3-0.7 ns after SCLK
* with 1u/3u stages), so the stack is 2 um and the stages 2u/4u and 6u/12u
xg1n pgb nck gm VSS sg13_lv_nmos w=2u l=0.13u
xg2n gm ckd gm2 VSS sg13_lv_nmos w=2u l=0.13u
xg5n gm2 chl VSS VSS sg13_lv_nmos w=2u l=0.13u
xg1p pgb nck VDD VDD sg13_lv_pmos w=1u l=0.13u
xg2p pgb ckd VDD VDD sg13_lv_pmos w=1u l=0.13u
xg5p pgb chl VDD VDD sg13_lv_pmos w=1u l=0.13u
xg3n pg pgb VSS VSS sg13_lv_nmos w=2u l=0.13u
xg3p pg pgb VDD VDD sg13_lv_pmos w=4u l=0.13u
xg4n pgh pg VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xg4p pgh pg VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
* header: PMOS from VDD to vpu, on while pgh is low; peak ~5 mA when every line of one side rises:
* tables/mos_tt.csv p L=0.13 VGS=1.2: 143 uA/um at |VDS| 0.4 -> 60 um in fingers of 5 um
xhd vpu pgh VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
* idle: vpu back to VSW through a PMOS (gate pg low between pulses); it returns ~45 fC to VSW (the
* follower in bias sinks it); tables/mos_tt.csv p L=0.13 VGS=0.7: 25 uA/um -> 4 um
xhi vpu pg VSW VDD sg13_lv_pmos w=4u l=0.13u
xw_vpu vpu VSS cparasitic c=30f
* VSW decoupling at the drivers, in parallel with bias's 10 pF: a code step draws the last part of
* every rising line's charge from VSW (the followers stop at VDD - VT), and VSW drooped 28 mV at
* ss_cold on the junction step, every on steering gate with it. MOS capacitor, tables/mos_tt.csv n
* L=5 Cgg ~41 fF/um at VGS 0.6-0.75 -> 480 um: ~20 pF (2400 um2 beside the drivers).
xcsw VSS VSW VSS VSS sg13_lv_nmos w=480u l=5u ng=48

* ---- flip-flops ----
xf7 D7 ck nck SCLK q7 qb7 VDD VSS sff_dff
xf6 D6 ck nck SCLK q6 qb6 VDD VSS sff_dff
xf5 D5 ck nck SCLK q5 qb5 VDD VSS sff_dff
xf4 D4 ck nck SCLK q4 qb4 VDD VSS sff_dff
xf3 D3 ck nck SCLK q3 qb3 VDD VSS sff_dff
xf2 D2 ck nck SCLK q2 qb2 VDD VSS sff_dff
xf1 D1 ck nck SCLK q1 qb1 VDD VSS sff_dff
xf0 D0 ck nck SCLK q0 qb0 VDD VSS sff_dff
xfr ROT ck nck SCLK qr qbr VDD VSS sff_dff wqn=2u wqp=4u
xfi SGI ck nck SCLK qi qbi VDD VSS sff_dff wqn=2u wqp=4u
xfq SGQ ck nck SCLK qq qbq VDD VSS sff_dff wqn=2u wqp=4u

* ---- steering drivers ----
* load of DS[k] (and DSB[k]): 2^k steering gates x 0.8 fF + wire from cells/dac_array.py:
*   k=7 270 fF, 6 158, 5 97, 4 53, 3 50, 2 45, 1 40, 0 31; sizes scaled as in sff_sdrv.
xd7 q7 DS7 DSB7 VSW vpu VDD VSS sff_sdrv wp=50u ngp=10 wu=20u ngu=4 wd=18u wdo=36u ngd=8
+ pn=5.7u pp=11u qn=2.5u qp=5u
xb7 qb7 DSB7 DS7 VSW vpu VDD VSS sff_sdrv wp=50u ngp=10 wu=20u ngu=4 wd=18u wdo=36u ngd=8
+ pn=5.7u pp=11u qn=2.5u qp=5u
xd6 q6 DS6 DSB6 VSW vpu VDD VSS sff_sdrv wp=29u ngp=6 wu=12u ngu=3 wd=11u wdo=21u ngd=5
+ pn=3.3u pp=6.6u qn=1.5u qp=2.9u
xb6 qb6 DSB6 DS6 VSW vpu VDD VSS sff_sdrv wp=29u ngp=6 wu=12u ngu=3 wd=11u wdo=21u ngd=5
+ pn=3.3u pp=6.6u qn=1.5u qp=2.9u
xd5 q5 DS5 DSB5 VSW vpu VDD VSS sff_sdrv wp=18u ngp=4 wu=7.2u ngu=2 wd=6.5u wdo=13u ngd=3
+ pn=2u pp=4.1u qn=0.9u qp=1.8u
xb5 qb5 DSB5 DS5 VSW vpu VDD VSS sff_sdrv wp=18u ngp=4 wu=7.2u ngu=2 wd=6.5u wdo=13u ngd=3
+ pn=2u pp=4.1u qn=0.9u qp=1.8u
xd4 q4 DS4 DSB4 VSW vpu VDD VSS sff_sdrv wp=9.8u ngp=2 wu=3.9u ngu=1 wd=3.5u wdo=7.1u ngd=2
+ pn=1.1u pp=2.2u qn=0.5u qp=1u
xb4 qb4 DSB4 DS4 VSW vpu VDD VSS sff_sdrv wp=9.8u ngp=2 wu=3.9u ngu=1 wd=3.5u wdo=7.1u ngd=2
+ pn=1.1u pp=2.2u qn=0.5u qp=1u
xd3 q3 DS3 DSB3 VSW vpu VDD VSS sff_sdrv wp=9.3u ngp=2 wu=3.7u ngu=1 wd=3.3u wdo=6.7u ngd=2
+ pn=1u pp=2.1u qn=0.5u qp=1u
xb3 qb3 DSB3 DS3 VSW vpu VDD VSS sff_sdrv wp=9.3u ngp=2 wu=3.7u ngu=1 wd=3.3u wdo=6.7u ngd=2
+ pn=1u pp=2.1u qn=0.5u qp=1u
xd2 q2 DS2 DSB2 VSW vpu VDD VSS sff_sdrv wp=8.3u ngp=2 wu=3.3u ngu=1 wd=3u wdo=6u ngd=2
+ pn=0.94u pp=1.9u qn=0.5u qp=1u
xb2 qb2 DSB2 DS2 VSW vpu VDD VSS sff_sdrv wp=8.3u ngp=2 wu=3.3u ngu=1 wd=3u wdo=6u ngd=2
+ pn=0.94u pp=1.9u qn=0.5u qp=1u
xd1 q1 DS1 DSB1 VSW vpu VDD VSS sff_sdrv wp=7.4u ngp=2 wu=3u ngu=1 wd=2.7u wdo=5.3u ngd=2
+ pn=0.84u pp=1.7u qn=0.5u qp=1u
xb1 qb1 DSB1 DS1 VSW vpu VDD VSS sff_sdrv wp=7.4u ngp=2 wu=3u ngu=1 wd=2.7u wdo=5.3u ngd=2
+ pn=0.84u pp=1.7u qn=0.5u qp=1u
xd0 q0 DS0 DSB0 VSW vpu VDD VSS sff_sdrv wp=5.7u ngp=2 wu=2.3u ngu=1 wd=2.1u wdo=4.1u ngd=1
+ pn=0.65u pp=1.3u qn=0.5u qp=1u
xb0 qb0 DSB0 DS0 VSW vpu VDD VSS sff_sdrv wp=5.7u ngp=2 wu=2.3u ngu=1 wd=2.1u wdo=4.1u ngd=1
+ pn=0.65u pp=1.3u qn=0.5u qp=1u

* ---- carrier-select drivers (full swing, into lo_gen's select switch gates); each line from the
* opposite output: ROTL = not qbr = ROT ----
xsr qbr ROTL VDD VSS sff_cdrv wn=8u wp=16u ngn=2 ngp=4
xsrb qr ROTLB VDD VSS sff_cdrv wn=8u wp=16u ngn=2 ngp=4
xsi qbi SGIL VDD VSS sff_cdrv
xsib qi SGILB VDD VSS sff_cdrv
xsq qbq SGQL VDD VSS sff_cdrv
xsqb qq SGQLB VDD VSS sff_cdrv
.ends sample_ff
