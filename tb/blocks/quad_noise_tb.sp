* quad_noise_tb: noise floor estimate at XP-XN, 20 MHz offset, switches frozen (R10)

.include cells/quad.sp
.include cells/limiter.sp
.include tb/blocks/quad_bench_parts.sp

vddq vddq 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}

* LO: pulses for the transient; DC values (used by .op and .noise) hold the zero-crossing state
vsip sip 0 dc {vdd} pulse({vdd-0.3} {vdd} 0 20p 20p 180p 400p)
vsin sin 0 dc {vdd-0.3} pulse({vdd} {vdd-0.3} 0 20p 20p 180p 400p)
vsqp sqp 0 dc {vdd-0.3} pulse({vdd-0.3} {vdd} 100p 20p 20p 180p 400p)
vsqn sqn 0 dc {vdd} pulse({vdd} {vdd-0.3} 100p 20p 20p 180p 400p)
xlip sip loip 0 quad_lo
xlin sin loin 0 quad_lo
xlqp sqp loqp 0 quad_lo
xlqn sqn loqn 0 quad_lo

* code 128: bit 7 to the cos side, bits 0..6 to the sin side; VSW = 0.72 V
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0.72
vdb0 db0 0 0.72
vdb1 db1 0 0.72
vdb2 db2 0 0.72
vdb3 db3 0 0.72
vdb4 db4 0 0.72
vdb5 db5 0 0.72
vdb6 db6 0 0.72
vdb7 db7 0 0
xdac icb isb d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 vddb 0 quad_dac
vic icb ic 0
vis isb is 0

xq ic is loip loin loqp loqn xp xn vddq 0 quad
xl xp xn vbn op on vddl 0 limiter
xvbn vbn vddb 0 quad_vbn
xpa op on vbn vddb 0 quad_paload

* input source that .noise asks for (its gain is not used): an isolated source into rppd
vnin nin 0 dc 0 ac 1
xrnin nin 0 0 rppd w=1u l=10u

.options sparse method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 itl1=1000 gminsteps=50

.csparam rhi={range_hi}

