* The load of dill-phasor's output in every whole-circuit bench: the input stage of the outphasing
* PA driver that follows it (architecture, "Benches"): an sg13_lv_nmos pair W 10 um L 0.13 um on a
* 1 mA tail, 200 ohm rppd loads. Bench-side: its tail current is mirrored from a 100 uA bench
* reference. Only the pair's gates load dill-phasor; its drains are not observed.
.subckt pa_load INP INN VDDPA VSS
xm1 o1 INP tail VSS sg13_lv_nmos w=10u l=0.13u ng=4
xm2 o2 INN tail VSS sg13_lv_nmos w=10u l=0.13u ng=4
* rppd w=2u l=1.3u: (260 ohm/sq * 1.3/2 + heads) ~ 200 ohm (measured 164 ohm for l=1u, 327 for w=1u l=1u)
xr1 VDDPA o1 VSS rppd w=2u l=1.3u
xr2 VDDPA o2 VSS rppd w=2u l=1.3u
* tail 1 mA: ten times the 100 uA reference device
xmt tail vbt VSS VSS sg13_lv_nmos w=20u l=0.5u ng=10
xmr vbt vbt VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
iref VDDPA vbt 100u
.ends pa_load
