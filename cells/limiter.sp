* limiter: two CML stages, XP/XN to OP/ON, non-inverting
.subckt limiter XP XN VBN OP ON VDD VSS
* stage 1 pair: gm/ID 12, gain 2.3
xm1a o1n XP t1 VSS sg13_lv_nmos w=64u l=0.13u ng=16
xm1b o1p XN t1 VSS sg13_lv_nmos w=64u l=0.13u ng=16
* R1 260 ohm: 0.39 V a side
xr1a VDD o1n VSS rppd w=4u l=3.75u
xr1b VDD o1p VSS rppd w=4u l=3.75u
* tail 1: 15 units, 1.5 mA
xmt1 t1 VBN VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30
* stage 2 pair: gm/ID 12, switches fully
xm2a ON o1p t2 VSS sg13_lv_nmos w=84u l=0.13u ng=21
xm2b OP o1n t2 VSS sg13_lv_nmos w=84u l=0.13u ng=21
* R2 125 ohm: 0.25 V a side
xr2a VDD OP VSS rppd w=10u l=4.55u
xr2b VDD ON VSS rppd w=10u l=4.55u
* tail 2: 20 units, 2 mA
xmt2 t2 VBN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* inter-stage wire
xwo1p o1p VSS cparasitic c=5f
xwo1n o1n VSS cparasitic c=5f
.ends limiter
