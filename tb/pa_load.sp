* PA-driver input stage: the load of OP/ON in every whole-circuit bench
.subckt pa_load INP INN VDDPA VSS
* pair: W 10 um, L 0.13 um
xm1 o1 INP tail VSS sg13_lv_nmos w=10u l=0.13u ng=4
xm2 o2 INN tail VSS sg13_lv_nmos w=10u l=0.13u ng=4
* loads: 200 ohm
xr1 VDDPA o1 VSS rppd w=2u l=1.3u
xr2 VDDPA o2 VSS rppd w=2u l=1.3u
* tail: 1 mA
xmt tail vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xmr vbt vbt VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
iref VDDPA vbt 100u
.ends pa_load
