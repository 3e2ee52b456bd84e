* quad_bench_parts: stand-ins and loads shared by the quad benches (kit devices only)

* DAC stand-in. D0..D7 set bit k to the cos side (IC), DB0..DB7 to the sin side (IS); levels 0/VSW.
.subckt quad_dac IC IS D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 VDD VSS
* unit sink 7.84 uA: tables/mos_tt.csv n L=1 gm/ID=12: 3.255 uA/um, VGS 0.385, VDSAT 0.164
* -> w=2.4u l=1u. Reference: 16 units (high range) or 32 (low: full scale / 2) fed by rppd from
* VDD, (1.2-0.385)/6.5k = 125 uA; l trimmed to 23.8u for I_FS 1.98 mA at tt (sinks at VDS 0.24 V,
* the diode at 0.38 V).
xrref VDD vbr VSS rppd w=1u l=23.8u
xmref vbr vbr VSS VSS sg13_lv_nmos w={2.4u*16*(2-range_hi)} l=1u ng={16*(2-range_hi)}
* RC filter on VB: ~52 kohm rppd, ~18 pF PMOS capacitor (VSG 0.8 V) -> corner ~170 kHz
xrvb vbr vb VSS rppd w=1u l=200u
xcvb VDD vb VDD VDD sg13_lv_pmos w=80u l=20u ng=8
* sinks: bit k = 2^k identical units written as m=2^k, so every unit has the junction areas of
* the unit (the real array draws each unit as its own instance; no mismatch is run here)
xms0 s0 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=1
xms1 s1 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=2
xms2 s2 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=4
xms3 s3 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=8
xms4 s4 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=16
xms5 s5 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=32
xms6 s6 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=64
xms7 s7 vb VSS VSS sg13_lv_nmos w=2.4u l=1u ng=1 m=128
* steering pairs: tables/mos_tt.csv n L=0.13 gm/ID=18: 2.724 uA/um -> 2.88 um a unit
xmc0 IC g0 s0 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=1
xmc1 IC g1 s1 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=2
xmc2 IC g2 s2 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=4
xmc3 IC g3 s3 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=8
xmc4 IC g4 s4 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=16
xmc5 IC g5 s5 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=32
xmc6 IC g6 s6 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=64
xmc7 IC g7 s7 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=128
xmq0 IS gb0 s0 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=1
xmq1 IS gb1 s1 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=2
xmq2 IS gb2 s2 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=4
xmq3 IS gb3 s3 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=8
xmq4 IS gb4 s4 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=16
xmq5 IS gb5 s5 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=32
xmq6 IS gb6 s6 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=64
xmq7 IS gb7 s7 VSS sg13_lv_nmos w=2.88u l=0.13u ng=1 m=128
* gate drive: source impedance scaled with the bit's fan-out, 2.56 kohm / 2^k (rppd w=0.5u*2^k
* l=4.7u), so every unit's gate sees the same RC (~7 ps). An unscaled 1.1 kohm a line gave a
* 0.12 deg phase offset at the major carry (see notes/failures.md).
xrg0 D0 g0 VSS rppd w=0.5u l=4.7u
xrg1 D1 g1 VSS rppd w=1u l=4.7u
xrg2 D2 g2 VSS rppd w=2u l=4.7u
xrg3 D3 g3 VSS rppd w=4u l=4.7u
xrg4 D4 g4 VSS rppd w=8u l=4.7u
xrg5 D5 g5 VSS rppd w=16u l=4.7u
xrg6 D6 g6 VSS rppd w=32u l=4.7u
xrg7 D7 g7 VSS rppd w=64u l=4.7u
xrgb0 DB0 gb0 VSS rppd w=0.5u l=4.7u
xrgb1 DB1 gb1 VSS rppd w=1u l=4.7u
xrgb2 DB2 gb2 VSS rppd w=2u l=4.7u
xrgb3 DB3 gb3 VSS rppd w=4u l=4.7u
xrgb4 DB4 gb4 VSS rppd w=8u l=4.7u
xrgb5 DB5 gb5 VSS rppd w=16u l=4.7u
xrgb6 DB6 gb6 VSS rppd w=32u l=4.7u
xrgb7 DB7 gb7 VSS rppd w=64u l=4.7u
* bus wire estimate (architecture: <= 0.25 pF on upper metal)
xwic IC VSS cparasitic c=250f
xwis IS VSS cparasitic c=250f
.ends quad_dac

* One LO line: CML-level source S through 50 ohm rppd (w=10u l=1.65u) into a 0.8 pF MOS capacitor
* (64 um2 at 12.6 fF/um2); with the quad gate (~0.17 pF) and its wire: tau ~50 ps.
.subckt quad_lo S LO VSS
xr S LO VSS rppd w=10u l=1.65u
xc VSS LO VSS VSS sg13_lv_nmos w=64u l=1u ng=16
.ends quad_lo

* VBN: tables/mos_tt.csv n L=0.5: 25 uA/um -> VGS ~0.57; (1.2-0.57)/100u = 6.2 kohm (w=2u l=47u)
.subckt quad_vbn VBN VDD VSS
xr VDD VBN VSS rppd w=2u l=47u
xm VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* decoupling as at bias's output: 40 um2 MOS capacitor
xc VSS VBN VSS VSS sg13_lv_nmos w=20u l=2u ng=4
.ends quad_vbn

* PA-driver input: pair W 10u L 0.13u, 1 mA tail (10 reference devices), 200 ohm rppd, 20 fF wire
.subckt quad_paload OP ON VBN VDD VSS
xpa1 pd1 OP pt VSS sg13_lv_nmos w=10u l=0.13u ng=2
xpa2 pd2 ON pt VSS sg13_lv_nmos w=10u l=0.13u ng=2
xr1 VDD pd1 VSS rppd w=4u l=2.8u
xr2 VDD pd2 VSS rppd w=4u l=2.8u
xt pt VBN VSS VSS sg13_lv_nmos w=40u l=0.5u ng=20
xwop OP VSS cparasitic c=20f
xwon ON VSS cparasitic c=20f
.ends quad_paload
