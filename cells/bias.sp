* bias: DAC unit reference (VB), steering-gate rail (VSW) and CML tail gate (VBN)

.subckt bias RANGE VB VSW VBN VDD VSS

* ---- unit reference (VB) ----
* R_ref 111 kohm: 8.6 uA, one high-range unit
xr_ref VDD vbx VSS rppd w=0.5u l=214u
* replica unit 1: steering switch as the array's, gm/ID 17.5
xm_cr1 vbx VSW xr1 VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* sink replica as the array's: gm/ID 14.4, VDSAT 0.148
xm_ref1 xr1 vbx VSS VSS sg13_lv_nmos w=40u l=10u ng=4
* replica unit 2: low range only
xm_cr2 vbx vsw2 xr2 VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* gm/ID 18 at half current
xm_ref2 xr2 vbx VSS VSS sg13_lv_nmos w=40u l=10u ng=4
* range switch: static, minimum size
xm_rgp vsw2 RANGE VSW VDD sg13_lv_pmos w=0.5u l=0.13u
xm_rgn vsw2 RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* VB filter: 10.5 kohm into 0.64 nF, 24 kHz
xr_f vbx VB VSS rppd w=0.5u l=20u

* ---- CML tail gate (VBN) ----
* R_n 6.3 kohm: 100 uA
xr_n VDD VBN VSS rppd w=2u l=48.4u
* reference device: 25 uA/um, gm/ID 6.6
xm_n VBN VBN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=2
* VBN decoupling: 2 pF
xc_n VSS VBN VSS VSS sg13_lv_nmos w=50u l=5u ng=5

* ---- PMOS reference ----
* 10 uA, gm/ID 11
xm_p0 vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=4
* R_p 70 kohm
xr_p vbp VSS VSS rppd w=0.5u l=134u
* replica chain: 12.5 uA
xm_pa vswr vbp VDD VDD sg13_lv_pmos w=10u l=1u ng=5
* follower bias: 150 uA
xm_pf VSW vbp VDD VDD sg13_lv_pmos w=120u l=1u ng=60

* ---- VSW replica chain ----
* steering replica diode: 7.8 uA
xm_sr vswr vswr xrl VSS sg13_lv_nmos w=2.88u l=0.13u ng=2
* level: 0.22 V, sink VDSAT + 0.07
xr_lvl xrl VSS VSS rppd w=0.5u l=53u
* follower replica diode: 4.7 uA, gm/ID 18
xm_pr vg vg vswr VDD sg13_lv_pmos w=3u l=0.13u ng=2
xr_b vg VSS VSS rppd w=0.5u l=98u
* PMOS source follower: gm 4 mS
xm_f VSS vg VSW VDD sg13_lv_pmos w=96u l=0.13u ng=64
* VSW decoupling: 10 pF
xc_sw VSS VSW VSS VSS sg13_lv_nmos w=240u l=5u ng=24
.ends bias
