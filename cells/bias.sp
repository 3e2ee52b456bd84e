* bias: DAC unit-current reference, steering-gate rail and CML tail gate of dill-phasor.
*
* Ports: RANGE (CMOS, 1 = high range 2.2 mA full scale, 0 = low range 1.1 mA), VB (gate of the
* 255 unit sinks, RC filtered), VSW (rail of the steering-gate drivers in sample_ff), VBN (gate of
* the CML tails, range-independent), VDD, VSS.
*
* Reference: an rppd resistor from VDD into a wide-swing cascode mirror whose reference "unit" is a
* replica of one DAC unit: a sink (w=40u l=10u ng=4, as in dac_array) under a steering-switch replica
* (w=2.88u l=0.13u ng=2) whose gate is at VSW, so the reference sink sits at the same VDS as the
* array's sinks. RANGE = 0 turns on a second, equal replica unit in parallel (its cascode gate is
* switched between VSS and VSW): the same reference current then splits in two and the unit current
* halves. No amplifier and no self-biased loop: every current is a resistor from the supply.
*
* VSW = V(X) + VGS(steering): a replica steering switch (diode) on a level resistor sets VSWR, a PMOS
* diode replica shifts it down to the follower's gate, and a PMOS source follower (bulk at VDD like
* every PMOS here) rebuilds VSWR at VSW with a low output impedance. An NMOS follower cannot do this
* at ss_cold: VSW is about 0.8 V there and an NMOS follower would need its gate above VDD.
* The PMOS follower sinks well; the steering lines' charge is sourced by its bias current (150 uA),
* which must exceed the drivers' average draw, and by the MOS decoupling capacitor for each code step;
* most of each rising line's charge comes from VDD through sample_ff's pulsed followers.
*
* Sizes: gm/ID and ID/W from tables/mos_<corner>.csv (|VDS| = 0.4 V), cited beside each device.
* Currents at tt: reference 8.6 uA, VBN 100 uA, PMOS reference 10 uA, VSW chain 12.5 uA, follower
* 150 uA: about 0.29 mA from VDD (budget 0.3 mA).

.subckt bias RANGE VB VSW VBN VDD VSS

* ---- unit-current reference (VB) ----
* I_ref = (VDD - V(vbx)) / R_ref = (1.2 - 0.27) / 111k = 8.6 uA at tt: one unit of the high range,
* 2.2 mA full scale (2.20 at tt, 1.88 ss_hot, 1.79 ss_cold, 2.60 ff_cold: bias + dac_array at DC, code
* 0). Raised from 7.8 uA (2.0 mA) for the noise floor's margin at ss_hot (notes/failures.md, Noise
* floor): the full scale is the carrier's lever (architecture: 3 mA for the -150 stretch) and costs
* 0.24 mW at tt. The rppd's corner cancels in I_FS R_L (quad's loads are rppd), and I_FS R_L stays within
* 0.28 V at every corner (0.279 V at ff_cold). The supply's -5 % at the slow corners is 6.5 % of
* this current and is not cancelled: no reference here is independent of VDD and of the rppd.
* rppd 260 ohm/sq (cornerRES.lib res_typ): 0.5 um wide, 214 um long (meandered in layout).
xr_ref VDD vbx VSS rppd w=0.5u l=214u
* replica unit 1 (always on): cascode = steering-switch replica, gate at VSW.
* tables/mos_tt.csv n L=0.13 gm/ID=18: 2.72 uA/um -> 2.88 um for 7.8 uA (as the array's switches;
* 3.0 uA/um, gm/ID about 17.5, at 8.6 uA)
xm_cr1 vbx VSW xr1 VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* sink replica; tables/mos_tt.csv n L=10 ID/W=0.215 uA/um: gm/ID 14.4, VDSAT 0.148 (as the array's sinks)
xm_ref1 xr1 vbx VSS VSS sg13_lv_nmos w=40u l=10u ng=4
* replica unit 2: on only in the low range (RANGE = 0), then each unit carries I_ref/2 = 4.3 uA.
xm_cr2 vbx vsw2 xr2 VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* tables/mos_tt.csv n L=10 ID/W=0.1075 uA/um: gm/ID 18 in the low range
xm_ref2 xr2 vbx VSS VSS sg13_lv_nmos w=40u l=10u ng=4
* range switch: an inverter on the VSW rail drives the second cascode's gate (VSW or 0); no DC load.
* minimum devices, static: tables/mos_tt.csv p L=0.13 |VGS|=0.7: 25 uA/um, far more than needed
xm_rgp vsw2 RANGE VSW VDD sg13_lv_pmos w=0.5u l=0.13u
xm_rgn vsw2 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* VB filter: R_f into the sinks' gate capacitance (255 x 2.5 pF in dac_array, Cgg 62 fF/um at
* tables/mos_tt.csv n L=10): 10.5 kohm x 0.64 nF -> corner 24 kHz (limit 200 kHz).
xr_f vbx VB VSS rppd w=0.5u l=20u

