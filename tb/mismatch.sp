* dill-phasor mismatch bench: DAC unit-current deviation before table correction, and every bit's weight (DC)
*
* bias + dac_array at DC (architecture, "Benches": the whole-circuit version, tb/mismatch_whole.sp,
* `make mismatch-whole`, costs 51 CPU-min for the row's 80 samples). RANGE comes from a bench level
* through the kit's buffer. IC and IS are held by bench sources at the quad's common-source voltage,
* which is what the quad presents to dac_array: 0.568 V in the high range and 0.615 V in the low range
* (the mean of V(IC) and V(IS) over the eight read windows of the function bench at tt, phasor/post.py
* function ic_mean_v and is_mean_v: 0.5685 and 0.5685 V high, 0.6148 and 0.6148 V low with
* --at range_hi=0, signoff sim with the 2.2 mA full scale and the quad's halved C_L; the common
* source of a quad pair at the carrier's mean). These sources are the
* ammeters. Each steering gate is held by a bench source either at the VSW that bias makes in this
* run (read from the first operating point; the gates draw no DC current, so VSW does not depend on
* the code) or at VSS, as sample_ff's drivers leave them between edges. Operating points, in this
* order: code 0 (every unit to IS), then code 2^k for k = 0..7, which puts bit k alone on IC. At
* code 2^k, I(IC) is bit k's current and I(IC) + I(IS) that of all 255 units, from the same
* operating point.
* Writes mismatch.dat (a comment line with VSW and I(all) at code 0, then per k: k, I(bit k) and
* I(all) at code 2^k, in A), read by phasor/post.py mismatch, which prints unit_dev_pct =
* 100 (I(bit 0) / (I(all) / 255) - 1) (the row), bit_weight_k = I(bit k) / (I(all) / 255) in units
* (for the model), ifs_ma (I(all) at code 0) and vsw_v.
* Each run is one mismatch sample (signoff draws the seed); range_hi selects the range. No figure if
* an operating point fell back to ngspice's transient method (phasor/post.py operating_point).
.param range_hi=1
.param vq={range_hi > 0.5 ? 0.568 : 0.615}

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vrange range_s 0 {range_hi * vdd}
xbrange range range_s vddd 0 sg13g2_buf_1

xbias range vb vsw vbn vdd 0 bias
* A first guess for the unit-current reference (VB: 0.22 V low range, 0.3 V high, at tt), as in the
* whole-circuit decks: one mismatch sample missed its operating point without it (notes/failures.md).
.nodeset v(vb)=0.27 v(xbias.vbx)=0.27
xdac vb ds7 ds6 ds5 ds4 ds3 ds2 ds1 ds0 dsb7 dsb6 dsb5 dsb4 dsb3 dsb2 dsb1 dsb0 ic is 0 dac_array

* IC and IS at the quad's common source; ammeters
vic ic 0 {vq}
vis is 0 {vq}

* steering gates: code 0 to start (DSB at a first guess of VSW, set to bias's VSW below)
vg7 ds7 0 0
vg6 ds6 0 0
vg5 ds5 0 0
vg4 ds4 0 0
vg3 ds3 0 0
vg2 ds2 0 0
vg1 ds1 0 0
vg0 ds0 0 0
vgb7 dsb7 0 0.72
vgb6 dsb6 0 0.72
vgb5 dsb5 0 0.72
vgb4 dsb4 0 0.72
vgb3 dsb3 0 0.72
vgb2 dsb2 0 0.72
vgb1 dsb1 0 0.72
vgb0 dsb0 0 0.72

.control
* results go to mismatch.dat as they come (a vector made by let belongs to one operating point's plot)
op
let vsw_v = v(vsw)
set vsw_v = "$&vsw_v"
foreach k 7 6 5 4 3 2 1 0
  alter vgb$k dc = $vsw_v
end
op
let ifs0 = -i(vis) - i(vic)
echo "# VSW $vsw_v V; I(all) at code 0 $&ifs0 A; then per k: k, I(bit k) and I(all) at code 2^k (A)" > mismatch.dat
foreach k 0 1 2 3 4 5 6 7
  alter vg$k dc = $vsw_v
  alter vgb$k dc = 0
  op
  let ibit = -i(vic)
  let iall = -i(vic) - i(vis)
  echo "$k $&ibit $&iall" >> mismatch.dat
  alter vg$k dc = 0
  alter vgb$k dc = $vsw_v
end
.endc
