* lo_gen: carrier generator of dill-phasor (2.5 GHz from the 5 GHz clock CKP/CKN)
*
* CML master-slave divide-by-2 -> CML buffer and CML-to-CMOS converter per carrier -> direct and
* rotated CMOS paths per polarity -> 4:1 select per carrier (direct/rotated x true/inverted) ->
* CML drivers with slow edges into the quad gates.
*
* Divider: master xm is transparent while CKP > CKN and takes the inverted slave output; its
* output is I (dip/din). Slave xs is transparent while CKN > CKP; its output is Q (dqp/dqn), which
* therefore lags I by the CK high time, 100 ps = 90 degrees of the carrier. I changes only on
* CKP rising edges and Q only on CKP falling edges, so each has 50 % duty whatever CK's duty.
*
* Reset (R11): RSTB (CMOS, active low) is retimed by two rising-edge CML flip-flops on CK
* (latches xra/xrb, xrc/xrd). While reset, rfn (CMOS, from xrd through xrbf) holds the slave at
* Q = 0 (dqp low) through a third branch of its tail; the master then holds I = 1 (dip high).
* xrd changes just after a CKP rising edge e2, and rfn falls through the clock's high level about
* 60 ps later (tt), while the slave is holding: the slave keeps 0, takes I = 1 at the next CKP
* falling edge, and I falls at e2 + 1 and rises at e2 + 2. The window for the release is from e2
* to ~40 ps before e2 + 1, so the count holds with ~+/-50 ps of spread in the reset path.
*   Relation: let e1 be the first CKP rising edge (rising crossing of CKP - CKN) that follows
*   RSTB's rising edge (VDD/2 at the pin) by more than the setup of xra. Then dip - din falls
*   just after e1 + 2 and has its first rising crossing just after e1 + 3: the 4th CKP rising
*   edge counted from RSTB's rise (e1 being the 1st). From then on I rises one latch delay after
*   every second CKP rising edge: I lags that CKP edge by 54 ps at tt (49 degrees of the
*   carrier; ss_cold 62 ps, ss_hot 61 ps, ff_cold 49 ps). Bench tb/blocks/lo_gen_tb.sp: two
*   starts, RSTB 89 ps and 110 ps after a CKP rising edge at tt (in the high and in the low half
*   of CK), give the same count at tt, ss_cold, ss_hot and ff_cold. A start with RSTB 67 ps
*   before e1 at ss_cold (slower first latch) gave 5: that is the setup of xra, the aperture.
*
* Rotated path: two CMOS inverters (xr1, xr2 in lo_path) added between otherwise equal stages,
* ~54 ps at tt (tables/inv_tt.csv Wn=1 FO1: 26 ps a stage). theta_rot measured with the quad as
* load: 48.6 deg tt, 58.6 ss_cold, 63.5 ss_hot, 34.5 ff_cold (target 35..60, limit 20..70).
*
* Ports: CKP CKN clock (0.3 V p-p per side, CM 0.75 V); RSTB CMOS active low; ROTL SGIL SGQL
* (+ complements) CMOS selects, 1 = rotated / I inverted / Q inverted; VBN tail mirror gate
* (reference sg13_lv_nmos w=4u l=0.5u ng=2 at 100 uA, tt); LOIP LOIN LOQP LOQN CML to the quad
* gates, high VDD (+14 mV of overshoot), low VDD - 0.30 V at tt (0.25 V at ss, 0.35 V at ff_cold:
* the tails follow the VDD-referred bias).
*
* Sizing: tables/mos_tt.csv (sg13_lv, |VDS| = 0.4 V) and tables/inv_tt.csv. A tail "unit" is the
* reference device, 4u/0.5u ng=2 at 100 uA: 25 uA/um, mos_tt n L=0.5 VGS=0.575 gm/ID=6.7.
* rppd values measured at tt (build/runs/lo_gen_char): w=2u l=4.9u 668 ohm, w=0.5u l=6.5u
* 3.44 kohm, w=4u l=2.8u 199 ohm, w=1u l=10u 2.64 kohm (R ~ 260 ohm/sq * l/w + ~35 ohm um/w).
* Current at tt (build/runs/lo_gen_split_tt, split supplies, quad as load): divider 1.05 mA, reset
* retiming 0.70, CML buffers 0.56, converters 1.00, CMOS paths 1.21, selects 1.44, drivers 2.70:
* 8.66 mA in all.

