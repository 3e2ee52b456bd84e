* dac_array, extracted by Magic
.subckt dac_array VB DS0 DSB0 IC IS VSS
X0 VSS VSS VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=4.10993n ps=0.03364 w=10u l=10u pre_layout=0
X4 net_40_59_44 VB VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=10u pre_layout=0
X327 VSS VB net_40_59_44 VSS sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X1414 net_40_59_44 VB VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X1608 VSS VB net_40_59_44 VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=10u pre_layout=0
X75 net_40_59_44 DSB0 IS VSS sg13_lv_nmos ad=0.4896p pd=3.56u as=0.2736p ps=1.82u w=1.44u l=0.13u pre_layout=0
X2543 IS DSB0 net_40_59_44 VSS sg13_lv_nmos ad=0.2736p pd=1.82u as=0.4896p ps=3.56u w=1.44u l=0.13u pre_layout=0
X1064 IC DS0 net_40_59_44 VSS sg13_lv_nmos ad=0.2736p pd=1.82u as=0.4896p ps=3.56u w=1.44u l=0.13u pre_layout=0
X1196 net_40_59_44 DS0 IC VSS sg13_lv_nmos ad=0.4896p pd=3.56u as=0.2736p ps=1.82u w=1.44u l=0.13u pre_layout=0
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.4896p pd=3.56u as=0 ps=0 w=1.44u l=0.13u pre_layout=0
Cw0 IC VSS 2.5e-16
Cw1 IC net_40_59_44 3.9569e-16
Cw2 DS0 IS 1.5e-18
.ends dac_array
