* sample_ff: the DAC code and carrier selects of dill-phasor, captured on SCLK falling, with the
* steering-gate drivers.
*
* Ports: SCLK (CMOS 200 MHz, through a kit buffer), D7..D0 ROT SGI SGQ (from the mapper's kit buffers,
* changing on SCLK rising: 2.5 ns of setup and hold to the falling edge), DS7..DS0 DSB7..DSB0 (steering
* gates, 0..VSW), ROTL ROTLB SGIL SGILB SGQL SGQLB (lo_gen's selects, 0..VDD), VSW, VDD, VSS.
*
* Eleven master-slave flip-flops (master transparent while SCLK is high, slave while it is low: the
* outputs move only after SCLK falls) on one clock tree: SCLK -> nck -> ck, 11 loads on each line.
* Each flip-flop's slave is written from both sides at once, so Q and QB move together. For DS/DSB
* the driver (sff_sdrv) rises through an NMOS follower from a pulsed rail vpu (VDD for ~0.8 ns after
* SCLK falls, VSW otherwise) and settles at VSW through a PMOS from the VSW rail; its pull-down is
* enabled by the complementary line, so that DS and DSB cross high and a steering pair is never both
* off (make before break). Widths scale with each line's load (2^k gates of ~0.8 fF plus the wire
* estimated in cells/dac_array.py). The selects go through two inverters on VDD (sff_cdrv).
*
* Sizes from tables/mos_tt.csv and tables/inv_tt.csv; all devices L = 0.13 um except the keepers.

* ---- one master-slave flip-flop, falling-edge (ck = SCLK, nck = its complement) ----
* The slave is written from both sides at once (m2 -> s1 and m1b -> s2 through two gates), so that Q
* and QB move together whichever way D goes: the DS and DSB drivers then start their edges together.
.subckt sff_dff D CK NCK Q QB VDD VSS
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
* slave gates, open while CK = 0: s1 <- m2, s2 <- m1b
xtan s1 NCK m2 VSS sg13_lv_nmos w=1u l=0.13u
xtap s1 CK m2 VDD sg13_lv_pmos w=1u l=0.13u
xtbn s2 NCK m1b VSS sg13_lv_nmos w=1u l=0.13u
xtbp s2 CK m1b VDD sg13_lv_pmos w=1u l=0.13u
* slave keeper: two weak cross-coupled inverters
xk1n s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk1p s2 s1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xk2n s1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk2p s1 s2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* outputs: Q = not s1 = D, QB = not s2 = not D; tables/inv_tt.csv Wn=1 FO2 34 ps (pre-driver load)
xqn Q s1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xqp Q s1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xqbn QB s2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xqbp QB s2 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends sff_dff

* ---- steering driver: Y = A, 0..VSW; YO is the complementary line of the same bit ----
* Rising edge: an NMOS follower (gate a2 = A) from VPU, the pulsed pull-up rail (VDD for about 0.8 ns
* after each SCLK fall, at VSW otherwise), charges the line fast to about VDD - VT (0.5 .. 0.75 V by
* corner), so that most of the line's charge comes from VDD and not from the VSW rail; a PMOS from VSW,
* gated one stage later than the follower (a3), finishes the edge and holds the level at VSW. Between
* pulses VPU sits at VSW, so the followers neither leak into the lines nor pull them (a follower held
* on at VGS = VDD - VSW from VDD leaks 0.6 uA/um at tt, 3.3 uA/um at ff_cold). A PMOS alone would be
* slow: with its source at VSW and its bulk at VDD it gives 14 uA/um at tt, 5 uA/um at ss_cold for
* |VGS| = 0.7 V.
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
xfp Y a3 VSW VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xdn Y a1 dm VSS sg13_lv_nmos w={wd} l=0.13u ng={ngd}
xdo dm YO VSS VSS sg13_lv_nmos w={wdo} l=0.13u ng={ngd}
.ends sff_sdrv

* ---- full-swing select driver: two inverters on VDD; Y = A ----
.subckt sff_cdrv A Y VDD VSS
* tables/inv_tt.csv Wn=0.5 FO2 35 ps, then Wn=1 into a small CMOS load
xpn a1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpp a1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
xfn Y a1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xfp Y a1 VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends sff_cdrv