* ---------------------------------------------------------------------------------------------
* CMOS inverter, L = 0.13 um; sizes per instance (tables/inv_tt.csv rows).
.subckt lo_inv A Y VDD VSS wn=1u wp=2u ngn=1 ngp=1
xn Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
xp Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
.ends lo_inv


* Tristate inverter, driving while EN = 1: stacks of 2, input devices next to the output, each
* 2x a wn/2wn inverter (default n 2 um, p 4 um: the drive of a 1/2 inverter).
.subckt lo_tinv A Y EN ENB VDD VSS wn=2u wp=4u
xpe m1 ENB VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=2
xpa Y A m1 VDD sg13_lv_pmos w={wp} l=0.13u ng=2
xna Y A m2 VSS sg13_lv_nmos w={wn} l=0.13u
xne m2 EN VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends lo_tinv

* ---------------------------------------------------------------------------------------------
* Divider CML latch, 0.6 mA; transparent while CK > CKB. D = (DP, DN), Q = (QP, QN).
* FP/FN: gates of a third branch of the tail into QP/QN. With FP at VDD (0.3 V above the clock's
* high level) it takes the tail and holds Q = 0 at the normal levels; at VSS it is off.
.subckt lo_dlatch DP DN CK CKB QP QN FP FN VBN VDD VSS
* loads: 1.0 kohm x ~0.5 mA = 0.5 V per side (the tail runs below 0.6 mA, its VDS being ~0.25 V
* under the 0.75 V clock). At 890 ohm and a 20 um clock pair the swing fell to 0.29 V at ss_hot
* (tail ~77 uA a unit from the VDD-referred bias, tail in triode) and the CML buffers no longer
* switched fully (build/runs/lo_gen_dbg_ssh).
xrp VDD QP VSS rppd w=2u l=7.5u
xrn VDD QN VSS rppd w=2u l=7.5u
* track pair: ~0.25 mA each at balance in 8 um = 31 uA/um, mos_tt n L=0.13 gm/ID ~8.5 (gm/ID 9:
* 27.6 uA/um); switches fully with the 0.45 V swing. Small, so that a node is ~25 fF: tau ~22 ps
xdp QN DP st VSS sg13_lv_nmos w=8u l=0.13u ng=2
xdn QP DN st VSS sg13_lv_nmos w=8u l=0.13u ng=2
* latch pair: 42 uA/um at balance, gm/ID ~7.5: gm*R = 1.9 mS * 1.0 k = 1.9 > 1
xlp QN QP sh VSS sg13_lv_nmos w=6u l=0.13u ng=2
xln QP QN sh VSS sg13_lv_nmos w=6u l=0.13u ng=2
* clock pair: 0.6 mA in one device in 30 um, 20 uA/um, mos_tt n L=0.13 gm/ID 10 (VGS 0.62 V): the
* tail node sits ~0.28 V under CK high 0.9 V
xct st CK t VSS sg13_lv_nmos w=30u l=0.13u ng=6
xch sh CKB t VSS sg13_lv_nmos w=30u l=0.13u ng=6
* forcing branch: 0.55 mA at VGS 0.75 V in 10 um (mos_tt n L=0.13 VGS 0.75: 57.6 uA/um), so the
* tail node rises to ~0.45 V and the clock device at 0.9 V keeps < 10 %
xfp QP FP t VSS sg13_lv_nmos w=10u l=0.13u ng=2
xfn QN FN t VSS sg13_lv_nmos w=10u l=0.13u ng=2
* tail: 6 units (6 x 100 uA), 24u/0.5u ng=12, same finger as the reference
xt t VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=12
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
* CML buffer in front of each converter: takes the divider's ~0.45 V swing and gives 0.6 V
* (VDD - 0.6 V .. VDD), which the converter needs, with sharper edges, and isolates the divider.
.subckt lo_cbuf INP INN OUTP OUTN VBN VDD VSS
* loads: 2.2 kohm x 0.3 mA = 0.66 V (0.5 V left at ss_hot's lower tail current); ~8 fF a
* node: tau ~18 ps
xrp VDD OUTP VSS rppd w=1u l=8.3u
xrn VDD OUTN VSS rppd w=1u l=8.3u
* pair: 0.3 mA in 6 um = 50 uA/um with all the current, mos_tt n L=0.13 gm/ID 7 (VGS 0.73 V):
* tail node ~0.47 V, the off device 0.28 V below its source
xa OUTN INP t VSS sg13_lv_nmos w=6u l=0.13u ng=2
xb OUTP INN t VSS sg13_lv_nmos w=6u l=0.13u ng=2
* tail: 3 units (300 uA), 12u/0.5u ng=6
xt t VBN VSS VSS sg13_lv_nmos w=12u l=0.5u ng=6
.ends lo_cbuf

* CML-to-CMOS converter (ratioed, cross-coupled PMOS): two NMOS with sources at VSS take the CML
* pair (VDD - 0.6 V .. VDD) on their gates; cross-coupled PMOS loads. Static state: the NMOS with
* its gate at VDD pulls its node to VSS and turns the other side's PMOS fully on, which holds that
* node at VDD against the NMOS whose gate is at VDD - 0.6 V. Sizing (mos_tt L=0.13, |VDS| 0.4 V):
* n 16 uA/um at 0.6 V and 313 uA/um at 1.2 V, p 143 uA/um at VSG 1.2 V; Wp/Wn = 1.1 puts the
* PMOS at the mean of the two NMOS currents, so fall and rise see ~+/-150 uA/um of Wn (balance
* at 1.07 at ss_cold, 1.09 at ff_cold; it works for Wp/Wn 0.2..2 at every corner). No mirror,
* no tail: defined at DC; static current ~30 uA. Its outputs s, r are both low at each
* transition (the rising one waits for the falling one): each input crossing gives an early
* edge (the falling one, driven by the input) and a late edge (the rising one): ~45 and ~120 ps
* after the crossing at ss_cold, single-ended duty ~31 % (build/runs/lo_gen_dbg_ssc). Stage 2
* averages them: OUTP is driven by two equal inverters with joined outputs, one from r (not r:
* early rising, late falling, one stage) and one from sb = not s (s: late rising, early falling,
* two stages), so each edge of OUTP is the mean of one early and one late edge plus 1.5 stages:
* 50 % duty at every corner. The two disagree only between the early and the late edge. OUTN is
* the mirror image. A set-reset latch (NAND, then NMOS set/reset with a keeper) took the late
* edges only: right at tt, too slow to flip within the ~120 ps pulses at ss_cold.
* OUTP follows INP.
.subckt lo_c2c INP INN OUTP OUTN VDD VSS
xna r INP VSS VSS sg13_lv_nmos w=2u l=0.13u
xnb s INN VSS VSS sg13_lv_nmos w=2u l=0.13u
xpa r s VDD VDD sg13_lv_pmos w=2.2u l=0.13u
xpb s r VDD VDD sg13_lv_pmos w=2.2u l=0.13u
* inverters 1/2 into two interpolator inputs (~2 fF): FO ~1 (inv_tt Wn=1 FO1 26 ps)
xis s sb VDD VSS lo_inv wn=1u wp=2u
xir r rb VDD VSS lo_inv wn=1u wp=2u
* interpolators 0.7/1.4: while the two disagree they draw ~150 uA (mos_tt n 313 uA/um at 1.2 V
* in saturation, shared with the PMOS), ~40 % of the time
xa1 r OUTP VDD VSS lo_inv wn=0.7u wp=1.4u
xa2 sb OUTP VDD VSS lo_inv wn=0.7u wp=1.4u
xb1 s OUTN VDD VSS lo_inv wn=0.7u wp=1.4u
xb2 rb OUTN VDD VSS lo_inv wn=0.7u wp=1.4u
.ends lo_c2c

* ---------------------------------------------------------------------------------------------
* One polarity's CMOS paths. The input stage is a 2:1 tristate mux: x1 = not INA (SG = 0) or
* not INB (SG = 1), so the polarity select (true/inverted) costs no extra stage; the P path takes
* INA = the converter's true output, the N path its complement. Direct: x1 -> xzd -> D; rotated:
* x1 -> xr1 -> xr2 -> xzr -> R. xzd and xzr drive the same select load, so R lags D by the two
* added inverters xr1, xr2 only.
.subckt lo_path INA INB SG SGB D R VDD VSS
xw0 INA VSS cparasitic c=2f
* input mux: two tristates 2u/4u (the drive of a 1/2 inverter) into xzd + xr1 + 2 fF
xma INA x1 SGB SG VDD VSS lo_tinv
xmb INB x1 SG SGB VDD VSS lo_tinv
xw1 x1 VSS cparasitic c=2f
* xzd, xzr drive one tristate input of the select (~5 fF) and 4 fF of wire: FO ~3
* (inv_tt Wn=1 FO2 34 ps, FO4 48 ps)
xzd x1 D VDD VSS lo_inv wn=1.5u wp=3u
* added delay: xr1 (0.9/1.8) at FO1.1 and xr2 (1/2) at FO1.5 into xzr, plus 1 fF each (inv_tt
* Wn=1 FO1 26 ps, FO2 34 ps): ~55 ps. Measured (tb/blocks/lo_gen_tb.sp): xr1, xr2 at 1.5/3 gave
* 39 deg at tt; at 1/2 46.4 deg (ss_cold 54.2, ff_cold 32.4); xr1 at 0.8/1.6 51.7 deg (ss_cold
* 61.7). The corner ratio is ~1.67, so tt is set near 49 deg to centre ff_cold and ss_cold in
* 35..60 deg. x1 is common to both paths, so its load makes no difference between them.
xr1 x1 r1 VDD VSS lo_inv wn=0.9u wp=1.8u
xw2 r1 VSS cparasitic c=1f
xr2 r1 r2 VDD VSS lo_inv wn=1u wp=2u
xw3 r2 VSS cparasitic c=1f
xzr r2 R VDD VSS lo_inv wn=1.5u wp=3u
* D and R run to the select cell: equal wire estimates
xw4 D VSS cparasitic c=4f
xw5 R VSS cparasitic c=4f
.ends lo_path

* Direct/rotated select of one carrier: OP = ROT ? PR : PD, ON = ROT ? NR : ND, each through a
* 2:1 tristate-inverter mux and two inverters. The OP chain takes the N signals (its mux
* inverts), so every path output sees one tristate gate.
.subckt lo_sel PD ND PR NR ROT ROTB OP ON VDD VSS
* tristates at 1.5x (n 3u, p 6u): each drives F1 as well as the two tristate drains
xa0 ND mp ROTB ROT VDD VSS lo_tinv wn=3u wp=6u
xa1 NR mp ROT ROTB VDD VSS lo_tinv wn=3u wp=6u
xb0 PD mn ROTB ROT VDD VSS lo_tinv wn=3u wp=6u
xb1 PR mn ROT ROTB VDD VSS lo_tinv wn=3u wp=6u
xw1 mp VSS cparasitic c=1f
xw2 mn VSS cparasitic c=1f
* buffers to the driver gates (20 um, ~12 fF with Miller, + 3 fF): F1 2/5, F2 5/12 (FO ~3,
* inv_ss_cold Wn=2..4 FO2 ~43 ps, 20-80 % ~48 ps: edges well inside the 200 ps half period at
* ss_cold); Wp/Wn 2.4 keeps rise and fall alike (mos_tt n 313, p 143 uA/um at full drive)
xf1p mp m1p VDD VSS lo_inv wn=2u wp=5u ngp=2
xf2p m1p OP VDD VSS lo_inv wn=5u wp=12u ngn=2 ngp=4
xf1n mn m1n VDD VSS lo_inv wn=2u wp=5u ngp=2
xf2n m1n ON VDD VSS lo_inv wn=5u wp=12u ngn=2 ngp=4
xw3 m1p VSS cparasitic c=1f
xw4 m1n VSS cparasitic c=1f
xw5 OP VSS cparasitic c=3f
xw6 ON VSS cparasitic c=3f
.ends lo_sel

* CML driver of one LO pair (OUTP follows INP). Load per line: quad switch gate ~190-210 fF
* (sg13_lv_nmos 160u/0.13u ng=32 at S 0.45 V, D 1.05 V, AC at 2.5 GHz, build/runs/lo_gen_char)
* + 30 fF wire (in quad) + ~15 fF own drain = ~245 fF; tau = 50 ps -> R = 200 ohm; 0.30 V ->
* 1.5 mA.
.subckt lo_drv INP INN OUTP OUTN VBN VDD VSS
xrp VDD OUTP VSS rppd w=4u l=2.8u
xrn VDD OUTN VSS rppd w=4u l=2.8u
* pair: 1.5 mA in 20 um = 75 uA/um when on, mos_tt n L=0.13 VGS ~0.79 V: tail node ~0.41 V
* with the gate at VDD
xa OUTN INP t VSS sg13_lv_nmos w=20u l=0.13u ng=4
xb OUTP INN t VSS sg13_lv_nmos w=20u l=0.13u ng=4
* tail: 15 units (1.5 mA), 60u/0.5u ng=30
xt t VBN VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30
.ends lo_drv

* ---------------------------------------------------------------------------------------------
.subckt lo_gen CKP CKN RSTB ROTL ROTLB SGIL SGILB SGQL SGQLB VBN LOIP LOIN LOQP LOQN VDD VSS
* VBN decoupling, MOS capacitor 20u/10u ng=2: mos_tt n L=10 Cgg 82 fF/um at 0.56 V -> 1.6 pF.
* Without it the tails' drains (divider tails at VDS ~0.23 V, at the triode edge, swinging at
* 5 GHz) pulled the mean of VBN 40 mV low in the transient (build/runs/lo_gen_quick): -30 % tail
* current everywhere.
xdec VSS VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2
* clock distribution to six latches
xwcp CKP VSS cparasitic c=10f
xwcn CKN VSS cparasitic c=10f

