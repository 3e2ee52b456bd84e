* sample_ff: code and selects captured on SCLK falling, steering-gate drivers

* Master-slave flip-flop, falling edge; Q and QB move together
.subckt sff_dff D CK NCK CKS Q QB VDD VSS wqn=1u wqp=2u
* master gate: FO1 27 ps
xtmn m1 CK D VSS sg13_lv_nmos w=0.5u l=0.13u
xtmp m1 NCK D VDD sg13_lv_pmos w=0.5u l=0.13u
* master inverters: FO2 34 ps
xmin m2 m1 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmip m2 m1 VDD VDD sg13_lv_pmos w=2u l=0.13u
xmbn m1b m2 VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbp m1b m2 VDD VDD sg13_lv_pmos w=2u l=0.13u
* master keeper: weak
xmkn m1 m2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xmkp m1 m2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* slave gates: PMOS on SCLK itself
xtan s1 NCK m2 VSS sg13_lv_nmos w=1u l=0.13u
xtap s1 CKS m2 VDD sg13_lv_pmos w=1u l=0.13u
xtbn s2 NCK m1b VSS sg13_lv_nmos w=1u l=0.13u
xtbp s2 CKS m1b VDD sg13_lv_pmos w=1u l=0.13u
* slave keeper: weak
xk1n s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk1p s2 s1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
xk2n s1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xk2p s1 s2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* outputs: FO2 34 ps
xqn Q s1 VSS VSS sg13_lv_nmos w={wqn} l=0.13u
xqp Q s1 VDD VDD sg13_lv_pmos w={wqp} l=0.13u
xqbn QB s2 VSS VSS sg13_lv_nmos w={wqn} l=0.13u
xqbp QB s2 VDD VDD sg13_lv_pmos w={wqp} l=0.13u
.ends sff_dff

* Steering driver: Y = A, 0..VSW; make before break
.subckt sff_sdrv A Y YO VSW VPU VDD VSS wp=10u ngp=2 wu=4u ngu=1 wd=1u wdo=2u ngd=1 pn=1u pp=2u
+ qn=0.5u qp=1u ngi=1
* inverters a1..a3: about FO4
xpn a1 A VSS VSS sg13_lv_nmos w={pn} l=0.13u ng={ngi}
xpp a1 A VDD VDD sg13_lv_pmos w={pp} l=0.13u ng={ngi}
xqn a2 a1 VSS VSS sg13_lv_nmos w={qn} l=0.13u ng={ngi}
xqp a2 a1 VDD VDD sg13_lv_pmos w={qp} l=0.13u ng={ngi}
xrn a3 a2 VSS VSS sg13_lv_nmos w={pn/2} l=0.13u ng={ngi}
xrp a3 a2 VDD VDD sg13_lv_pmos w={pp} l=0.13u ng={ngi}
* follower from the pulsed rail: 130 uA/um
xun VPU a2 Y VSS sg13_lv_nmos w={wu} l=0.13u ng={ngu}
* finish and hold at VSW, well at VSW
xfp Y a3 VSW VSW sg13_lv_pmos w={wp} l=0.13u ng={ngp}
* pull-down, gated by the complement
xdn Y a1 dm VSS sg13_lv_nmos w={wd} l=0.13u ng={ngd}
xdo dm YO VSS VSS sg13_lv_nmos w={wdo} l=0.13u ng={ngd}
.ends sff_sdrv

* Select driver: one inverter into lo_gen
.subckt sff_cdrv A Y VDD VSS wn=4u wp=8u ngn=1 ngp=2
xfn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xfp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends sff_cdrv

* Change detector: X = D xor Q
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

* clock tree: FO4 46 ps, 50 fF a line
xc1n nck SCLK VSS VSS sg13_lv_nmos w=4u l=0.13u
xc1p nck SCLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
xc2n ck nck VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
xc2p ck nck VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* clock wires, 150 um
xw_nck nck VSS cparasitic c=15f
xw_ck ck VSS cparasitic c=15f

