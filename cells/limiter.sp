* limiter: two CML stages of dill-phasor, XP/XN (quad output) to OP/ON (PA-driver input)
*
* Non-inverting: OP follows XP.  Stage 1 is a gain stage that nearly clips on the ~0.12 V peak
* carrier (its own ~35 ps output pole adds filtering before stage 2 switches); stage 2 switches
* fully and sets the output levels: high VDD, low VDD - 0.25 V, common mode VDD - 0.125 V, which
* keeps the PA driver's tail (1 mA, VDSAT ~0.24 V) in saturation.  Tails mirror VBN from bias's
* reference device (sg13_lv_nmos w=4u l=0.5u ng=2, 100 uA at tt): 15 + 20 devices = 3.5 mA.
.subckt limiter XP XN VBN OP ON VDD VSS
* stage 1: 0.75 mA a side. tables/mos_tt.csv n L=0.13 gm/ID=12: 11.77 uA/um -> 64 um;
* gm 9 mS x R1 260 ohm -> gain ~2.3; swing 1.5 mA x 260 = 0.39 V a side. Its input capacitance
* (~50 fF a side) is part of quad's second pole: a gm/ID 15 pair (128 um) cost 1 dB of carrier
* at XP-XN for no harder limiting (stage 1's output pole, ~60 ps, bounds its gain at 2.5 GHz).
xm1a o1n XP t1 VSS sg13_lv_nmos w=64u l=0.13u ng=16
xm1b o1p XN t1 VSS sg13_lv_nmos w=64u l=0.13u ng=16
* R1: rppd w=4u l=3.75u -> 260 ohm at tt (w=4u l=3.6u measured 251 ohm)
xr1a VDD o1n VSS rppd w=4u l=3.75u
xr1b VDD o1p VSS rppd w=4u l=3.75u
* tail 1: 15 x 100 uA = 15 reference devices as fingers (w/ng = 2 um, l = 0.5 um)
xmt1 t1 VBN VSS VSS sg13_lv_nmos w=60u l=0.5u ng=30
* stage 2: 1 mA a side. tables/mos_tt.csv n L=0.13 gm/ID=12: 11.77 uA/um -> 85 um;
* its input common mode is VDD - 0.195 V, so tail 2 keeps ~0.4 V at tt.
xm2a ON o1p t2 VSS sg13_lv_nmos w=84u l=0.13u ng=21
xm2b OP o1n t2 VSS sg13_lv_nmos w=84u l=0.13u ng=21
* R2: rppd w=10u l=4.55u -> 125 ohm at tt; 2 mA x 125 = 0.25 V a side
xr2a VDD OP VSS rppd w=10u l=4.55u
xr2b VDD ON VSS rppd w=10u l=4.55u
* tail 2: 20 x 100 uA = 20 reference devices as fingers
xmt2 t2 VBN VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40
* estimated wire load between the stages
xwo1p o1p VSS cparasitic c=5f
xwo1n o1n VSS cparasitic c=5f
.ends limiter