* divide-by-2: master (I) transparent on CKP high, D = not Q; slave (Q) on CKN high, D = I
xm dqn dqp CKP CKN dip din VSS VSS VBN VDD VSS lo_dlatch
xs dip din CKN CKP dqp dqn rfn VSS VBN VDD VSS lo_dlatch
xw1 dip VSS cparasitic c=5f
xw2 din VSS cparasitic c=5f
xw3 dqp VSS cparasitic c=5f
xw4 dqn VSS cparasitic c=5f
* reset retiming: RSTB (and its complement) -> two rising-edge flip-flops on CK (xra/xrb,
* xrc/xrd, the first and last at 0.2 mA); xrbf turns rdn into rfn (VDD in reset, VSS when running), the
* gate of the slave's forcing branch (its twin in the slave and both in the master have their
* gates at VSS: equal loads)
* the first latch takes RSTB and its complement (one inverter) and runs at 0.2 mA: its setup is
* the aperture of the count
xib1 RSTB rsn VDD VSS lo_inv wn=1u wp=2u
xra RSTB rsn CKN CKP rap ran VBN VDD VSS lo_rlatchf
xrb rap ran CKP CKN rbp rbn VBN VDD VSS lo_rlatch
xrc rbp rbn CKN CKP rcp rcn VBN VDD VSS lo_rlatch
xrd rcp rcn CKP CKN rdp rdn VBN VDD VSS lo_rlatchf
xrbf rdn rdp rfn rfp VDD VSS lo_rdrv
xw5 rfn VSS cparasitic c=3f

