* lo_gen jitter estimate (T13): the noise of the LO chain after the divider, with the retiming latch

.include cells/lo_gen.sp
.include cells/quad.sp

vdut vdd 0 {vdd}
vbch vddb 0 {vdd}
* VBN reference as in bias (rppd into the tail reference device)
xrb vddb vbn 0 rppd w=1u l=24u
xmb vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* ---- 1. the frozen chain (one carrier's path) ----
* lo_gen's local VBN copy
xcrv vbn cvb 0 rppd w=0.5u l=5u
xcdec 0 cvb 0 0 sg13_lv_nmos w=20u l=10u ng=2
* divider stand-in: its loads, and half its 0.8 mA tail a side
xcrp vdd cdp 0 rppd w=4u l=9.1u
xcrn vdd cdn 0 rppd w=4u l=9.1u
xctp cdp cvb 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
xctn cdn cvb 0 0 sg13_lv_nmos w=16u l=0.5u ng=8
xcw1 cdp 0 cparasitic c=5f
xcw2 cdn 0 cparasitic c=5f
* clock held with the latch transparent; SG = 0; ROT from its sources (0: direct)
vcck ccks 0 0.9
vcckb cckbs 0 0.6
rcck ccks cck 50
rcckb cckbs cckb 50
vcsg csg 0 0
vcsgb csgb 0 {vdd}
vcrot crot 0 0
vcrotb crotb 0 {vdd}
xcx cdp cdn csg csgb cxp cxn cvb vdd 0 lo_xbar
xct cxp cxn cck cckb ctp ctn 0 0 cvb vdd 0 lo_tlatch
xcd ctp ctn crp crn cvb vdd 0 lo_dly
xcv ctp ctn crp crn crot crotb cloip cloin cvb vdd 0 lo_drv
* the quad as load; the other carrier's lines at the LO crossing level, sinks at about half scale
vcq cloq 0 {vdd-0.17}
xcquad cic cis cloip cloin cloq cloq cxp2 cxn2 vddb 0 quad
xcsc cic vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
xcss cis vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20

* ---- 2. the whole lo_gen for the slopes ----
vckp ckps 0 pulse(0.6 0.9 0 25p 25p 75p 200p)
vckn ckns 0 pulse(0.9 0.6 0 25p 25p 75p 200p)
rckp ckps ckp 50
rckn ckns ckn 50
.subckt tb_buf A Y VDD
xn1 m A 0 0 sg13_lv_nmos w=1u l=0.13u
xp1 m A VDD VDD sg13_lv_pmos w=2u l=0.13u
xn2 Y m 0 0 sg13_lv_nmos w=2u l=0.13u
xp2 Y m VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
.subckt tb_inv A Y VDD
xn Y A 0 0 sg13_lv_nmos w=2u l=0.13u
xp Y A VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends
vrst rsts 0 pwl(0 0 0.24n 0 0.26n {vdd})
xbr rsts rstb vddb tb_buf
vrot rots 0 pwl(0 0 4n 0 4.02n {vdd})
xbro rots rotl vddb tb_buf
xiro rotl rotlb vddb tb_inv
vsgi sgis 0 0
xbsi sgis sgil vddb tb_buf
xisi sgil sgilb vddb tb_inv
vsgq sgqs 0 0
xbsq sgqs sgql vddb tb_buf
xisq sgql sgqlb vddb tb_inv
xlo ckp ckn rstb rotl rotlb sgil sgilb sgql sgqlb vbn loip loin loqp loqn vdd 0 lo_gen
xquad ic is loip loin loqp loqn xp xn vddb 0 quad
xsc ic vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20
xss is vbn 0 0 sg13_lv_nmos w=40u l=0.5u ng=20

* noise input (required by .noise; no effect on the output noise)
vnin nin 0 dc 0 ac 1
xrnin nin 0 0 rppd w=1u l=1u

.options method=gear reltol=1e-4 sparse
.control
set ok = 1
* the supply's value, for the select sources
op
let vs = v(vdd)
set vsup = "$&vs"
destroy all
* ==== frozen chain, direct (ROT = 0) ====
op
let dlo = abs(v(cloip) - v(cloin))
let dlt = abs(v(ctp) - v(ctn))
print v(cloip) v(cloin) v(ctp) v(ctn) v(cxp) v(cxn) v(cdp) v(cdn) v(xcv.t)
if dlo > 2e-3
  echo "ERROR: the frozen LO (dir) is not at its crossing"
  set ok = 0
end
if dlt > 2e-3
  echo "ERROR: the retiming latch (dir) is not at its balance"
  set ok = 0
end
destroy all
* divider: its own devices' noise at its own output
noise v(cdp,cdn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xcrp.nr1 onoise_n.xcrn.nr1 onoise_n.xctp.nsg13_lv_nmos onoise_n.xctn.nsg13_lv_nmos
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_divider_dir = "$&gs"
let gnv = gs * 1e9
echo "own_divider_dir_nv_rthz = $&gnv"
destroy all
* xbar: its own devices' noise at its own output
noise v(cxp,cxn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xcx.xa1.nsg13_lv_nmos onoise_n.xcx.xa2.nsg13_lv_nmos onoise_n.xcx.xb1.nsg13_lv_nmos onoise_n.xcx.xb2.nsg13_lv_nmos onoise_n.xcx.xsa.nsg13_lv_nmos onoise_n.xcx.xsb.nsg13_lv_nmos onoise_n.xcx.xt.nsg13_lv_nmos onoise_n.xcx.xrp.nr1 onoise_n.xcx.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_xbar_dir = "$&gs"
let gnv = gs * 1e9
echo "own_xbar_dir_nv_rthz = $&gnv"
destroy all
* latch: its own devices' noise at its own output
noise v(ctp,ctn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xct.xdp.nsg13_lv_nmos onoise_n.xct.xdn.nsg13_lv_nmos onoise_n.xct.xlp.nsg13_lv_nmos onoise_n.xct.xln.nsg13_lv_nmos onoise_n.xct.xct.nsg13_lv_nmos onoise_n.xct.xch.nsg13_lv_nmos onoise_n.xct.xfp.nsg13_lv_nmos onoise_n.xct.xfn.nsg13_lv_nmos onoise_n.xct.xt.nsg13_lv_nmos onoise_n.xct.xrp.nr1 onoise_n.xct.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_latch_dir = "$&gs"
let gnv = gs * 1e9
echo "own_latch_dir_nv_rthz = $&gnv"
destroy all
* driver: its own devices' noise at its own output
noise v(cloip,cloin) vnin dec 1 20e6 20e6 1
setplot noise1
print all > lo_jitter_devices_dir.txt
set lo_dir = "$&onoise_spectrum"
let g = 0
foreach d onoise_n.xcv.xd1.nsg13_lv_nmos onoise_n.xcv.xd2.nsg13_lv_nmos onoise_n.xcv.xr1.nsg13_lv_nmos onoise_n.xcv.xr2.nsg13_lv_nmos onoise_n.xcv.xsd.nsg13_lv_nmos onoise_n.xcv.xsr.nsg13_lv_nmos onoise_n.xcv.xt.nsg13_lv_nmos onoise_n.xcv.xrp.nr1 onoise_n.xcv.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_driver_dir = "$&gs"
let gnv = gs * 1e9
echo "own_driver_dir_nv_rthz = $&gnv"
destroy all
* ==== frozen chain, rotated (ROT = 1) ====
alter vcrot dc = $vsup
alter vcrotb dc = 0
op
let dlo = abs(v(cloip) - v(cloin))
let dlt = abs(v(ctp) - v(ctn))
print v(cloip) v(cloin) v(ctp) v(ctn) v(cxp) v(cxn) v(cdp) v(cdn) v(xcv.t)
if dlo > 2e-3
  echo "ERROR: the frozen LO (rot) is not at its crossing"
  set ok = 0
end
if dlt > 2e-3
  echo "ERROR: the retiming latch (rot) is not at its balance"
  set ok = 0
end
destroy all
* divider: its own devices' noise at its own output
noise v(cdp,cdn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xcrp.nr1 onoise_n.xcrn.nr1 onoise_n.xctp.nsg13_lv_nmos onoise_n.xctn.nsg13_lv_nmos
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_divider_rot = "$&gs"
let gnv = gs * 1e9
echo "own_divider_rot_nv_rthz = $&gnv"
destroy all
* xbar: its own devices' noise at its own output
noise v(cxp,cxn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xcx.xa1.nsg13_lv_nmos onoise_n.xcx.xa2.nsg13_lv_nmos onoise_n.xcx.xb1.nsg13_lv_nmos onoise_n.xcx.xb2.nsg13_lv_nmos onoise_n.xcx.xsa.nsg13_lv_nmos onoise_n.xcx.xsb.nsg13_lv_nmos onoise_n.xcx.xt.nsg13_lv_nmos onoise_n.xcx.xrp.nr1 onoise_n.xcx.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_xbar_rot = "$&gs"
let gnv = gs * 1e9
echo "own_xbar_rot_nv_rthz = $&gnv"
destroy all
* latch: its own devices' noise at its own output
noise v(ctp,ctn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xct.xdp.nsg13_lv_nmos onoise_n.xct.xdn.nsg13_lv_nmos onoise_n.xct.xlp.nsg13_lv_nmos onoise_n.xct.xln.nsg13_lv_nmos onoise_n.xct.xct.nsg13_lv_nmos onoise_n.xct.xch.nsg13_lv_nmos onoise_n.xct.xfp.nsg13_lv_nmos onoise_n.xct.xfn.nsg13_lv_nmos onoise_n.xct.xt.nsg13_lv_nmos onoise_n.xct.xrp.nr1 onoise_n.xct.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_latch_rot = "$&gs"
let gnv = gs * 1e9
echo "own_latch_rot_nv_rthz = $&gnv"
destroy all
* delay: its own devices' noise at its own output
noise v(crp,crn) vnin dec 1 20e6 20e6 1
setplot noise1
let g = 0
foreach d onoise_n.xcd.xa.nsg13_lv_nmos onoise_n.xcd.xb.nsg13_lv_nmos onoise_n.xcd.xt.nsg13_lv_nmos onoise_n.xcd.xrp.nr1 onoise_n.xcd.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_delay_rot = "$&gs"
let gnv = gs * 1e9
echo "own_delay_rot_nv_rthz = $&gnv"
destroy all
* driver: its own devices' noise at its own output
noise v(cloip,cloin) vnin dec 1 20e6 20e6 1
setplot noise1
print all > lo_jitter_devices_rot.txt
set lo_rot = "$&onoise_spectrum"
let g = 0
foreach d onoise_n.xcv.xd1.nsg13_lv_nmos onoise_n.xcv.xd2.nsg13_lv_nmos onoise_n.xcv.xr1.nsg13_lv_nmos onoise_n.xcv.xr2.nsg13_lv_nmos onoise_n.xcv.xsd.nsg13_lv_nmos onoise_n.xcv.xsr.nsg13_lv_nmos onoise_n.xcv.xt.nsg13_lv_nmos onoise_n.xcv.xrp.nr1 onoise_n.xcv.xrn.nr1
  let g = g + "$d"^2
end
let gs = sqrt(g)
set own_driver_rot = "$&gs"
let gnv = gs * 1e9
echo "own_driver_rot_nv_rthz = $&gnv"
destroy all
alter vcrot dc = 0
alter vcrotb dc = $vsup
* ==== the whole lo_gen running: slopes at each stage's crossings (direct 0-4 ns, rotated 4-8 ns) ====
save v(loip) v(loin) v(xlo.dqp) v(xlo.dqn) v(xlo.xip) v(xlo.xin) v(xlo.tip) v(xlo.tin) v(xlo.rip) v(xlo.rin)
tran 0.5p 8n
let fc = 2.5e9
let wc = 2 * pi * fc
* ---- dir ----
let jr = 0
let ju = 0
let vl = v(xlo.dqn) - v(xlo.dqp)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=2n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_divider_dir
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_divider_dir_v_ps = $&slope_ps"
echo "jitter_divider_dir_as_rthz = $&jit_as"
let ju = ju + jit^2
let vl = v(xlo.xip) - v(xlo.xin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=2n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_xbar_dir
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_xbar_dir_v_ps = $&slope_ps"
echo "jitter_xbar_dir_as_rthz = $&jit_as"
let ju = ju + jit^2
let vl = v(xlo.tip) - v(xlo.tin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=2n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_latch_dir
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_latch_dir_v_ps = $&slope_ps"
echo "jitter_latch_dir_as_rthz = $&jit_as"
let jr = jr + jit^2
let vl = v(loip) - v(loin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=2n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_driver_dir
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_driver_dir_v_ps = $&slope_ps"
echo "jitter_driver_dir_as_rthz = $&jit_as"
let jr = jr + jit^2
let pnr = 10 * log10(wc * wc * jr / 2)
let pnu = 10 * log10(wc * wc * (jr + ju) / 2)
let jra = sqrt(jr) * 1e18
let jua = sqrt(jr + ju) * 1e18
let lo = $lo_dir
let lonv = lo * 1e9
echo "lo_noise_dir_nv_rthz = $&lonv"
echo "jitter_retimed_dir_as_rthz = $&jra"
echo "jitter_with_upstream_dir_as_rthz = $&jua"
echo "lo_pn_retimed_dir_dbc = $&pnr"
echo "lo_pn_with_upstream_dir_dbc = $&pnu"
* ---- rot ----
let jr = 0
let ju = 0
let vl = v(xlo.dqn) - v(xlo.dqp)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=6n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_divider_rot
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_divider_rot_v_ps = $&slope_ps"
echo "jitter_divider_rot_as_rthz = $&jit_as"
let ju = ju + jit^2
let vl = v(xlo.xip) - v(xlo.xin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=6n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_xbar_rot
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_xbar_rot_v_ps = $&slope_ps"
echo "jitter_xbar_rot_as_rthz = $&jit_as"
let ju = ju + jit^2
let vl = v(xlo.tip) - v(xlo.tin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=6n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_latch_rot
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_latch_rot_v_ps = $&slope_ps"
echo "jitter_latch_rot_as_rthz = $&jit_as"
let jr = jr + jit^2
let vl = v(xlo.rip) - v(xlo.rin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=6n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_delay_rot
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_delay_rot_v_ps = $&slope_ps"
echo "jitter_delay_rot_as_rthz = $&jit_as"
let jr = jr + jit^2
let vl = v(loip) - v(loin)
let ssum = 0
let k = 1
repeat 4
  unlet tc va vb
  meas tran tc when vl=0 rise=$&k from=6n
  let ta = tc - 1p
  let tb = tc + 1p
  meas tran va find vl at=$&ta
  meas tran vb find vl at=$&tb
  let ssum = ssum + (vb - va) / 2e-12
  let k = k + 1
end
let slope = ssum / 4
let own = $own_driver_rot
let jit = own / slope
let slope_ps = slope * 1e-12
let jit_as = jit * 1e18
echo "slope_driver_rot_v_ps = $&slope_ps"
echo "jitter_driver_rot_as_rthz = $&jit_as"
let jr = jr + jit^2
let pnr = 10 * log10(wc * wc * jr / 2)
let pnu = 10 * log10(wc * wc * (jr + ju) / 2)
let jra = sqrt(jr) * 1e18
let jua = sqrt(jr + ju) * 1e18
let lo = $lo_rot
let lonv = lo * 1e9
echo "lo_noise_rot_nv_rthz = $&lonv"
echo "jitter_retimed_rot_as_rthz = $&jra"
echo "jitter_with_upstream_rot_as_rthz = $&jua"
echo "lo_pn_retimed_rot_dbc = $&pnr"
echo "lo_pn_with_upstream_rot_dbc = $&pnu"
if $ok = 0
  echo "ERROR: invalid frozen state; no figure"
end
.endc
.end
