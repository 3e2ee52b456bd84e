* lo_gen: 2.5 GHz I/Q carriers, polarity and pre-rotation, CML quad drivers

* CMOS inverter, L 0.13
.subckt lo_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv

* Divider CML latch, 0.8 mA; transparent while CK > CKB; FP/FN force Q = 0
.subckt lo_dlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads 607 ohm, 36 um2: 0.26 % sigma, 0.39 V swing
xrp VDD QP VSS rppd w=4u l=9.1u
xrn VDD QN VSS rppd w=4u l=9.1u
* track pair: 40 uA/um, gm/ID 7.7
xdp QN DP st VSS sg13_lv_nmos w=10u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=10u l=0.13u ng=2
* latch pair: gm R = 1.7
xlp QN QP sh VSS sg13_lv_nmos w=8u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=8u l=0.13u ng=2
* clock pair: 17 uA/um, VGS 0.62
xct st CK t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xch sh CKB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* forcing branch: takes the whole tail
xfp QP FP t VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=12u l=0.13u ng=2
* tail: 8 units
xt t VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16
.ends lo_dlatch

* Retiming latch, 1.4 mA; clocked as its carrier's divider latch
.subckt lo_tlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads 460 ohm, 43 um2: 0.55 V swing
xrp VDD QP VSS rppd w=5u l=8.6u
xrn VDD QN VSS rppd w=5u l=8.6u
* track pair: 58 uA/um, L 0.13 for speed
xdp QN DP st VSS sg13_lv_nmos w=12u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=12u l=0.13u ng=2
* latch pair: gm R = 2.1
xlp QN QP sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
* clock pair: 29 uA/um
xct st CK t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xch sh CKB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* forcing branch
xfp QP FP t VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=12u l=0.13u ng=2
* tail: 14 units
xt t VBN VSS VSS sg13_lv_nmos w=56u l=0.5u ng=28
.ends lo_tlatch

* Reset retimer latch, 0.1 mA
.subckt lo_rlatch DP DN CK CKB QP QN VBN VDD VSS
* loads 3.44 kohm: 0.34 V, tau 28 ps
xrp VDD QP VSS rppd w=0.5u l=6.5u
xrn VDD QN VSS rppd w=0.5u l=6.5u
* track pair: 17 uA/um
xdp QN DP st VSS sg13_lv_nmos w=3u l=0.13u
xdn QP DN st VSS sg13_lv_nmos w=3u l=0.13u
* latch pair: gm R = 1.5
xlp QN QP sh VSS sg13_lv_nmos w=2u l=0.13u
xln QP QN sh VSS sg13_lv_nmos w=2u l=0.13u
* clock pair: 25 uA/um
xct st CK t VSS sg13_lv_nmos w=4u l=0.13u
xch sh CKB t VSS sg13_lv_nmos w=4u l=0.13u
* tail: 1 unit
xt t VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
.ends lo_rlatch

* Reset retimer latch, 0.2 mA, 0.5 V swing (first and last)
.subckt lo_rlatchf DP DN CK CKB QP QN VBN VDD VSS
* loads 2.5 kohm: 0.48 V
xrp VDD QP VSS rppd w=1u l=9.5u
xrn VDD QN VSS rppd w=1u l=9.5u
* pairs: lo_rlatch's densities, twice the current
xdp QN DP st VSS sg13_lv_nmos w=6u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=6u l=0.13u ng=2
xlp QN QP sh VSS sg13_lv_nmos w=4u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=4u l=0.13u ng=2
xct st CK t VSS sg13_lv_nmos w=8u l=0.13u ng=2
xch sh CKB t VSS sg13_lv_nmos w=8u l=0.13u ng=2
* tail: 2 units
xt t VBN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4
.ends lo_rlatchf

* Reset driver: CML to CMOS forcing gate
.subckt lo_rdrv INP INN OUTP OUTN VDD VSS
* Wp/Wn 1.25: balanced at 0.72..1.2 V in
xna OUTN INP VSS VSS sg13_lv_nmos w=2u l=0.13u
xnb OUTP INN VSS VSS sg13_lv_nmos w=2u l=0.13u
xpa OUTN OUTP VDD VDD sg13_lv_pmos w=2.5u l=0.13u
xpb OUTP OUTN VDD VDD sg13_lv_pmos w=2.5u l=0.13u
.ends lo_rdrv