* CML to CMOS, I and Q: buffer (0.6 V swing) and converter
xbi dip din bip bin VBN VDD VSS lo_cbuf
xbq dqp dqn bqp bqn VBN VDD VSS lo_cbuf
xci bip bin ip0 in0 VDD VSS lo_c2c
xcq bqp bqn qp0 qn0 VDD VSS lo_c2c

* direct and rotated CMOS paths, one per polarity; the polarity select (SG) is their input mux
xpip ip0 in0 SGIL SGILB ipd ipr VDD VSS lo_path
xpin in0 ip0 SGIL SGILB ind inr VDD VSS lo_path
xpqp qp0 qn0 SGQL SGQLB qpd qpr VDD VSS lo_path
xpqn qn0 qp0 SGQL SGQLB qnd qnr VDD VSS lo_path

* direct/rotated selects: with the path muxes, the 4:1 select of each carrier
xsi ipd ind ipr inr ROTL ROTLB gip gin VDD VSS lo_sel
xsq qpd qnd qpr qnr ROTL ROTLB gqp gqn VDD VSS lo_sel

* CML drivers; the 30 fF of wire on each LO line is counted in quad (cells/dill_phasor.sp)
xdi gip gin LOIP LOIN VBN VDD VSS lo_drv
xdq gqp gqn LOQP LOQN VBN VDD VSS lo_drv
.ends lo_gen
