* lo_gen: carrier generator of dill-phasor: I and Q at 2.5 GHz from the 5 GHz clock, each with its
* polarity and its direct or rotated (about 45 deg later) phase, driving the quad's switch gates.
*
* Divider (master xm -> I on dip/din, slave xs -> Q on dqp/dqn; Q lags I by the clock's high time)
* -> per carrier: polarity crossbar (lo_xbar) -> direct pair of the driver, and -> delay stage
* (lo_dly) -> rotated pair of the driver; the driver (lo_drv) is the ROT select. All CML after the
* divider; two stages on the direct path, three on the rotated one. Reset: RSTB retimed to CK by
* xra..xrd; the divider's I output first rises on the 4th CKP rising edge after RSTB rises.
*
* Ports: CKP CKN 5 GHz, 0.3 V p-p a side about 0.75 V. RSTB CMOS, active low. ROTL SGIL SGQL and
* complements: CMOS, 1 = rotated / I inverted / Q inverted (LOIP follows dip when SGIL = ROTL = 0).
* VBN: CML tail gate (sg13_lv_nmos w=4u l=0.5u ng=2 carries 100 uA at tt); lo_gen draws no current
* from it. LOIP LOIN LOQP LOQN: CML into the quad gates (about 245 fF a line with wire), high about
* VDD, low about VDD - 0.26 V, crossing about VDD - 0.15 V at tt (swing 0.17-0.20 V at ss).
*
* Sizing: tables/mos_<corner>.csv (|VDS| 0.4 V). A tail unit is the VBN reference device, 4u/0.5u
* ng=2 at 100 uA (25 uA/um). rppd: R ~ 260 ohm/sq x l/w + 35 ohm um/w at tt (+10 % at wcs).
* Reasons behind the sizes and what failed before: notes/failures.md (lo_gen).

* CMOS inverter, L = 0.13 um; sizes per instance (tables/inv_tt.csv rows).
.subckt lo_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv

* Divider CML latch, 1.2 mA; transparent while CK > CKB. D = (DP, DN), Q = (QP, QN). FP/FN: gates of
* a third branch of the tail into QP/QN (reset): at VDD it takes the tail and holds Q = 0.
.subckt lo_dlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads 486 ohm (w=2u l=3.6u): 0.5 V a side at 1.05 mA (the tail in triode under the 0.75 V clock);
* each output also carries two crossbar gates (~35 fF): ~75 fF a node, tau ~36 ps
xrp VDD QP VSS rppd w=2u l=3.6u
xrn VDD QN VSS rppd w=2u l=3.6u
* track pair: 0.6 mA each at balance in 14 um = 43 uA/um, mos_tt n L=0.13 VGS 0.71 gm/ID 7.7
xdp QN DP st VSS sg13_lv_nmos w=14u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=14u l=0.13u ng=2
* latch pair: 50 uA/um at balance, mos_tt n L=0.13 gm/ID 7.2: gm*R = 4.3 mS * 486 = 2.1
xlp QN QP sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
* clock pair: 1.2 mA in 60 um = 20 uA/um, mos_tt n L=0.13 VGS 0.625: tail node ~0.24 V
xct st CK t VSS sg13_lv_nmos w=60u l=0.13u ng=12
xch sh CKB t VSS sg13_lv_nmos w=60u l=0.13u ng=12
* forcing branch: mos_tt n L=0.13 VGS 0.75: 57.6 uA/um x 20 um = 1.15 mA, the whole tail
xfp QP FP t VSS sg13_lv_nmos w=20u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=20u l=0.13u ng=2
* tail: 12 units (1.2 mA), 48u/0.5u ng=24
xt t VBN VSS VSS sg13_lv_nmos w=48u l=0.5u ng=24
.ends lo_dlatch

* Retimer CML latch, 0.1 mA; transparent while CK > CKB.
.subckt lo_rlatch DP DN CK CKB QP QN VBN VDD VSS
* loads: 3.44 kohm x 0.1 mA = 0.34 V per side; ~8 fF a node, tau ~ 28 ps
xrp VDD QP VSS rppd w=0.5u l=6.5u
xrn VDD QN VSS rppd w=0.5u l=6.5u
* track pair: 50 uA each at balance in 3 um = 17 uA/um, mos_tt n L=0.13 gm/ID ~11
xdp QN DP st VSS sg13_lv_nmos w=3u l=0.13u
xdn QP DN st VSS sg13_lv_nmos w=3u l=0.13u
* latch pair: 25 uA/um at balance, gm/ID ~9: gm*R = 0.45 mS * 3.44 k = 1.5 > 1
xlp QN QP sh VSS sg13_lv_nmos w=2u l=0.13u
xln QP QN sh VSS sg13_lv_nmos w=2u l=0.13u
* clock pair: 0.1 mA in 4 um = 25 uA/um, gm/ID ~9.5, VGS 0.64 V
xct st CK t VSS sg13_lv_nmos w=4u l=0.13u
xch sh CKB t VSS sg13_lv_nmos w=4u l=0.13u
* tail: 1 unit, the reference device itself
xt t VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends lo_rlatch

* First and last retimer latch, 0.2 mA, 0.5 V swing: the first for a short setup, the last
* because lo_rdrv wants more than lo_rlatch's 0.34 V.
.subckt lo_rlatchf DP DN CK CKB QP QN VBN VDD VSS
* loads: 2.5 kohm x ~0.19 mA = 0.48 V per side
xrp VDD QP VSS rppd w=1u l=9.5u
xrn VDD QN VSS rppd w=1u l=9.5u
* track pair 6 um, latch pair 4 um, clock pair 8 um: lo_rlatch's densities at twice the current
xdp QN DP st VSS sg13_lv_nmos w=6u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=6u l=0.13u ng=2
xlp QN QP sh VSS sg13_lv_nmos w=4u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=4u l=0.13u ng=2
xct st CK t VSS sg13_lv_nmos w=8u l=0.13u ng=2
xch sh CKB t VSS sg13_lv_nmos w=8u l=0.13u ng=2
* tail: 2 units (200 uA), 8u/0.5u ng=4
xt t VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends lo_rlatchf

* Reset driver: the slave's forcing gate from the last retimer latch, at CMOS levels: VDD in reset,
* VSS when running, the same gate voltage as the three idle forcing devices, so I and Q load alike.
* Ratioed cross-coupled stage as in lo_c2c; input 0.72..1.2 V: n 45 and 313 uA/um, p 143 uA/um
* (mos_tt L=0.13, |VDS| 0.4 V): Wp/Wn = 1.25 at the mean. Its falling output (the release) is the
* NMOS pull-down, the fast edge. OUTP follows INP.
.subckt lo_rdrv INP INN OUTP OUTN VDD VSS
xna OUTN INP VSS VSS sg13_lv_nmos w=2u l=0.13u
xnb OUTP INN VSS VSS sg13_lv_nmos w=2u l=0.13u
xpa OUTN OUTP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xpb OUTP OUTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
.ends lo_rdrv

* ---------------------------------------------------------------------------------------------
* Polarity crossbar of one carrier: OUTP follows INP while SG = 0 (pair a), INN while SG = 1 (pair b).
* The select switches steer one tail between the pairs, one on as the other turns off.
.subckt lo_xbar INP INN SG SGB OUTP OUTN VBL VDD VSS
* loads 447 ohm (w=2u l=3.3u): 0.45 V a side at 1.0 mA; ~72 fF a node (driver and delay gates,
* drains): tau ~32 ps
xrp VDD OUTP VSS rppd w=2u l=3.3u
xrn VDD OUTN VSS rppd w=2u l=3.3u
* pairs: 0.5 mA each at balance in 16 um = 31 uA/um, mos_tt n L=0.2 VGS 0.61 gm/ID 8; L=0.2 for
* matching (the kit's 2 nm length spread moves VTH 2.3 mV at L=0.13, 0.6 mV at 0.2) at about half
* the gate load of 24u/0.26u, which the divider could not drive at ss_hot (notes/failures.md)
xa1 OUTN INP sa VSS sg13_lv_nmos w=16u l=0.2u ng=2
xa2 OUTP INN sa VSS sg13_lv_nmos w=16u l=0.2u ng=2
xb1 OUTP INP sb VSS sg13_lv_nmos w=16u l=0.2u ng=2
xb2 OUTN INN sb VSS sg13_lv_nmos w=16u l=0.2u ng=2
* select switches, gate at VDD: 0.8 mS/um at VDS 30 mV (tt, build/x/sw): 26 mS, 40 mV at 1 mA
xsa sa SGB t VSS sg13_lv_nmos w=32u l=0.13u ng=4
xsb sb SG t VSS sg13_lv_nmos w=32u l=0.13u ng=4
* tail: 10 units (1.0 mA), 40u/0.5u ng=20
xt t VBL VSS VSS sg13_lv_nmos w=40u l=0.5u ng=20
xw1 OUTP VSS cparasitic c=5f
xw2 OUTN VSS cparasitic c=5f
.ends lo_xbar

* Delay stage of the rotated path: its output pole, 824 ohm into the driver's rotated gates (MOS
* capacitance, ~110 fF with this stage's drains), sets theta_rot; at the limiter output (carrier
* bench) 44.6 deg at tt, 47.6 ss_hot, 46.2 ss_cold, 42.4 ff_cold. OUTP follows INP.
.subckt lo_dly INP INN OUTP OUTN VBL VDD VSS
* loads 824 ohm (w=2u l=6.2u): 0.49 V a side at 0.6 mA
xrp VDD OUTP VSS rppd w=2u l=6.2u
xrn VDD OUTN VSS rppd w=2u l=6.2u
* pair: 0.3 mA each at balance in 16 um = 19 uA/um, mos_tt n L=0.2 VGS 0.56 gm/ID 9.6
xa OUTN INP t VSS sg13_lv_nmos w=16u l=0.2u ng=2
xb OUTP INN t VSS sg13_lv_nmos w=16u l=0.2u ng=2
* tail: 6 units (0.6 mA), 24u/0.5u ng=12
xt t VBL VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
xw1 OUTP VSS cparasitic c=3f
xw2 OUTN VSS cparasitic c=3f
.ends lo_dly

* ROT select and quad driver of one carrier: OUTP follows DP while ROT = 0, RP while ROT = 1. The two
* pairs share the loads; the select switches steer one tail between them.
.subckt lo_drv DP DN RP RN ROT ROTB OUTP OUTN VBL VDD VSS
* loads 199 ohm (w=4u l=2.8u) into ~245 fF a line (quad gate and wire) and these drains: 1.5 mA
* gives 0.3 V when fully switched; tau ~50-55 ps
xrp VDD OUTP VSS rppd w=4u l=2.8u
xrn VDD OUTN VSS rppd w=4u l=2.8u
* pairs: 0.75 mA each at balance in 32 um = 23 uA/um, mos_tt n L=0.2 VGS 0.575 gm/ID 9: switches
* fully at about +-0.3 V in; L=0.2 keeps their sources 0.3 V up at ss_cold (L=0.13: 0.25 V)
xd1 OUTN DP sd VSS sg13_lv_nmos w=32u l=0.2u ng=4
xd2 OUTP DN sd VSS sg13_lv_nmos w=32u l=0.2u ng=4
* rotated pair twice as wide (12 uA/um, gm/ID ~12): its gates are the delay stage's capacitance, in
* place of a MOS capacitor, and its offset over the delay stage's slower edge is 1/sqrt(2) smaller
xr1 OUTN RP sr VSS sg13_lv_nmos w=64u l=0.2u ng=8
xr2 OUTP RN sr VSS sg13_lv_nmos w=64u l=0.2u ng=8
* select switches, gate at VDD: 0.8 mS/um at VDS 30 mV (tt): 38 mS, 40 mV at 1.5 mA
xsd sd ROTB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xsr sr ROT t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* tail: 15 units (1.5 mA), 60u/0.5u ng=30
xt t VBL VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30
.ends lo_drv

* ---------------------------------------------------------------------------------------------
.subckt lo_gen CKP CKN RSTB ROTL ROTLB SGIL SGILB SGQL SGQLB VBN LOIP LOIN LOQP LOQN VDD VSS
* local VBN copy (vbl): no DC current flows, so vbl = VBN; rppd 2.7 kohm (w=0.5u l=5u) into
* 20u/10u ng=2 (mos_tt n L=10 Cgg 82 fF/um at 0.57 V: 1.6 pF): 4 ns, so that the tails' kicks
* (clocked drains, select changes) stay off the VBN that the limiter shares
xrv VBN vbl VSS rppd w=0.5u l=5u
xdec VSS vbl VSS VSS sg13_lv_nmos w=20u l=10u ng=2
* clock distribution to six latches
xwcp CKP VSS cparasitic c=10f
xwcn CKN VSS cparasitic c=10f

* divide-by-2: master (I) transparent on CKP high, D = not Q; slave (Q) on CKN high, D = I
xm dqn dqp CKP CKN dip din VSS VSS vbl VDD VSS lo_dlatch
xs dip din CKN CKP dqp dqn rfn VSS vbl VDD VSS lo_dlatch
xw1 dip VSS cparasitic c=5f
xw2 din VSS cparasitic c=5f
xw3 dqp VSS cparasitic c=5f
xw4 dqn VSS cparasitic c=5f
* reset retiming: RSTB (and its complement) -> two rising-edge flip-flops on CK (xra/xrb,
* xrc/xrd, the first and last at 0.2 mA); xrbf turns rdn into rfn (VDD in reset, VSS when running),
* the gate of the slave's forcing branch (its twin in the slave and both in the master have their
* gates at VSS: equal loads). The first latch's setup is the aperture of the count.
xib1 RSTB rsn VDD VSS lo_inv wn=1u wp=2u
xra RSTB rsn CKN CKP rap ran vbl VDD VSS lo_rlatchf
xrb rap ran CKP CKN rbp rbn vbl VDD VSS lo_rlatch
xrc rbp rbn CKN CKP rcp rcn vbl VDD VSS lo_rlatch
xrd rcp rcn CKP CKN rdp rdn vbl VDD VSS lo_rlatchf
xrbf rdn rdp rfn rfp VDD VSS lo_rdrv
xw5 rfn VSS cparasitic c=3f