.subckt sample_ff SCLK D7 D6 D5 D4 D3 D2 D1 D0 ROT SGI SGQ DS7 DS6 DS5 DS4 DS3 DS2 DS1 DS0
+ DSB7 DSB6 DSB5 DSB4 DSB3 DSB2 DSB1 DSB0 ROTL ROTLB SGIL SGILB SGQL SGQLB VSW VDD VSS

* ---- clock tree: SCLK -> nck -> ck; each line: 11 x (three gates, ~1 fF each) + wire 15 fF ----
* ~50 fF a line: tables/inv_tt.csv Wn=4 FO4 46 ps (ck); nck also drives the ck stage (Wn=2)
xc1n nck SCLK VSS VSS sg13_lv_nmos w=2u l=0.13u
xc1p nck SCLK VDD VDD sg13_lv_pmos w=4u l=0.13u
xc2n ck nck VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc2p ck nck VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* clock wires across the 11 flip-flops (~150 um each)
xw_nck nck VSS cparasitic c=15f
xw_ck ck VSS cparasitic c=15f

* ---- pulsed pull-up rail vpu for the steering drivers' followers: VDD from SCLK falling for ~0.8 ns,
* VSW otherwise ----
* delay of ck through four slow inverters (L = 0.5 um: ~0.18 ns a stage at tt, as simulated in
* dac_tb), NAND with nck: low from nck rising until ckd falls (~0.75 ns at tt).
xy1n y1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy1p y1 ck VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy2n y2 y1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy2p y2 y1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy3n y3 y2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy3p y3 y2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy4n ckd y3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy4p ckd y3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* NAND2(nck, ckd) -> pgb; two inverters to the header's gate (60 fF)
xg1n pgb nck gm VSS sg13_lv_nmos w=1u l=0.13u
xg2n gm ckd VSS VSS sg13_lv_nmos w=1u l=0.13u
xg1p pgb nck VDD VDD sg13_lv_pmos w=1u l=0.13u
xg2p pgb ckd VDD VDD sg13_lv_pmos w=1u l=0.13u
xg3n pg pgb VSS VSS sg13_lv_nmos w=1u l=0.13u
xg3p pg pgb VDD VDD sg13_lv_pmos w=2u l=0.13u
xg4n pgh pg VSS VSS sg13_lv_nmos w=3u l=0.13u
xg4p pgh pg VDD VDD sg13_lv_pmos w=6u l=0.13u
* header: PMOS from VDD to vpu, on while pgh is low; peak ~5 mA when every line of one side rises:
* tables/mos_tt.csv p L=0.13 VGS=1.2: 143 uA/um at |VDS| 0.4 -> 60 um in fingers of 5 um
xhd vpu pgh VDD VDD sg13_lv_pmos w=60u l=0.13u ng=12
* idle: vpu back to VSW through a PMOS (gate pg low between pulses); it returns ~45 fC to VSW (the
* follower in bias sinks it); tables/mos_tt.csv p L=0.13 VGS=0.7: 25 uA/um -> 4 um
xhi vpu pg VSW VDD sg13_lv_pmos w=4u l=0.13u
xw_vpu vpu VSS cparasitic c=30f

* ---- flip-flops ----
xf7 D7 ck nck q7 qb7 VDD VSS sff_dff
xf6 D6 ck nck q6 qb6 VDD VSS sff_dff
xf5 D5 ck nck q5 qb5 VDD VSS sff_dff
xf4 D4 ck nck q4 qb4 VDD VSS sff_dff
xf3 D3 ck nck q3 qb3 VDD VSS sff_dff
xf2 D2 ck nck q2 qb2 VDD VSS sff_dff
xf1 D1 ck nck q1 qb1 VDD VSS sff_dff
xf0 D0 ck nck q0 qb0 VDD VSS sff_dff
xfr ROT ck nck qr qbr VDD VSS sff_dff
xfi SGI ck nck qi qbi VDD VSS sff_dff
xfq SGQ ck nck qq qbq VDD VSS sff_dff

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

* ---- carrier-select drivers (full swing, small CMOS loads in lo_gen) ----
xsr qr ROTL VDD VSS sff_cdrv
xsrb qbr ROTLB VDD VSS sff_cdrv
xsi qi SGIL VDD VSS sff_cdrv
xsib qbi SGILB VDD VSS sff_cdrv
xsq qq SGQL VDD VSS sff_cdrv
xsqb qbq SGQLB VDD VSS sff_cdrv
.ends sample_ff
