* dac_cap_tb: capacitance at IC and IS of bias + dac_array at code 128 (R9)
*
* signoff run signoff/dac_array.toml simulates it with the extracted array (bench dac_cap, row
* c_bus: the larger of C(IC), C(IS) at most 0.8 pF); python3 -m phasor.kit tb/blocks/dac_cap_tb.sp
* --corner tt runs the schematic, which carries no wire load since the array is drawn. The steering
* gates sit at their DC levels (0 or VSW = 0.72 V; DC sources hold them at AC ground, as sample_ff's
* drivers nearly do),
* IC and IS at 0.6 V (about their mean in the function bench at tt); an AC volt on one node at
* 2.5 GHz, C = -Im(I) / (2 pi f); printed in pF.
.include ${ROOT}/cells/bias.sp
.include ${ROOT}/cells/dac_array.sp
.param range_hi=1
vdd vdd 0 {vdd}
vrange range 0 {range_hi*vdd}
xbias range vb vsw vbn vdd 0 bias
.nodeset v(vb)=0.27 v(xbias.vbx)=0.27
* code 128: DS7 on (VSW level), the rest off
vd7 ds7 0 0.72
vdb7 dsb7 0 0
vd6 ds6 0 0
vd5 ds5 0 0
vd4 ds4 0 0
vd3 ds3 0 0
vd2 ds2 0 0
vd1 ds1 0 0
vd0 ds0 0 0
vdb6 dsb6 0 0.72
vdb5 dsb5 0 0.72
vdb4 dsb4 0 0.72
vdb3 dsb3 0 0.72
vdb2 dsb2 0 0.72
vdb1 dsb1 0 0.72
vdb0 dsb0 0 0.72
* IC and IS held at their tt mean (about 0.6 V in the function bench), AC on one at a time
vic ic 0 dc 0.6 ac 1
vis is 0 dc 0.6 ac 0
xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 ic is 0 dac_array
.control
ac lin 1 2.5e9 2.5e9
let cic_pf = -1e12*imag(i(vic))/(2*pi*2.5e9)
print cic_pf
alter vic ac = 0
alter vis ac = 1
ac lin 1 2.5e9 2.5e9
let cis_pf = -1e12*imag(i(vis))/(2*pi*2.5e9)
print cis_pf
* the larger of the two (cic_pf lives in the first AC run's plot, ac1)
let c_bus_pf = 0.5*(ac1.cic_pf + cis_pf) + 0.5*abs(ac1.cic_pf - cis_pf)
print c_bus_pf
.endc
.end
