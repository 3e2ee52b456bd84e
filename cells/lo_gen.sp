* lo_gen: carrier generator of dill-phasor: I and Q at 2.5 GHz from the 5 GHz clock, each with its
* polarity and its direct or rotated (about 45 deg later) phase, driving the quad's switch gates.
*
* Divider (master xm -> I on dip/din, slave xs -> Q on dqp/dqn; Q lags I by the clock's high time)
* -> per carrier: polarity crossbar (lo_xbar) -> retiming latch (lo_tlatch, clocked as the divider
* latch of that carrier) -> direct pair of the driver, and -> delay stage (lo_dly) -> rotated pair
* of the driver; the driver (lo_drv) is the ROT select. All CML after the divider. The retiming
* latch launches each carrier's edges from the clock again after the polarity is chosen, so that
* the divider's and the crossbar's edge errors (which flip with the polarity, and give duty terms)
* do not reach the LO lines; its own errors do not flip with the polarity. Its regeneration also
* gives the driver square 0.5 V inputs. Direct path: retimer, driver; rotated: retimer, delay
* stage, driver. Reset: RSTB retimed to CK by xra..xrd; the divider's I output first rises on the
* 4th CKP rising edge after RSTB rises; the Q retiming latch is held at Q = 0 with the slave.
*
* Ports: CKP CKN 5 GHz, 0.3 V p-p a side about 0.75 V (each line drives four 48 um clock-pair
* gates and the reset chain's). RSTB CMOS, active low. ROTL SGIL SGQL and complements: CMOS,
* 1 = rotated / I inverted / Q inverted (LOIP follows dip when SGIL = ROTL = 0), each straight onto
* select switch gates: ROTL and ROTLB ~135 fF each, the SG lines ~22 fF each.
* VBN: CML tail gate (sg13_lv_nmos w=4u l=0.5u ng=2 carries 100 uA at tt); lo_gen draws no current
* from it. LOIP LOIN LOQP LOQN: CML into the quad gates (about 245 fF a line with wire); at tt
* high VDD - 0.014 V, low VDD - 0.40 V, crossing VDD - 0.22 V (tb/blocks/lo_gen_tb.sp, quad as
* load); swing 0.30 V at ss_hot, 0.32 V at ss_cold, 0.46 V at ff_cold. Supply current 10.1 mA at
* tt, 7.7 mA at ss_hot, 12.9 mA at ff_cold.
*
* Sizing: tables/mos_<corner>.csv (|VDS| 0.4 V). A tail unit is the VBN reference device, 4u/0.5u
* ng=2 at 100 uA (25 uA/um); every tail follows VBN, about 75 % of tt at ss_hot. rppd: R ~ 260
* ohm/sq x l/w + 35 ohm um/w at tt (+10 % at wcs); sigma about 1.5 %/sqrt(w l / um2), and about
* 1 fF a node for the areas here, so loads are drawn large. sg13_lv_nmos VGS sigma (kit mismatch,
* 60 draws, 25 uA/um): 12u/0.13u 4.3 mV, 24u/0.13u 3.1, 40u/0.13u 2.4 (at L=0.13 the kit's
* length spread sets a floor of about 2 mV), 16u/0.2u 2.0.
* Reasons behind the sizes and what failed before: notes/failures.md (lo_gen).

* CMOS inverter, L = 0.13 um; sizes per instance (tables/inv_tt.csv rows).
.subckt lo_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv

* Divider CML latch, 0.8 mA; transparent while CK > CKB. D = (DP, DN), Q = (QP, QN). FP/FN: gates of
* a third branch of the tail into QP/QN (reset): at VDD it takes the tail and holds Q = 0.
* Its load is its own latch and two crossbar gates (6 um) a node; the retiming latch behind the
* crossbar sets the LO edges, so the divider needs only to divide, with swing for the crossbar.
.subckt lo_dlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads 607 ohm (w=4u l=9.1u, 36 um2: 0.26 % sigma): 0.39 V a side at tt as run (the tail in
* triode under the 0.75 V clock), 0.26 V at ss_hot
xrp VDD QP VSS rppd w=4u l=9.1u
xrn VDD QN VSS rppd w=4u l=9.1u
* track pair: 0.4 mA each at balance in 10 um = 40 uA/um, mos_tt n L=0.13 VGS 0.70 gm/ID 7.7
xdp QN DP st VSS sg13_lv_nmos w=10u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=10u l=0.13u ng=2
* latch pair: 50 uA/um at balance, gm/ID 7.2: gm*R = 2.9 mS * 607 = 1.7
xlp QN QP sh VSS sg13_lv_nmos w=8u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=8u l=0.13u ng=2
* clock pair: 0.8 mA in 48 um = 17 uA/um, VGS 0.62: tail node ~0.24 V
xct st CK t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xch sh CKB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* forcing branch: gate at VDD, 57.6 uA/um x 12 um = 0.7 mA at VGS 0.75 V, more at its ~0.95 V:
* the whole tail
xfp QP FP t VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=12u l=0.13u ng=2
* tail: 8 units (0.8 mA), 32u/0.5u ng=16
xt t VBN VSS VSS sg13_lv_nmos w=32u l=0.5u ng=16
.ends lo_dlatch

* Retiming latch of one carrier, 1.4 mA; transparent while CK > CKB, the same clock phase as the
* divider latch that makes this carrier, with D = that latch's own D through the crossbar, which
* crosses about 25 ps (tt) before CK does: its output edges start at CK's edges, and what the
* crossbar's timing still moves leaks through its track pair (notes/failures.md). It drives the
* driver's direct pair (24 um) and the delay stage (16u/0.2u): ~60 fF a node with its drains.
* FP/FN as in lo_dlatch (reset: the Q carrier's latch holds Q = 0 with the slave).
.subckt lo_tlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads 460 ohm (w=5u l=8.6u, 43 um2: 0.23 % sigma, ~2.4 fF): 0.55 V a side at tt, 0.41 V at
* ss_hot, enough to switch the driver's 24 um pair fully
xrp VDD QP VSS rppd w=5u l=8.6u
xrn VDD QN VSS rppd w=5u l=8.6u
* track pair: 0.7 mA each at balance in 12 um = 58 uA/um, mos_tt n L=0.13 VGS 0.75 gm/ID 6.6;
* L=0.13 for speed (16u/0.2u pairs here cost 2 % of carrier at ss_hot)
xdp QN DP st VSS sg13_lv_nmos w=12u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=12u l=0.13u ng=2
* latch pair: the same density: gm*R = 6.6 * 0.7 mA * 460 = 2.1
xlp QN QP sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=12u l=0.13u ng=2
* clock pair: 1.4 mA in 48 um = 29 uA/um, VGS 0.66
xct st CK t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xch sh CKB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* forcing branch as in lo_dlatch (the I carrier's has its gates at VSS: equal loads)
xfp QP FP t VSS sg13_lv_nmos w=12u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=12u l=0.13u ng=2
* tail: 14 units (1.4 mA), 56u/0.5u ng=28
xt t VBN VSS VSS sg13_lv_nmos w=56u l=0.5u ng=28
.ends lo_tlatch

* Reset retimer CML latch, 0.1 mA; transparent while CK > CKB.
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

* First and last reset retimer latch, 0.2 mA, 0.5 V swing: the first for a short setup, the last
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

* Reset driver: the forcing gate of the slave and of the Q retiming latch, from the last reset
* retimer latch, at CMOS levels: VDD in reset, VSS when running, the same gate voltage as the idle
* forcing devices (gates at VSS), so I and Q load alike.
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
* The select switches steer one tail between the pairs, one on as the other turns off. It drives the
* retiming latch's track pair only (12 um, ~20 fF a node): small and fast, for the latch's setup.
.subckt lo_xbar INP INN SG SGB OUTP OUTN VBN VDD VSS
* loads 1.2 kohm (w=2u l=9u, 18 um2: 0.36 %): 0.6 V a side at 0.5 mA
xrp VDD OUTP VSS rppd w=2u l=9u
xrn VDD OUTN VSS rppd w=2u l=9u
* pairs: 0.25 mA each at balance in 6 um = 42 uA/um, mos_tt n L=0.13 VGS 0.70 gm/ID 7.7; their
* offsets (4.9 mV) move only the latch's data, not its edges
xa1 OUTN INP sa VSS sg13_lv_nmos w=6u l=0.13u ng=2
xa2 OUTP INN sa VSS sg13_lv_nmos w=6u l=0.13u ng=2
xb1 OUTP INP sb VSS sg13_lv_nmos w=6u l=0.13u ng=2
xb2 OUTN INN sb VSS sg13_lv_nmos w=6u l=0.13u ng=2
* select switches, gate at VDD: 0.8 mS/um at VDS 30 mV (tt): 13 mS, 40 mV at 0.5 mA
xsa sa SGB t VSS sg13_lv_nmos w=16u l=0.13u ng=2
xsb sb SG t VSS sg13_lv_nmos w=16u l=0.13u ng=2
* tail: 5 units (0.5 mA), 20u/0.5u ng=10
xt t VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xw1 OUTP VSS cparasitic c=3f
xw2 OUTN VSS cparasitic c=3f
.ends lo_xbar

* Delay stage of the rotated path: its output pole, 1.15 kohm into the driver's rotated gates
* (40u/0.13u, ~55 fF) and its own drains and wire, ~75 fF, sets theta_rot; at the limiter output
* (carrier bench) 45.6 deg at tt, 48.1 ss_hot, 47.1 ss_cold, 43.2 ff_cold. OUTP follows INP.
.subckt lo_dly INP INN OUTP OUTN VBN VDD VSS
* loads 1.15 kohm (w=4u l=17.5u, 70 um2: 0.18 %): 0.46 V a side at 0.4 mA; the load's mismatch
* moves the pole of one side (rot_skew)
xrp VDD OUTP VSS rppd w=4u l=17.5u
xrn VDD OUTN VSS rppd w=4u l=17.5u
* pair: 0.2 mA each at balance in 16 um = 12.5 uA/um, mos_tt n L=0.2 VGS 0.53 gm/ID 10.8; L=0.2
* for matching (2.0 mV against 4.3 mV at 12u/0.13u), its edge is slow anyway
xa OUTN INP t VSS sg13_lv_nmos w=16u l=0.2u ng=4
xb OUTP INN t VSS sg13_lv_nmos w=16u l=0.2u ng=4
* tail: 4 units (0.4 mA), 16u/0.5u ng=8
xt t VBN VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
xw1 OUTP VSS cparasitic c=3f
xw2 OUTN VSS cparasitic c=3f
.ends lo_dly

* ROT select and quad driver of one carrier: OUTP follows DP while ROT = 0, RP while ROT = 1. The two
* pairs share the loads; the select switches steer one tail between them.
.subckt lo_drv DP DN RP RN ROT ROTB OUTP OUTN VBN VDD VSS
* loads 216 ohm (w=8u l=6.4u, 51 um2: 0.21 %) into ~245 fF a line (quad gate and wire) and these
* drains (~45 fF): 2.1 mA gives 0.45 V when fully switched at tt, 0.33 V at ss_hot (the tail at
* 75 %, R +10 %): the LO's fundamental, not its edge rate, sets the carrier, and the tail current
* holds it at the slow corner (1.5 mA into 199 ohm left 0.17 V at ss_hot); tau ~60 ps
xrp VDD OUTP VSS rppd w=8u l=6.4u
xrn VDD OUTN VSS rppd w=8u l=6.4u
* direct pair: 1.05 mA each at balance in 24 um = 44 uA/um, mos_tt n L=0.13 VGS 0.70 gm/ID 7.7:
* switches fully at about +-0.3 V, the retiming latch gives +-0.55 V (tt) and +-0.41 V (ss_hot);
* L=0.13 and 24 um keep its drains off the LO line (32u/0.2u pairs: 7 % less carrier at ss_hot)
xd1 OUTN DP sd VSS sg13_lv_nmos w=24u l=0.13u ng=4
xd2 OUTP DN sd VSS sg13_lv_nmos w=24u l=0.13u ng=4
* rotated pair wider (26 uA/um, gm/ID 9.1): it switches fully on the delay stage's softer, smaller
* edge, and its gates are the delay stage's capacitance (no MOS capacitor there)
xr1 OUTN RP sr VSS sg13_lv_nmos w=40u l=0.13u ng=8
xr2 OUTP RN sr VSS sg13_lv_nmos w=40u l=0.13u ng=8
* select switches, gate at VDD: 0.8 mS/um at VDS 30 mV (tt): 38 mS, 55 mV at 2.1 mA
xsd sd ROTB t VSS sg13_lv_nmos w=48u l=0.13u ng=8
xsr sr ROT t VSS sg13_lv_nmos w=48u l=0.13u ng=8
* tail: 21 units (2.1 mA), 84u/0.5u ng=42
xt t VBN VSS VSS sg13_lv_nmos w=84u l=0.5u ng=42
.ends lo_drv

* ---------------------------------------------------------------------------------------------
.subckt lo_gen CKP CKN RSTB ROTL ROTLB SGIL SGILB SGQL SGQLB VBN LOIP LOIN LOQP LOQN VDD VSS
* local VBN copy (vbl): no DC current flows, so vbl = VBN; rppd 2.7 kohm (w=0.5u l=5u) into
* 20u/10u ng=2 (mos_tt n L=10 Cgg 82 fF/um at 0.57 V: 1.6 pF): 4 ns, so that the tails' kicks
* (clocked drains, select changes) stay off the VBN that the limiter shares
xrv VBN vbl VSS rppd w=0.5u l=5u
xdec VSS vbl VSS VSS sg13_lv_nmos w=20u l=10u ng=2
* clock distribution to eight latches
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
* the gate of the forcing branch of the slave and of the Q retiming latch (the other forcing
* branches have their gates at VSS: equal loads). The first latch's setup is the aperture of the count.
xib1 RSTB rsn VDD VSS lo_inv wn=1u wp=2u
xra RSTB rsn CKN CKP rap ran vbl VDD VSS lo_rlatchf
xrb rap ran CKP CKN rbp rbn vbl VDD VSS lo_rlatch
xrc rbp rbn CKN CKP rcp rcn vbl VDD VSS lo_rlatch
xrd rcp rcn CKP CKN rdp rdn vbl VDD VSS lo_rlatchf
xrbf rdn rdp rfn rfp VDD VSS lo_rdrv
xw5 rfn VSS cparasitic c=3f

* selects: the ports drive the select switches' gates directly (sample_ff's line drivers, one
* inverter after its flip-flops): ROTL/ROTLB each two 48 um gates (~135 fF), SGIL etc. one 16 um
* gate (~22 fF). An inverter here added 50-130 ps to the time from SCLK to the LO lines, and a
* polarity or carrier change reaches the LO only on a retiming latch's clock edge (notes/failures.md,
* settling). Both switches of a pair move together: sample_ff drives the two lines from the two
* outputs of one flip-flop.

* per carrier: polarity crossbar, retiming latch, delay of the rotated path, ROT select and driver.
* I: the crossbar takes not Q (the master's D) and its latch is clocked as the master, so that tip
* follows dip; Q: the crossbar takes I (the slave's D), its latch is clocked as the slave.
xxi dqn dqp SGIL SGILB xip xin vbl VDD VSS lo_xbar
xxq dip din SGQL SGQLB xqp xqn vbl VDD VSS lo_xbar
xti xip xin CKP CKN tip tin VSS VSS vbl VDD VSS lo_tlatch
xtq xqp xqn CKN CKP tqp tqn rfn VSS vbl VDD VSS lo_tlatch
xdi tip tin rip rin vbl VDD VSS lo_dly
xdq tqp tqn rqp rqn vbl VDD VSS lo_dly
* the 30 fF of wire on each LO line is counted in quad (cells/dill_phasor.sp)
xvi tip tin rip rin ROTL ROTLB LOIP LOIN vbl VDD VSS lo_drv
xvq tqp tqn rqp rqn ROTL ROTLB LOQP LOQN vbl VDD VSS lo_drv
.ends lo_gen