* select inverters: each port sees one small gate (the 30 fF select wire and these 4-17 fF), and
* the select switches get edges of their own: the ROT pair drives two 48 um switch gates (~150 fF,
* inv_tt Wn=4 FO4 78 ps 20-80 %, here FO ~9), each SG one 32 um gate (~50 fF, Wn=2 FO ~6). Each
* complement comes from the other port, so both switches of a pair move together.
xir ROTLB rot VDD VSS lo_inv wn=4u wp=8u ngp=2
xirb ROTL rotb VDD VSS lo_inv wn=4u wp=8u ngp=2
xisi SGILB sgi VDD VSS lo_inv wn=2u wp=4u
xisib SGIL sgib VDD VSS lo_inv wn=2u wp=4u
xisq SGQLB sgq VDD VSS lo_inv wn=2u wp=4u
xisqb SGQL sgqb VDD VSS lo_inv wn=2u wp=4u

* per carrier: polarity crossbar, delay of the rotated path, ROT select and driver
xxi dip din sgi sgib xip xin vbl VDD VSS lo_xbar
xxq dqp dqn sgq sgqb xqp xqn vbl VDD VSS lo_xbar
xdi xip xin rip rin vbl VDD VSS lo_dly
xdq xqp xqn rqp rqn vbl VDD VSS lo_dly
* the 30 fF of wire on each LO line is counted in quad (cells/dill_phasor.sp)
xvi xip xin rip rin rot rotb LOIP LOIN vbl VDD VSS lo_drv
xvq xqp xqn rqp rqn rot rotb LOQP LOQN vbl VDD VSS lo_drv
.ends lo_gen
