* quad: quadrature commutating switches of dill-phasor, with both interpolation poles (R1)
*
* IC (cos current, a*I_FS) is commutated by LOIP/LOIN and IS ((1-a)*I_FS) by LOQP/LOQN; the
* LOIP and LOQP switches drain to the P load node lp, LOIN and LOQN to ln, so V(XP) falls while
* LOIP is high (XP-XN is the inverted carrier sum; the limiter does not invert).
* Pole 1: rppd load R_L to VDD with the switch drains and a MOS capacitor on lp/ln.
* Pole 2: rppd series resistor R_S from lp/ln to XP/XN with a MOS capacitor, plus the limiter's
* input and the XP/XN wire.  Both poles live here so that the carrier reaches the limiter's first
* switching point near-sinusoidal (a 15 ps single pole gives ~15 deg per code at a = 0.5).
* Sizes from a numerical square-wave model (tanh switches, 50 ps LO edges, ladder R_L C_L R_S C_S),
* which trades phase per code against the carrier at XP-XN (the noise reference): R_L 120, C_L
* ~0.4 pF, R_S 60, C_S ~0.3 pF (C_L is ~0.3 pF since, below). Seen at 2.5 GHz with the switches
* frozen (tt), before that change: pole 1 ~61 ps,
* pole 2 ~22 ps. In the model, a slower second pole (C_S 0.6-1 pF, R_S 30-60 ohm) bought only
* 0.02-0.06 deg per code for 3-6 dB less carrier, which the noise limit cannot spare; R_S at
* 60 ohm is ~20 % of the noise at XP-XN.
* Common mode of XP/XN: VDD - I_FS*R_L/2 (1.07 V at tt, 2.2 mA); full-scale drop I_FS * R_L.
.subckt quad IC IS LOIP LOIN LOQP LOQN XP XN VDD VSS
* switches: 1.1 mA each at the LO crossing (half of I_FS), up to 2.2 mA with the gate at VDD.
* tables/mos_tt.csv n L=0.13 gm/ID=15: 5.51 uA/um (VGS 0.515, VTH 0.457) -> 181 um for 1 mA;
* 160 um (6.25 uA/um, gm/ID ~14.5) keeps the gate load lo_gen was sized for. 5 um fingers.
xmip lp LOIP IC VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmin ln LOIN IC VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmqp lp LOQP IS VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmqn ln LOQN IS VSS sg13_lv_nmos w=160u l=0.13u ng=32
* loads R_L: rppd 260 ohm/sq (res_typ) + 2 x 3.5 ohm heads: w=10u l=4.35u -> 120 ohm at tt;
* the full scale (bias: 2.20 mA tt, 1.88 ss_hot, 1.79 ss_cold, 2.60 ff_cold, the same rppd) drops
* 0.26 V at tt, 0.25 V at ss_hot (286 ohm/sq, +1% at 85 C), 0.23 V at ss_cold, 0.28 V at ff_cold.
xrlp VDD lp VSS rppd w=10u l=4.35u
xrln VDD ln VSS rppd w=10u l=4.35u
* C_L: switch drains 2 x ~92 fF (AC, 160u off at VDS 0.4) + MOS cap; NMOS in inversion at
* ~1.08 V, 12.6 fF/um2 measured (w=20u l=1u: 251 fF) -> w=16u l=0.5u: ~0.1 pF, ~0.3 pF in all.
* Halved from 32u for the noise floor (notes/failures.md, noise floor): at ss_hot the carrier at XP-XN
* rose from 117.3 to 125.8 mV (+0.6 dB, the same frozen noise), and the quad + limiter bench's largest
* step per code moved from 0.470 to 0.474 deg at tt (2.2 mA): pole 2 and the limiter keep the
* harmonics off the first switching point.
xclp VSS lp VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
xcln VSS ln VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
* series R_S: no DC current (limiter gates); w=10u l=2.05u -> 60 ohm at tt.
xrsp lp XP VSS rppd w=10u l=2.05u
xrsn ln XN VSS rppd w=10u l=2.05u
* C_S: MOS cap ~0.23 pF (w=36u l=0.5u) + limiter input ~0.05 pF + 20 fF wire -> ~0.3 pF.
xcsp VSS XP VSS VSS sg13_lv_nmos w=36u l=0.5u ng=8
xcsn VSS XN VSS VSS sg13_lv_nmos w=36u l=0.5u ng=8
* estimated wire loads: XP/XN to the limiter, LO lines from lo_gen's drivers (30 fF each)
xwxp XP VSS cparasitic c=20f
xwxn XN VSS cparasitic c=20f
xwip LOIP VSS cparasitic c=30f
xwin LOIN VSS cparasitic c=30f
xwqp LOQP VSS cparasitic c=30f
xwqn LOQN VSS cparasitic c=30f
.ends quad