* change flags
xx7 D7 q7 qb7 x7 VDD VSS sff_xor
xx6 D6 q6 qb6 x6 VDD VSS sff_xor
xx5 D5 q5 qb5 x5 VDD VSS sff_xor
xx4 D4 q4 qb4 x4 VDD VSS sff_xor
xx3 D3 q3 qb3 x3 VDD VSS sff_xor
xx2 D2 q2 qb2 x2 VDD VSS sff_xor
xx1 D1 q1 qb1 x1 VDD VSS sff_xor
xx0 D0 q0 qb0 x0 VDD VSS sff_xor
* OR8: static, minimum size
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
* change latch: closes at SCLK falling
xln chl SCLK chg VSS sg13_lv_nmos w=0.5u l=0.13u
xlp chl nck chg VDD sg13_lv_pmos w=0.5u l=0.13u
xl1n chlb chl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl1p chlb chl VDD VDD sg13_lv_pmos w=1u l=0.13u
xl2n chl chlb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xl2p chl chlb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* pulse delay: 0.75 ns
xy1n y1 ck VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy1p y1 ck VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy2n y2 y1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy2p y2 y1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy3n y3 y2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy3p y3 y2 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xy4n ckd y3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xy4p ckd y3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u
* pulse gate: NAND3, then FO3 stages
xg1n pgb nck gm VSS sg13_lv_nmos w=2u l=0.13u
xg2n gm ckd gm2 VSS sg13_lv_nmos w=2u l=0.13u
xg5n gm2 chl VSS VSS sg13_lv_nmos w=2u l=0.13u
xg1p pgb nck VDD VDD sg13_lv_pmos w=1u l=0.13u
xg2p pgb ckd VDD VDD sg13_lv_pmos w=1u l=0.13u
xg5p pgb chl VDD VDD sg13_lv_pmos w=1u l=0.13u
xg3n pg pgb VSS VSS sg13_lv_nmos w=3u l=0.13u
xg3p pg pgb VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xg4n pgh pg VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
xg4p pgh pg VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4
* header: 9 mA peak, 143 uA/um
xhd vpu pgh VDD VDD sg13_lv_pmos w=100u l=0.13u ng=20
* idle return to VSW: 25 uA/um
xhi vpu pg VSW VDD sg13_lv_pmos w=4u l=0.13u
xw_vpu vpu VSS cparasitic c=30f
* VSW decoupling: 40 pF
xcsw VSS VSW VSS VSS sg13_lv_nmos w=960u l=5u ng=96

* flip-flops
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