* Polarity crossbar, 0.5 mA; OUTP follows INP while SG = 0
.subckt lo_xbar INP INN SG SGB OUTP OUTN VBN VDD VSS
* loads 1.2 kohm, 18 um2: 0.6 V
xrp VDD OUTP VSS rppd w=2u l=9u
xrn VDD OUTN VSS rppd w=2u l=9u
* pairs: 42 uA/um, gm/ID 7.7
xa1 OUTN INP sa VSS sg13_lv_nmos w=6u l=0.13u ng=2
xa2 OUTP INN sa VSS sg13_lv_nmos w=6u l=0.13u ng=2
xb1 OUTP INP sb VSS sg13_lv_nmos w=6u l=0.13u ng=2
xb2 OUTN INN sb VSS sg13_lv_nmos w=6u l=0.13u ng=2
* select switches: 40 mV drop
xsa sa SGB t VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsb sb SG t VSS sg13_lv_nmos w=16u l=0.13u ng=2
* tail: 5 units
xt t VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xw1 OUTP VSS cparasitic c=3f
xw2 OUTN VSS cparasitic c=3f
.ends lo_xbar

* Delay stage, 0.4 mA; its output pole sets theta_rot
.subckt lo_dly INP INN OUTP OUTN VBN VDD VSS
* loads 1.15 kohm, 70 um2: pole into ~75 fF
xrp VDD OUTP VSS rppd w=4u l=17.5u
xrn VDD OUTN VSS rppd w=4u l=17.5u
* pair: L 0.2 for matching, 2.0 mV
xa OUTN INP t VSS sg13_lv_nmos w=16u l=0.2u ng=4
xb OUTP INN t VSS sg13_lv_nmos w=16u l=0.2u ng=4
* tail: 4 units
xt t VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
xw1 OUTP VSS cparasitic c=3f
xw2 OUTN VSS cparasitic c=3f
.ends lo_dly

* ROT select and quad driver, 2.1 mA; OUTP follows DP while ROT = 0
.subckt lo_drv DP DN RP RN ROT ROTB OUTP OUTN VBN VDD VSS
* loads 216 ohm: 0.45 V swing, tau 60 ps
xrp VDD OUTP VSS rppd w=8u l=6.4u
xrn VDD OUTN VSS rppd w=8u l=6.4u
* direct pair: 44 uA/um, switches at 0.3 V
xd1 OUTN DP sd VSS sg13_lv_nmos w=24u l=0.13u ng=4
xd2 OUTP DN sd VSS sg13_lv_nmos w=24u l=0.13u ng=4
* rotated pair: wider for the softer edge
xr1 OUTN RP sr VSS sg13_lv_nmos w=40u l=0.13u ng=8
xr2 OUTP RN sr VSS sg13_lv_nmos w=40u l=0.13u ng=8
* select switches: 55 mV drop
xsd sd ROTB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xsr sr ROT t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* tail: 21 units
xt t VBN VSS VSS sg13_lv_nmos w=84u l=0.5u ng=42
.ends lo_drv

.subckt lo_gen CKP CKN RSTB ROTL ROTLB SGIL SGILB SGQL SGQLB VBN LOIP LOIN LOQP LOQN VDD VSS
* local VBN filter: 2.7 kohm, 1.6 pF
xrv VBN vbl VSS rppd w=0.5u l=5u
xdec VSS vbl VSS VSS sg13_lv_nmos w=20u l=10u ng=2
* clock wires
xwcp CKP VSS cparasitic c=10f
xwcn CKN VSS cparasitic c=10f

* divide-by-2: master I, slave Q
xm dqn dqp CKP CKN dip din VSS VSS vbl VDD VSS lo_dlatch
xs dip din CKN CKP dqp dqn rfn VSS vbl VDD VSS lo_dlatch
xw1 dip VSS cparasitic c=5f
xw2 din VSS cparasitic c=5f
xw3 dqp VSS cparasitic c=5f
xw4 dqn VSS cparasitic c=5f
* reset retiming
xib1 RSTB rsn VDD VSS lo_inv wn=1u wp=2u
xra RSTB rsn CKN CKP rap ran vbl VDD VSS lo_rlatchf
xrb rap ran CKP CKN rbp rbn vbl VDD VSS lo_rlatch
xrc rbp rbn CKN CKP rcp rcn vbl VDD VSS lo_rlatch
xrd rcp rcn CKP CKN rdp rdn vbl VDD VSS lo_rlatchf
xrbf rdn rdp rfn rfp VDD VSS lo_rdrv
xw5 rfn VSS cparasitic c=3f

* polarity crossbars
xxi dqn dqp SGIL SGILB xip xin vbl VDD VSS lo_xbar
xxq dip din SGQL SGQLB xqp xqn vbl VDD VSS lo_xbar
* retiming latches
xti xip xin CKP CKN tip tin VSS VSS vbl VDD VSS lo_tlatch
xtq xqp xqn CKN CKP tqp tqn rfn VSS vbl VDD VSS lo_tlatch
* delay stages
xdi tip tin rip rin vbl VDD VSS lo_dly
xdq tqp tqn rqp rqn vbl VDD VSS lo_dly
* ROT select and drivers
xvi tip tin rip rin ROTL ROTLB LOIP LOIN vbl VDD VSS lo_drv
xvq tqp tqn rqp rqn ROTL ROTLB LOQP LOQN vbl VDD VSS lo_drv
.ends lo_gen
