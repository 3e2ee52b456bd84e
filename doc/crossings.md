# Crossings outside CI

CI's four corners tie process, supply, temperature and passives together (tt: tt MOS, 1.2 V, 27 C,
typical rppd and capacitors; ss_hot and ss_cold: ss MOS, 1.14 V, 85 C and -40 C, passives wcs;
ff_cold: ff MOS, 1.26 V, -40 C, passives bcs). `make crossings` (tb/crossings.py) runs each block's
shortest bench once at six points that pull them apart, through ngspice with the kit's corner files
(cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib) and the project's simulator options:

| point | MOS | VDD | temp | rppd | capacitors |
|---|---|---|---|---|---|
| ss_m40 | ss | 1.14 V | -40 C | typical | typical |
| ff_85_lv | ff | 1.14 V | 85 C | typical | typical |
| tt_pass_bcs | tt | 1.2 V | 27 C | bcs | bcs |
| tt_pass_wcs | tt | 1.2 V | 27 C | wcs | wcs |
| ss_hot_res_bcs | ss | 1.14 V | 85 C | bcs | wcs |
| ff_cold_res_wcs | ff | 1.26 V | -40 C | wcs | bcs |

Benches, high range, schematic, nominal devices: lo_gen (tb/blocks/lo_gen_tb.sp, the quad as load),
quad_phase (tb/blocks/quad_phase_tb.sp, quad + limiter with a binary stand-in DAC trimmed to 2.2 mA,
29 codes), carrier (tb/blocks/carrier_tb.sp and phasor/carrier.py: bias, lo_gen, quad, limiter, the
eight carrier states), dac (tb/blocks/dac_tb.sp: bias, sample_ff, dac_array at 200 MS/s of codes)
and the mismatch DC deck (tb/mismatch.sp: bias + dac_array at DC). It is not for every change: one
pass once a block's design has settled. Figures below: one whole pass on 2026-12-21, `make
crossings` with six simulations at a time, the cells as at commit 8683eed (the 2.2 mA full scale,
the quad's halved C_L, the rebuilt sample_ff and select path), schematic; each run's folder is
build/crossings/POINT/BENCH and is not kept. An earlier partial pass on the cells of commit e693b09
read the same picture with the 2.0 mA full scale.

## What each block showed

Every bench gave its figures at every point. No row of the project or the specification that these
benches bear on is missed at any point: the carrier's I/Q quadrature error is at most 0.121 degree
(row carrier_quadrature, 0.5 degree; CI's corners 0.024-0.065), theta_rot stays 43.5-47.5 degrees at
the output (row rotation, 20-70), the phase per code 0.459-0.492 degree (row phase_per_code, 0.55,
typical only; 0.475 at tt). What moves most, and what stays for a designer to watch:

- **The passives set the full scale.** The rppd reference moves the DAC's full scale from 2.01 mA
  (rppd wcs) to 2.42 mA (bcs) at tt, and to 1.95 mA at ss MOS, -40 C with typical rppd, against
  2.20 mA at tt (CI run 8683eed's mismatch bench): -11 to +10 %, the noise and power rows' figures
  following it. lo_gen's current follows its VBN the same way: 9.43 to 10.89 mA at tt (10.11
  nominal, budget 10.5: over it with rppd bcs), 8.14 mA at ss_m40, 11.03 mA at ff MOS, -40 C with
  rppd wcs.
- **VSW** (the steering-gate level) is lowest at ff MOS, 1.14 V, 85 C: 0.62 V in the DC deck and
  0.64 V in the clocked DAC bench, against 0.70-0.76 V elsewhere; the steering pairs' headroom there
  is the crossing to watch when the DAC's edges are next worked on.
- **The clocked DAC bench reads bit 0 at 1.269 units at ss MOS, 85 C with rppd bcs** (0.998 at the
  other five points), while the DC deck reads the unit within 0.002 % there: the clocked bench's
  reading of a(129) - a(128), not the units, differs at that point. Not traced in this pass; listed
  in signoff/pending (crossing_dac_bit0). No whole-circuit row reads the bit weights; the model's
  will.
- **theta_rot moves with the delay stage's RC**: 43.9 degrees with passives bcs, 47.5 with wcs at
  tt (output, carrier bench); the table absorbs it and the rotation row holds.
- **The idle carrier's feedthrough** (idle_shift_max_deg, the largest shift of a state's phase
  between its idle carrier's polarities) reaches 2.84 degrees at ff MOS, -40 C with rppd wcs,
  against 1.15-2.11 elsewhere: the carrier bench averages the two polarities, the shared table does
  not (review T1, T11).
- lo_gen's LO-line quadrature in its own bench (quad_err_d0a_deg, the LO lines at the quad's gates,
  the first direct window) reads 3.4-5.4 degrees, while the carrier bench reads at most 0.121 at the
  limiter output and the divider's own quadrature is within 0.051: why the LO lines read it is not
  traced here.

## Figures

### lo_gen (tb/blocks/lo_gen_tb.sp)

| point | idd_ma | duty_div_pct | quad_err_div_deg | quad_err_d0a_deg | theta_rot_deg | note |
|---|---|---|---|---|---|---|
| ss_m40 | 8.142 | 50.01 | 0.01372 | 4.063 | 47.2 |  |
| ff_85_lv | 10.13 | 50.02 | -0.01148 | 4.218 | 48 |  |
| tt_pass_bcs | 10.89 | 50.01 | 0.0018 | 3.421 | 44.13 |  |
| tt_pass_wcs | 9.434 | 50.01 | 0.02475 | 4.23 | 49.97 |  |
| ss_hot_res_bcs | 8.638 | 50.01 | -0.0513 | 5.372 | 46.35 |  |
| ff_cold_res_wcs | 11.03 | 50.01 | 0.03375 | 3.977 | 50.08 |  |

### quad_phase (tb/blocks/quad_phase_tb.sp)

| point | max_deg_per_code | carrier_xpxn_fund_mv | out_opon_peak_v | i_quad_ma | i_limiter_ma | note |
|---|---|---|---|---|---|---|
| ss_m40 | 0.4838 | 153.5 | 0.2024 | 2.195 | 2.851 |  |
| ff_85_lv | 0.4678 | 140.7 | 0.2087 | 2.199 | 3.486 |  |
| tt_pass_bcs | 0.4908 | 142.2 | 0.2217 | 2.198 | 3.794 |  |
| tt_pass_wcs | 0.4593 | 148.4 | 0.2375 | 2.197 | 3.239 |  |
| ss_hot_res_bcs | 0.4917 | 146 | 0.1735 | 2.197 | 3.133 |  |
| ff_cold_res_wcs | 0.4606 | 144.5 | 0.2935 | 2.197 | 3.821 |  |

### carrier (tb/blocks/carrier_tb.sp)

| point | iq_quad_err_deg | theta_rot_deg | div_quad_err_deg | idle_shift_max_deg | settle_min_ns | note |
|---|---|---|---|---|---|---|
| ss_m40 | 0.053 | 45.63 | 0.0049 | 1.704 | 1.876 |  |
| ff_85_lv | 0.0525 | 47.08 | -0.0102 | 1.638 | 1.881 |  |
| tt_pass_bcs | 0.04 | 43.86 | -0.0017 | 1.359 | 1.879 |  |
| tt_pass_wcs | 0.0884 | 47.54 | 0.0119 | 2.107 | 1.876 |  |
| ss_hot_res_bcs | 0.1214 | 43.51 | -0.0235 | 1.152 | 1.886 |  |
| ff_cold_res_wcs | 0.0953 | 46.61 | 0.0293 | 2.843 | 1.872 |  |

### dac (tb/blocks/dac_tb.sp)

| point | fs_total | lsb | w0 | w7 | vsw_avg | vb_avg | note |
|---|---|---|---|---|---|---|---|
| ss_m40 | 0.001938 | 7.599e-06 | 0.9984 | 127.3 | 0.7515 | 0.3206 |  |
| ff_85_lv | 0.002164 | 8.487e-06 | 0.9985 | 127.3 | 0.6361 | 0.2122 |  |
| tt_pass_bcs | 0.002413 | 9.461e-06 | 0.9983 | 127.4 | 0.7129 | 0.276 |  |
| tt_pass_wcs | 0.002005 | 7.862e-06 | 0.9983 | 127.3 | 0.7099 | 0.263 |  |
| ss_hot_res_bcs | 0.002239 | 8.781e-06 | 1.269 | 127.3 | 0.7005 | 0.2778 |  |
| ff_cold_res_wcs | 0.002147 | 8.42e-06 | 0.9985 | 127.5 | 0.7319 | 0.2641 |  |

### mismatch (tb/mismatch.sp)

| point | ifs_ma | vsw_v | unit_dev_pct | note |
|---|---|---|---|---|
| ss_m40 | 1.949 | 0.7581 | 0.00037 |  |
| ff_85_lv | 2.169 | 0.6217 | 0.02702 |  |
| tt_pass_bcs | 2.419 | 0.7127 | 0.00055 |  |
| tt_pass_wcs | 2.009 | 0.7095 | 0.00107 |  |
| ss_hot_res_bcs | 2.261 | 0.7036 | 0.00111 |  |
| ff_cold_res_wcs | 2.148 | 0.7291 | 0.00151 |  |