* steering drivers: sized to the drawn line loads (k=7 435 fF)
xd7 q7 DS7 DSB7 VSW vpu VDD VSS sff_sdrv wp=80.6u ngp=17 wu=32.2u ngu=7 wd=29u wdo=58u ngd=13
+ pn=9.18u pp=18.4u qn=4.03u qp=8.06u ngi=4
xb7 qb7 DSB7 DS7 VSW vpu VDD VSS sff_sdrv wp=80.6u ngp=17 wu=32.2u ngu=7 wd=29u wdo=58u ngd=13
+ pn=9.18u pp=18.4u qn=4.03u qp=8.06u ngi=4
xd6 q6 DS6 DSB6 VSW vpu VDD VSS sff_sdrv wp=47.4u ngp=10 wu=19u ngu=4 wd=17.1u wdo=34.1u ngd=8
+ pn=5.4u pp=10.8u qn=2.37u qp=4.74u ngi=3
xb6 qb6 DSB6 DS6 VSW vpu VDD VSS sff_sdrv wp=47.4u ngp=10 wu=19u ngu=4 wd=17.1u wdo=34.1u ngd=8
+ pn=5.4u pp=10.8u qn=2.37u qp=4.74u ngi=3
xd5 q5 DS5 DSB5 VSW vpu VDD VSS sff_sdrv wp=28.7u ngp=6 wu=11.5u ngu=3 wd=10.3u wdo=20.7u ngd=5
+ pn=3.27u pp=6.54u qn=1.44u qp=2.87u ngi=2
xb5 qb5 DSB5 DS5 VSW vpu VDD VSS sff_sdrv wp=28.7u ngp=6 wu=11.5u ngu=3 wd=10.3u wdo=20.7u ngd=5
+ pn=3.27u pp=6.54u qn=1.44u qp=2.87u ngi=2
xd4 q4 DS4 DSB4 VSW vpu VDD VSS sff_sdrv wp=15.7u ngp=4 wu=6.3u ngu=2 wd=5.67u wdo=11.3u ngd=3
+ pn=1.79u pp=3.59u qn=0.787u qp=1.57u ngi=1
xb4 qb4 DSB4 DS4 VSW vpu VDD VSS sff_sdrv wp=15.7u ngp=4 wu=6.3u ngu=2 wd=5.67u wdo=11.3u ngd=3
+ pn=1.79u pp=3.59u qn=0.787u qp=1.57u ngi=1
xd3 q3 DS3 DSB3 VSW vpu VDD VSS sff_sdrv wp=27u ngp=6 wu=10.8u ngu=3 wd=9.73u wdo=19.5u ngd=5
+ pn=3.08u pp=6.16u qn=1.35u qp=2.7u ngi=2
xb3 qb3 DSB3 DS3 VSW vpu VDD VSS sff_sdrv wp=27u ngp=6 wu=10.8u ngu=3 wd=9.73u wdo=19.5u ngd=5
+ pn=3.08u pp=6.16u qn=1.35u qp=2.7u ngi=2
xd2 q2 DS2 DSB2 VSW vpu VDD VSS sff_sdrv wp=26.5u ngp=6 wu=10.6u ngu=3 wd=9.53u wdo=19.1u ngd=5
+ pn=3.02u pp=6.04u qn=1.32u qp=2.65u ngi=2
xb2 qb2 DSB2 DS2 VSW vpu VDD VSS sff_sdrv wp=26.5u ngp=6 wu=10.6u ngu=3 wd=9.53u wdo=19.1u ngd=5
+ pn=3.02u pp=6.04u qn=1.32u qp=2.65u ngi=2
xd1 q1 DS1 DSB1 VSW vpu VDD VSS sff_sdrv wp=26.1u ngp=6 wu=10.4u ngu=3 wd=9.4u wdo=18.8u ngd=5
+ pn=2.98u pp=5.95u qn=1.31u qp=2.61u ngi=2
xb1 qb1 DSB1 DS1 VSW vpu VDD VSS sff_sdrv wp=26.1u ngp=6 wu=10.4u ngu=3 wd=9.4u wdo=18.8u ngd=5
+ pn=2.98u pp=5.95u qn=1.31u qp=2.61u ngi=2
xd0 q0 DS0 DSB0 VSW vpu VDD VSS sff_sdrv wp=25.6u ngp=6 wu=10.2u ngu=3 wd=9.2u wdo=18.4u ngd=5
+ pn=2.91u pp=5.83u qn=1.28u qp=2.56u ngi=2
xb0 qb0 DSB0 DS0 VSW vpu VDD VSS sff_sdrv wp=25.6u ngp=6 wu=10.2u ngu=3 wd=9.2u wdo=18.4u ngd=5
+ pn=2.91u pp=5.83u qn=1.28u qp=2.56u ngi=2

* select drivers: ROTL 135 fF, SG 22 fF
xsr qbr ROTL VDD VSS sff_cdrv wn=8u wp=16u ngn=2 ngp=4
xsrb qr ROTLB VDD VSS sff_cdrv wn=8u wp=16u ngn=2 ngp=4
xsi qbi SGIL VDD VSS sff_cdrv
xsib qi SGILB VDD VSS sff_cdrv
xsq qbq SGQL VDD VSS sff_cdrv
xsqb qq SGQLB VDD VSS sff_cdrv
.ends sample_ff