.control
set noaskquit
set nfail = 0
* trim the stand-in's reference resistor (rppd length, by alter) so that I_FS is 2.2 mA (high
* range) or 1.1 mA (low) at this corner, as bias delivers at tt
let itgt = 1.1e-3*(1 + rhi)
let lref = 23.8e-6
let n = 0
while n < 4
  op
  let ifsop = -(vic#branch + vis#branch)
  let lref = lref*ifsop/itgt
  alter @n.xdac.xrref.nr1[l] = $&lref
  destroy
  let n = n + 1
end
op
let ifsop = -(vic#branch + vis#branch)
let lrefu = 1e6*lref
let ifsma = 1e3*ifsop
echo "stand-in reference rppd l = $&lrefu um, op I_FS = $&ifsma mA"
if abs(ifsop/itgt - 1) > 0.005
  echo "ERROR stand-in full scale not trimmed"
  set nfail = 1
end
destroy
save v(xp) v(xn) vic#branch vis#branch
tran 1p 3.8n 0 1p
let t0 = 2.0n
let t1 = 3.6n
let fc = 2.5e9
let dx = v(xp) - v(xn)
let cx = dx*cos(2*pi*fc*time)
let sx = dx*sin(2*pi*fc*time)
let ic1 = 0
let is1 = 0
meas tran ic1 integ cx from=$&t0 to=$&t1
meas tran is1 integ sx from=$&t0 to=$&t1
let amp = 2*sqrt(ic1^2 + is1^2)/(t1 - t0)
let ampmv = 1e3*amp
let iic = 0
let iis = 0
meas tran iic avg vic#branch from=$&t0 to=$&t1
meas tran iis avg vis#branch from=$&t0 to=$&t1
let ifs = -1e3*(iic + iis)
if amp < 0.01
  echo "ERROR carrier at XP-XN not found ($&ampmv mV)"
  set nfail = 1
end
echo "carrier_xpxn_fund_mv = $&ampmv  ifs_ma = $&ifs"
set ampv = $&amp
destroy
* the save list above would leave .noise with nothing to store
delete all

* frozen switches: operating point at the sources' DC values
op
let dxn = 1e3*(v(xp) - v(xn))
let dun = 1e6*(vis#branch - vic#branch)
echo "frozen: v_xp_minus_xn_mv = $&dxn  i_ic_minus_is_ua = $&dun"
if abs(dxn) > 10
  echo "ERROR frozen state not at the zero crossing: |V(XP)-V(XN)| = $&dxn mV"
  set nfail = 1
end
if abs(dun) > 12 or abs(dun) < 2
  echo "ERROR I(IC)-I(IS) = $&dun uA is not about one unit"
  set nfail = 1
end
destroy

noise v(xp,xn) vnin lin 1 20meg 20meg 1
setplot noise1
let s = onoise_spectrum^2
let dbc = 10*log10(s/($ampv^2/2))
let nv = 1e9*onoise_spectrum
echo "density_nv_rthz = $&nv"
if $nfail > 0
  echo "ERROR: invalid operating point or carrier; no figure"
else
  echo "noise_dbc = $&dbc"
end
* each group's share of S, from ngspice's per-device densities (V/rtHz) at 20 MHz
let g = 0
foreach d onoise_n.xq.xrlp.nr1 onoise_n.xq.xrln.nr1
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct quad loads R_L = $&sh"
let g = 0
foreach d onoise_n.xq.xrsp.nr1 onoise_n.xq.xrsn.nr1
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct quad series R_S = $&sh"
let g = 0
foreach d onoise_n.xq.xmip.nsg13_lv_nmos onoise_n.xq.xmin.nsg13_lv_nmos onoise_n.xq.xmqp.nsg13_lv_nmos onoise_n.xq.xmqn.nsg13_lv_nmos
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct quad switches = $&sh"
let g = 0
foreach d onoise_n.xq.xclp.nsg13_lv_nmos onoise_n.xq.xcln.nsg13_lv_nmos onoise_n.xq.xcsp.nsg13_lv_nmos onoise_n.xq.xcsn.nsg13_lv_nmos
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct quad MOS capacitors = $&sh"
let g = 0
foreach d onoise_n.xdac.xms0.nsg13_lv_nmos onoise_n.xdac.xms1.nsg13_lv_nmos onoise_n.xdac.xms2.nsg13_lv_nmos onoise_n.xdac.xms3.nsg13_lv_nmos onoise_n.xdac.xms4.nsg13_lv_nmos onoise_n.xdac.xms5.nsg13_lv_nmos onoise_n.xdac.xms6.nsg13_lv_nmos onoise_n.xdac.xms7.nsg13_lv_nmos
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct stand-in unit sinks = $&sh"
let g = 0
foreach d onoise_n.xdac.xmc0.nsg13_lv_nmos onoise_n.xdac.xmc1.nsg13_lv_nmos onoise_n.xdac.xmc2.nsg13_lv_nmos onoise_n.xdac.xmc3.nsg13_lv_nmos onoise_n.xdac.xmc4.nsg13_lv_nmos onoise_n.xdac.xmc5.nsg13_lv_nmos onoise_n.xdac.xmc6.nsg13_lv_nmos onoise_n.xdac.xmc7.nsg13_lv_nmos onoise_n.xdac.xmq0.nsg13_lv_nmos onoise_n.xdac.xmq1.nsg13_lv_nmos onoise_n.xdac.xmq2.nsg13_lv_nmos onoise_n.xdac.xmq3.nsg13_lv_nmos onoise_n.xdac.xmq4.nsg13_lv_nmos onoise_n.xdac.xmq5.nsg13_lv_nmos onoise_n.xdac.xmq6.nsg13_lv_nmos onoise_n.xdac.xmq7.nsg13_lv_nmos
  let g = g + "$d"^2
end
let sh = 100*g/s
echo "share_pct stand-in steering switches = $&sh"
let g = "onoise_n.xdac.xmref.nsg13_lv_nmos"^2 + "onoise_n.xdac.xcvb.nsg13_lv_pmos"^2
let g = g + "onoise_n.xdac.xrref.nr1"^2 + "onoise_n.xdac.xrvb.nr1"^2
let sh = 100*g/s
echo "share_pct stand-in VB reference and filter = $&sh"
.endc
.end