* ---- CML tail gate (VBN), range-independent ----
* contract: sg13_lv_nmos w=4u l=0.5u ng=2 carries 100 uA at tt (25 uA/um; tables/mos_tt.csv n
* L=0.5 ID/W=25: gm/ID 6.6, VGS 0.58; 0.57 V simulated). R_n = (1.2 - 0.57) / 100 uA = 6.3 kohm.
xr_n VDD VBN VSS rppd w=2u l=48.4u
xm_n VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* decoupling of VBN against the tails' kickback: MOS capacitor, tables/mos_tt.csv n L=5 Cgg ~40 fF/um
* at VGS 0.58 -> 50 um: about 2 pF
xc_n VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=5

* ---- PMOS current reference for the VSW chain and follower ----
* tables/mos_tt.csv p L=1 gm/ID=11: 1.25 uA/um -> 2u fingers carry 2.5 uA each; 4 fingers = 10 uA.
* R_p = (1.2 - 0.5) / 10 uA = 70 kohm
xm_p0 vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xr_p vbp VSS VSS rppd w=0.5u l=134u
* I_a = 5 fingers = 12.5 uA into the replica chain
xm_pa vswr vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=5
* I_f = 60 fingers = 150 uA into VSW (follower bias; sources the drivers' charge)
xm_pf VSW vbp VDD VDD sg13_lv_pmos w=120u l=1u ng=60

* ---- VSW replica chain ----
* steering replica (diode): carries I_a - I_b = 12.5 - 4.7 = 7.8 uA (8.4 uA simulated at tt), the
* high-range unit current;
* tables/mos_tt.csv n L=0.13 gm/ID=18: 2.72 uA/um -> 2.88 um
xm_sr vswr vswr xrl VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* level: V(xrl) = 7.8 uA x 28 kohm = 0.22 V = sink VDSAT 0.145 (tables/mos_tt.csv n L=10) + 0.07
xr_lvl xrl VSS VSS rppd w=0.5u l=53u
* PMOS follower replica (diode), source at vswr: tables/mos_tt.csv p L=0.13 gm/ID=18: 1.5 uA/um ->
* 3 um for I_b = 4.7 uA, set by R_b from its drain (about 0.24 V) to VSS
xm_pr vg vg vswr VDD sg13_lv_pmos w=3u l=0.13u ng=2
xr_b vg VSS VSS rppd w=0.5u l=98u
* PMOS source follower: same density as xm_pr at I_f = 150 uA -> 32 x 3 um = 96 um (gm ~ 4 mS)
xm_f VSS vg VSW VDD sg13_lv_pmos w=96u l=0.13u ng=64
* VSW decoupling: MOS capacitor, tables/mos_tt.csv n L=5 Cgg ~41 fF/um at VGS 0.6 -> 240 um: ~10 pF.
* Code steps move VSW by -20..+10 mV in dac_tb (tt), common to every on-switch, so the ratio
* I(IC)/(I(IC)+I(IS)) does not see it; the follower restores it with C/gm ~ 2.5 ns (with 20 pF and
* 100 uA the droop halved but took 10 ns, longer than an SCLK period).
xc_sw VSS VSW VSS VSS sg13_lv_nmos w=240u l=5u ng=24
.ends bias
