* quad: quadrature commutating switches with both interpolation poles
.subckt quad IC IS LOIP LOIN LOQP LOQN XP XN VDD VSS
* switches: 6.25 uA/um, gm/ID 14.5
xmip lp LOIP IC VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmin ln LOIN IC VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmqp lp LOQP IS VSS sg13_lv_nmos w=160u l=0.13u ng=32
xmqn ln LOQN IS VSS sg13_lv_nmos w=160u l=0.13u ng=32
* R_L 120 ohm: 0.26 V full-scale drop
xrlp VDD lp VSS rppd w=10u l=4.35u
xrln VDD ln VSS rppd w=10u l=4.35u
* C_L: 0.1 pF, pole 1 with the drains
xclp VSS lp VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
xcln VSS ln VSS VSS sg13_lv_nmos w=16u l=0.5u ng=4
* R_S 60 ohm: pole 2
xrsp lp XP VSS rppd w=10u l=2.05u
xrsn ln XN VSS rppd w=10u l=2.05u
* C_S: 0.23 pF, 0.3 pF with the limiter
xcsp VSS XP VSS VSS sg13_lv_nmos w=36u l=0.5u ng=8
xcsn VSS XN VSS VSS sg13_lv_nmos w=36u l=0.5u ng=8
* wires: XP/XN 20 fF, LO lines 30 fF
xwxp XP VSS cparasitic c=20f
xwxn XN VSS cparasitic c=20f
xwip LOIP VSS cparasitic c=30f
xwin LOIN VSS cparasitic c=30f
xwqp LOQP VSS cparasitic c=30f
xwqn LOQN VSS cparasitic c=30f
.ends quad
