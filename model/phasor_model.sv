// dill-phasor real-number model: the static phase of every carrier state and code, the table for a
// corner through the LUT builder, and the EVM of 8-PSK.
//
//   vvp phasor_model.vvp +params=FILE +curves=FILE +lut=FILE          static curves, lut_build's input
//   vvp phasor_model.vvp +params=FILE +curves=FILE +table=FILE +words=FILE [+evm=1]
//                                                                      phase of every word, EVM
//
// Equations (angles are lags, in degrees of the 2.5 GHz carrier, against the divider's I output;
// theta = w (t - t_ref), T = 400 ps; a sine-basis phasor A exp(-j lag) stands for A sin(theta - lag)).
//
// 1. DAC. Code c sends bit k to IC when set: I_C = sum_k c_k w_k, I_S = sum_k (1 - c_k) w_k (w_k the
//    bit currents in mean units, from the DC bench); the I carrier's weight a = I_C / (I_C + I_S),
//    the Q carrier's 1 - a.
// 2. LO. Carrier quadrant q sets (SGI, SGQ) = (0,0) (1,0) (1,1) (0,1); each carrier's LO in state
//    (ROT, its polarity) rises through zero at theta_r and falls at theta_f (lo_gen's lines, measured
//    against the divider's I output), so its duty, its delay and theta_rot are those lo_gen makes.
//    The quad pair steers its current over the middle of the LO edge: a trapezoid s(theta) of +-1 with
//    transitions t_sw = K_SW x the LO's 10-90 % time, whose harmonics are
//      c_h = sinc(h pi t_sw / T) (exp(-j h theta_r) - exp(-j h theta_f)) / (j pi h),  h = 1..7,
//    s(theta) = sum_h 2 Re{c_h exp(j h theta)}.
// 3. Quad. The commutated differential current (sunk from XP's load minus XN's) is a G(a) s(theta -
//    phi(a)) per carrier, through the quad's two poles H(h f0) (the load R_L || C_L, R_S, C_S and the
//    limiter's input; measured by .ac with the switches frozen): carrier k adds
//      X_kh = a_k |G_k(a_k)| c_h exp(-j h phi_k(a_k)) H_h  to the h-th harmonic of V(XP) - V(XN).
//    G and phi against the weight come from the quad deck (quad + limiter, bench LO at lo_gen's
//    levels and edge, bench sinks at codes 0, 64, 128, 192, 255, each with the I LO in both
//    polarities: the pairs separate the carriers' shares S_k(a) of the fundamental):
//      u = S_k(a) / (2j c1_bench,k) = a G_k(a) exp(-j phi_k(a)) H_1 + kappa_k,
//    kappa_k (4.) from the share at a = 0. The carrier deck (lo_gen's own LO, code 128, every ROT
//    and polarity) calibrates G_k of each ROT: its share there over the quad deck's, a complex factor
//    (how lo_gen's LO, not the bench's, drives the pair: its edges and common mode).
// 4. Feedthrough. Each switch pair couples its LO to the output whatever its current: a fundamental
//    F_k = kappa_k 2j c_1(LO state of k).
// 5. Limiter. x(theta) = sum_h 2 Re{(X_Ih + X_Qh) exp(j h theta)} + Im{(F_I + F_Q) exp(j theta)} is
//    V(XP) - V(XN). Its first stage's output pole (tau_L) filters it before the second stage
//    switches: each harmonic times L_h = 1 / (1 + j h w tau_L). The output phase is the lag of the
//    filtered sum's rising zero crossing (R1: not the argument of the fundamental) plus the limiter's
//    delay against its input's fundamental amplitude |P| (AM-to-PM): d0 + d1 (|P| - pref). tau_L,
//    d0 and d1 are fitted to the quad + limiter bench's ten windows (phasor/model_fit.py
//    limiter_fit: the XP - XN harmonics measured there against the output's crossings).
// Parameters the file leaves out (the seeded runs measure only bit currents, LO states and H) take
// their neutral values: G = 1, phi = 0, no feedthrough, no limiter pole and no AM-to-PM.
//
// Static curves: for ROT in {0, 1}, carrier quadrant q in 0..3, code 0..255 (the 2 carriers x 4
// quadrants x 256 codes), one line "ROT q CODE a PHASE AMP" in +curves. +lut writes lut_build's
// input (the direct and rotated curves of carrier quadrant 0, and an anchor: word 128 midway between
// the two junctions). With +table (lut_build's output) each word w gets the table's entry for w[7:0]
// in quadrant w[9:8] (carrier quadrant w[9:8] - QOFF, 255 - CODE in an odd one), its phase read off
// the curves: "w PHASE" in +words.
//
// EVM (+evm=1): 8-PSK at 6.25 Msymbol/s, 2,000 symbols from a PRBS23 of fixed seed, root-raised-
// cosine pulses (roll-off 0.35, +-4 symbols). The envelope's phase at 200 MS/s (32 words a symbol)
// is quantised to a word; the output lag follows each word with the modulator's settling (the
// settle line of +params: an exponential approach from the previous word's output, its time constant
// from the whole-circuit transient of the model bench), taken at the middle of each word period; the
// envelope's magnitude is taken as ideal (it is not this IP's). Both the output and the envelope
// itself go through the matched filter; EVM is the rms difference at the symbol instants (the first
// and last 8 left out), the best common rotation taken off, over the envelope's rms: what the
// modulator adds (quantisation, the table's picks on the static curves, settling), not the pulse's
// truncation.
`timescale 1ps / 1ps
module phasor_model;
  localparam real PI = 3.14159265358979323846;
  localparam real T_PS = 400.0;        // carrier period
  localparam int  NH = 7;              // harmonics 1..7
  localparam real K_SW = 0.6;          // share of the LO's 10-90 % edge over which a quad pair steers:
                                       // its +-sqrt(2) Vov (about +-0.19 V at gm/ID 15) of the LO's
                                       // +-0.4 V differential 10-90 % span (about 0.64 V)
  localparam int  NGRID = 36;          // zero-crossing search grid (10 degrees)
  localparam int  NPT = 8;             // most bench points per carrier

  real    w[8];
  real    lo_r[2][2][2], lo_f[2][2][2], lo_e[2][2][2];  // [carrier I=0 Q=1][ROT][polarity]
  bit     lo_ok[2][2][2];
  real    h_re[8], h_im[8];
  bit     h_ok[8];
  // the quad deck: its LO (polarity 0) and each carrier's shares [carrier][point]: weight a, S (V)
  real    blo_r[2], blo_f[2], blo_e[2];
  bit     blo_ok[2];
  real    pa[2][NPT], pre[2][NPT], pim[2][NPT];
  integer np[2];
  // the carrier deck's shares per carrier and ROT (up to NPT), with the LO state each had
  real    ca[2][2][NPT], cre[2][2][NPT], cim[2][2][NPT], clr[2][2][NPT], clf[2][2][NPT], cle[2][2][NPT];
  integer nc[2][2];
  real    am_tau, am_d0, am_d1, am_pref;
  bit     am_ok;
  real    tau_ps;

  // derived
  real    g_mag[2][NPT], g_ph[2][NPT];                   // |G|, phi (rad) at pa (points 1..)
  real    kap_re[2], kap_im[2];                          // feedthrough per carrier
  real    cal_mag[2][2], cal_ph[2][2];                   // calibration per carrier and ROT
  bit     have_shares;
  real    curve_ph[2][4][256], curve_amp[2][4][256], curve_a[2][4][256];

  task automatic fail(input string why);
    $fatal(1, "phasor_model: error: %s", why);
  endtask

  function automatic real wrap(input real x);  // degrees into (-180, 180]
    real y;
    y = x - 360.0 * $floor((x + 180.0) / 360.0);
    return (y == -180.0) ? 180.0 : y;
  endfunction

  function automatic real sinc(input real x);
    return (x == 0.0) ? 1.0 : $sin(x) / x;
  endfunction

  // Harmonic h of an LO's switching waveform: rise and fall lags (degrees), 10-90 % edge (ps).
  task automatic lo_harm(input integer h, input real rise, input real fall, input real edg,
                         output real re, output real im);
    real tr, tf, s, dr, di;
    tr = h * rise * PI / 180.0;
    tf = h * fall * PI / 180.0;
    s = sinc(h * PI * K_SW * edg / T_PS);
    dr = $cos(tr) - $cos(tf);
    di = -($sin(tr) - $sin(tf));   // exp(-j tr) - exp(-j tf) = dr + j di
    re = s * di / (PI * h);        // (dr + j di) / (j pi h)
    im = -s * dr / (PI * h);
  endtask

  // G(a) exp(-j phi(a)) of carrier k with ROT r: the quad deck's, linear in a between its points
  // (1 .. n-1), held beyond them, times the carrier deck's calibration of that carrier and ROT;
  // neutral (1, 0) without them.
  task automatic gain_of(input integer k, input integer r, input real a, output real mag, output real ph);
    integer i, n;
    real u;
    if (!have_shares) begin
      mag = 1.0;
      ph = 0.0;
      return;
    end
    bench_gain(k, a, mag, ph);
    mag = mag * cal_mag[k][r];
    ph = ph + cal_ph[k][r];
  endtask

  task automatic bench_gain(input integer k, input real a, output real mag, output real ph);
    integer i, n;
    real u;
    n = np[k];
    if (a <= pa[k][1]) begin
      mag = g_mag[k][1];
      ph = g_ph[k][1];
      return;
    end
    for (i = 1; i < n - 1; i++) begin
      if (a <= pa[k][i + 1]) begin
        u = (a - pa[k][i]) / (pa[k][i + 1] - pa[k][i]);
        mag = g_mag[k][i] + u * (g_mag[k][i + 1] - g_mag[k][i]);
        ph = g_ph[k][i] + u * (g_ph[k][i + 1] - g_ph[k][i]);
        return;
      end
    end
    mag = g_mag[k][n - 1];
    ph = g_ph[k][n - 1];
  endtask

  // The sum being evaluated: harmonics X_h (coefficients of exp(j h theta)) and the fundamental F
  // (sine basis) of V(XP) - V(XN).
  real xr[8], xi[8], fr, fi;

  function automatic real x_at(input real th);
    real v;
    v = fr * $sin(th) + fi * $cos(th);   // Im{(fr + j fi) exp(j th)}
    for (int h = 1; h <= NH; h++) v += 2.0 * (xr[h] * $cos(h * th) - xi[h] * $sin(h * th));
    return v;
  endfunction

  function automatic real dx_at(input real th);  // dx / dtheta
    real v;
    v = fr * $cos(th) - fi * $sin(th);
    for (int h = 1; h <= NH; h++) v -= 2.0 * h * (xr[h] * $sin(h * th) + xi[h] * $cos(h * th));
    return v;
  endfunction

  real cos_t[8][NGRID], sin_t[8][NGRID];  // cos(h theta_i), sin(h theta_i) on the search grid

  function automatic real x_grid(input integer i);
    real v;
    v = fr * sin_t[1][i] + fi * cos_t[1][i];
    for (int h = 1; h <= NH; h++) v += 2.0 * (xr[h] * cos_t[h][i] - xi[h] * sin_t[h][i]);
    return v;
  endfunction

  function automatic real x_grid_at(input real th);
    return x_grid($rtoi(th * NGRID / (2.0 * PI) + 0.5) % NGRID);
  endfunction

  // The static phase (lag, degrees) and |P| of a carrier state and code.
  task automatic static_phase(input integer rot, input integer q, input integer code,
                              output real lag, output real amp, output real a_i);
    real ic, is_, ak, mag, ph, cr, ci, hr, hi, tr, ti, c1r, c1i;
    real x0, x1, lo, hi_t, mid, xm, den_l;
    integer pk, k, h, n_up, i;
    hi_t = 0.0;
    ic = 0.0;
    is_ = 0.0;
    for (k = 0; k < 8; k++) if (code[k]) ic += w[k]; else is_ += w[k];
    a_i = ic / (ic + is_);
    for (h = 0; h <= NH; h++) begin
      xr[h] = 0.0;
      xi[h] = 0.0;
    end
    fr = 0.0;
    fi = 0.0;
    for (k = 0; k < 2; k++) begin
      ak = k ? 1.0 - a_i : a_i;                  // the I carrier takes a, the Q carrier 1 - a
      pk = k ? (q >> 1) & 1 : ((q >> 1) ^ q) & 1;  // SGQ = q[1], SGI = q[1] ^ q[0]
      gain_of(k, rot, ak, mag, ph);
      for (h = 1; h <= NH; h++) begin
        lo_harm(h, lo_r[k][rot][pk], lo_f[k][rot][pk], lo_e[k][rot][pk], cr, ci);
        // c_h exp(-j h phi) H_h
        tr = cr * $cos(h * ph) + ci * $sin(h * ph);
        ti = ci * $cos(h * ph) - cr * $sin(h * ph);
        hr = tr * h_re[h] - ti * h_im[h];
        hi = tr * h_im[h] + ti * h_re[h];
        xr[h] += ak * mag * hr;
        xi[h] += ak * mag * hi;
      end
      if (have_shares) begin  // F_k = kappa_k 2j c_1
        lo_harm(1, lo_r[k][rot][pk], lo_f[k][rot][pk], lo_e[k][rot][pk], c1r, c1i);
        fr += kap_re[k] * (-2.0 * c1i) - kap_im[k] * (2.0 * c1r);
        fi += kap_re[k] * (2.0 * c1r) + kap_im[k] * (-2.0 * c1i);
      end
    end
    // |P|: the fundamental's sine-basis phasor 2j X_1 + F at XP - XN
    amp = $sqrt((fr - 2.0 * xi[1]) ** 2 + (fi + 2.0 * xr[1]) ** 2);
    // the limiter's pole: each harmonic times L_h = 1 / (1 + j h w tau)
    if (am_ok) begin
      for (h = 1; h <= NH; h++) begin
        mag = 2.0 * PI * h * am_tau / T_PS;   // h w tau
        den_l = 1.0 + mag * mag;
        tr = (xr[h] + xi[h] * mag) / den_l;
        ti = (xi[h] - xr[h] * mag) / den_l;
        xr[h] = tr;
        xi[h] = ti;
        if (h == 1) begin
          tr = (fr + fi * mag) / den_l;
          ti = (fi - fr * mag) / den_l;
          fr = tr;
          fi = ti;
        end
      end
    end
    // the one rising zero crossing in a period: counted on a 10-degree grid (cos/sin tables), then
    // found by Newton's method from the grid's bracket (x is smooth: harmonics to the 7th)
    n_up = 0;
    lo = 0.0;
    x1 = x_grid(0);
    for (i = 0; i < NGRID; i++) begin
      x0 = x1;
      x1 = x_grid((i + 1) % NGRID);
      if (x0 < 0.0 && x1 >= 0.0) begin
        n_up++;
        lo = 2.0 * PI * i / NGRID;
        hi_t = lo + 2.0 * PI / NGRID;
      end
    end
    if (n_up != 1)
      fail($sformatf("ROT %0d quadrant %0d code %0d: %0d rising zero crossings in a period", rot, q, code, n_up));
    mid = lo - x_grid_at(lo) * (hi_t - lo) / (x_at(hi_t) - x_grid_at(lo));  // secant start
    for (i = 0; i < 8; i++) begin
      xm = x_at(mid);
      x0 = dx_at(mid);
      if (x0 <= 0.0) fail("the sum falls at its rising crossing");
      mid -= xm / x0;
    end
    if (mid < lo - 1e-6 || mid > hi_t + 1e-6 || (xm < 0 ? -xm : xm) > 1e-9 * amp)
      fail($sformatf("ROT %0d quadrant %0d code %0d: the crossing did not converge in its bracket", rot, q, code));
    lo = mid;
    hi_t = mid;
    lag = 0.5 * (lo + hi_t) * 180.0 / PI;
    if (am_ok) lag += am_d0 + am_d1 * (amp - am_pref);
    lag = lag - 360.0 * $floor(lag / 360.0);
  endtask

  // ---- parameters ----
  task automatic read_params(input string path);
    integer fd, n, lineno, k, r, p, h;
    string line, key, cs;
    real v1, v2, v3, v4, v5, v6;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    for (k = 0; k < 8; k++) w[k] = -1.0;
    np[0] = 0;
    np[1] = 0;
    for (k = 0; k < 2; k++) for (r = 0; r < 2; r++) nc[k][r] = 0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      lineno++;
      if (n == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s", key);
      if (key == "weight") begin
        if ($sscanf(line, "%s %d %f", key, k, v1) != 3 || k < 0 || k > 7) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        w[k] = v1;
      end else if (key == "lo") begin
        if ($sscanf(line, "%s %s %d %d %f %f %f", key, cs, r, p, v1, v2, v3) != 7 || (cs != "I" && cs != "Q") || r < 0 || r > 1 || p < 0 || p > 1)
          fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        k = (cs == "Q");
        lo_r[k][r][p] = v1;
        lo_f[k][r][p] = v2;
        lo_e[k][r][p] = v3;
        lo_ok[k][r][p] = 1;
      end else if (key == "h") begin
        if ($sscanf(line, "%s %d %f %f", key, h, v1, v2) != 4 || h < 1 || h > NH) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        h_re[h] = v1;
        h_im[h] = v2;
        h_ok[h] = 1;
      end else if (key == "bench_lo") begin
        if ($sscanf(line, "%s %s %f %f %f", key, cs, v1, v2, v3) != 5 || (cs != "I" && cs != "Q")) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        k = (cs == "Q");
        blo_r[k] = v1;
        blo_f[k] = v2;
        blo_e[k] = v3;
        blo_ok[k] = 1;
      end else if (key == "gain") begin
        if ($sscanf(line, "%s %s %f %f %f", key, cs, v1, v2, v3) != 5 || (cs != "I" && cs != "Q")) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        k = (cs == "Q");
        if (np[k] >= NPT) fail("too many gain points");
        if (np[k] > 0 && v1 <= pa[k][np[k] - 1]) fail("gain points must rise in a");
        pa[k][np[k]] = v1;
        pre[k][np[k]] = v2;
        pim[k][np[k]] = v3;
        np[k]++;
        have_shares = 1;
      end else if (key == "share") begin
        if ($sscanf(line, "%s %s %d %f %f %f %f %f %f", key, cs, r, v1, v2, v3, v4, v5, v6) != 9 || (cs != "I" && cs != "Q") || r < 0 || r > 1)
          fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        k = (cs == "Q");
        if (nc[k][r] >= NPT) fail("too many carrier-deck shares");
        ca[k][r][nc[k][r]] = v1;
        cre[k][r][nc[k][r]] = v2;
        cim[k][r][nc[k][r]] = v3;
        clr[k][r][nc[k][r]] = v4;
        clf[k][r][nc[k][r]] = v5;
        cle[k][r][nc[k][r]] = v6;
        nc[k][r]++;
      end else if (key == "limiter") begin
        if ($sscanf(line, "%s %f %f %f %f", key, v4, v1, v2, v3) != 5 || v4 < 0.0) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        am_tau = v4;
        am_d0 = v1;
        am_d1 = v2;
        am_pref = v3;
        am_ok = 1;
      end else if (key == "settle") begin
        if ($sscanf(line, "%s %f", key, v1) != 2 || v1 <= 0.0) fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        tau_ps = v1;
      end else begin
        fail($sformatf("%s:%0d: unknown parameter %s", path, lineno, key));
      end
    end
    $fclose(fd);
    for (k = 0; k < 8; k++) if (w[k] <= 0.0) fail($sformatf("no weight for bit %0d", k));
    for (k = 0; k < 2; k++) for (r = 0; r < 2; r++) for (p = 0; p < 2; p++)
      if (!lo_ok[k][r][p]) fail($sformatf("no LO state for carrier %0d ROT %0d polarity %0d", k, r, p));
    for (h = 1; h <= NH; h++) if (!h_ok[h]) fail($sformatf("no H for harmonic %0d", h));
    // the quad and carrier decks' terms come as a set
    if (have_shares)
      for (k = 0; k < 2; k++) begin
        if (np[k] < 3 || !blo_ok[k]) fail($sformatf("carrier %0d has %0d gain points or no bench LO: need 3 and it", k, np[k]));
        if (pa[k][0] > 0.01) fail("the first gain point of a carrier must be its feedthrough (a near 0)");
        for (r = 0; r < 2; r++) if (nc[k][r] == 0) fail($sformatf("no carrier-deck share for carrier %0d ROT %0d", k, r));
      end
    if (have_shares != am_ok) fail("the shares and the limiter come together");
  endtask

  // Quad deck, carrier k (its bench LO's c_1), shares S_i at weights a_i, the first at a = 0:
  //   u_i = S_i / (2j c_1) = a_i G(a_i) exp(-j phi(a_i)) H_1 + kappa,
  // kappa (the feedthrough) from the first two points (the first with G taken as the second's),
  // G(a_i) exp(-j phi(a_i)) = (u_i - kappa) / (a_i H_1).
  // Carrier deck, carrier k in ROT r, its share S at weight a with lo_gen's LO state of that window:
  //   calibration = (S / (2j c_1) - kappa) / (a G(a) exp(-j phi(a)) H_1).
  task automatic to_u(input real sr, input real si, input real rise, input real fall, input real edg,
                      output real ur, output real ui);
    real cr, ci, den;
    lo_harm(1, rise, fall, edg, cr, ci);
    den = 4.0 * (cr * cr + ci * ci);  // |2j c1|^2; 2j c1 = -2 ci + j 2 cr
    ur = (sr * (-2.0 * ci) + si * (2.0 * cr)) / den;
    ui = (si * (-2.0 * ci) - sr * (2.0 * cr)) / den;
  endtask

  real    ur[NPT], ui[NPT];

  task automatic derive;
    integer k, r, i;
    real cr, ci, q, nr, ni, hm, d, mag, ph, vr, vi;
    if (!have_shares) return;
    hm = h_re[1] * h_re[1] + h_im[1] * h_im[1];
    for (k = 0; k < 2; k++) begin
      for (i = 0; i < np[k]; i++) begin
        to_u(pre[k][i], pim[k][i], blo_r[k], blo_f[k], blo_e[k], vr, vi);
        ur[i] = vr;
        ui[i] = vi;
      end
      q = pa[k][0] / pa[k][1];
      kap_re[k] = (ur[0] - q * ur[1]) / (1.0 - q);
      kap_im[k] = (ui[0] - q * ui[1]) / (1.0 - q);
      for (i = 1; i < np[k]; i++) begin
        nr = ur[i] - kap_re[k];
        ni = ui[i] - kap_im[k];
        cr = (nr * h_re[1] + ni * h_im[1]) / (pa[k][i] * hm);  // (nr + j ni) / (a H_1)
        ci = (ni * h_re[1] - nr * h_im[1]) / (pa[k][i] * hm);
        g_mag[k][i] = $sqrt(cr * cr + ci * ci);
        g_ph[k][i] = -$atan2(ci, cr);
        if (i > 1) begin  // unwrap
          d = g_ph[k][i] - g_ph[k][i - 1];
          g_ph[k][i] -= 2.0 * PI * $floor((d + PI) / (2.0 * PI));
        end
        $display("phasor_model: carrier %s a = %0.4f: |G| = %0.5g A, phi = %0.3f deg", k ? "Q" : "I",
                 pa[k][i], g_mag[k][i], g_ph[k][i] * 180.0 / PI);
        if (g_ph[k][i] * 180.0 / PI > 60.0 || g_ph[k][i] * 180.0 / PI < -60.0)
          fail("a carrier's phase against its LO is beyond 60 degrees: a sign or a reference is wrong");
      end
      $display("phasor_model: carrier %s feedthrough kappa = %0.4g %+0.4gj V", k ? "Q" : "I", kap_re[k], kap_im[k]);
      for (r = 0; r < 2; r++) begin
        // the mean of the factors of this carrier's and ROT's shares
        nr = 0.0;
        ni = 0.0;
        for (i = 0; i < nc[k][r]; i++) begin
          to_u(cre[k][r][i], cim[k][r][i], clr[k][r][i], clf[k][r][i], cle[k][r][i], vr, vi);
          vr -= kap_re[k];
          vi -= kap_im[k];
          bench_gain(k, ca[k][r][i], mag, ph);
          // the model's a G exp(-j phi) H_1
          cr = ca[k][r][i] * mag * ($cos(ph) * h_re[1] + $sin(ph) * h_im[1]);
          ci = ca[k][r][i] * mag * ($cos(ph) * h_im[1] - $sin(ph) * h_re[1]);
          d = cr * cr + ci * ci;
          nr += (vr * cr + vi * ci) / d / nc[k][r];
          ni += (vi * cr - vr * ci) / d / nc[k][r];
        end
        cal_mag[k][r] = $sqrt(nr * nr + ni * ni);
        cal_ph[k][r] = -$atan2(ni, nr);
        $display("phasor_model: carrier %s ROT %0d calibration on lo_gen's LO: x %0.4f, %0.3f deg", k ? "Q" : "I", r,
                 cal_mag[k][r], cal_ph[k][r] * 180.0 / PI);
      end
    end
  endtask

  // ---- curves, lut_build's input ----
  task automatic make_curves;
    integer r, q, c, h, i;
    real lag, amp, a;
    for (h = 0; h <= NH; h++)
      for (i = 0; i < NGRID; i++) begin
        cos_t[h][i] = $cos(2.0 * PI * h * i / NGRID);
        sin_t[h][i] = $sin(2.0 * PI * h * i / NGRID);
      end
    for (r = 0; r < 2; r++)
      for (q = 0; q < 4; q++)
        for (c = 0; c < 256; c++) begin
          static_phase(r, q, c, lag, amp, a);
          curve_ph[r][q][c] = lag;
          curve_amp[r][q][c] = amp;
          curve_a[r][q][c] = a;
        end
  endtask

  task automatic write_curves(input string path);
    integer fo, r, q, c;
    fo = $fopen(path, "w");
    if (fo == 0) fail({"cannot write ", path});
    $fdisplay(fo, "# dill-phasor model static curves (model/phasor_model.sv): ROT, carrier quadrant, code, a, phase (deg, lag), |P| (V)");
    for (r = 0; r < 2; r++)
      for (q = 0; q < 4; q++)
        for (c = 0; c < 256; c++)
          $fdisplay(fo, "%0d %0d %0d %0.6f %0.5f %0.6g", r, q, c, curve_a[r][q][c], curve_ph[r][q][c], curve_amp[r][q][c]);
    $fclose(fo);
  endtask

  task automatic read_curves(input string path);
    integer fd, n, r, q, c, count;
    real a, ph, amp;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %d %d %f %f %f", r, q, c, a, ph, amp) != 6 || r < 0 || r > 1 || q < 0 || q > 3 || c < 0 || c > 255)
        fail({"unparsed curve line: ", line});
      curve_ph[r][q][c] = ph;
      curve_amp[r][q][c] = amp;
      curve_a[r][q][c] = a;
      count++;
    end
    $fclose(fd);
    if (count != 2048) fail($sformatf("%0d curve points, expected 2048", count));
  endtask

  task automatic write_lut(input string path);
    integer fo, c;
    real jh, jl, anchor;
    fo = $fopen(path, "w");
    if (fo == 0) fail({"cannot write ", path});
    // the junctions as lut_build places them; word 128 midway between them
    jh = curve_ph[0][0][0] + 0.5 * wrap(curve_ph[1][0][255] - curve_ph[0][0][0]);
    jl = curve_ph[0][0][255] + 0.5 * wrap(curve_ph[1][0][0] - 90.0 - curve_ph[0][0][255]);
    anchor = jl + 0.5 * wrap(jh - jl);
    $fdisplay(fo, "# dill-phasor model (model/phasor_model.sv): carrier quadrant 0, direct and rotated; anchor word 128 midway between the junctions");
    for (c = 0; c < 256; c++) $fdisplay(fo, "dir %0d %0.5f", c, curve_ph[0][0][c]);
    for (c = 0; c < 256; c++) $fdisplay(fo, "rot %0d %0.5f", c, curve_ph[1][0][c]);
    $fdisplay(fo, "anchor 128 %0.5f", anchor);
    $fclose(fo);
    $display("phasor_model: junctions at %0.3f and %0.3f deg (%0.2f deg apart), word 128 at %0.3f deg", jl, jh, wrap(jh - jl), anchor);
  endtask

  // ---- words through the table ----
  integer t_rot[256], t_qoff[256], t_code[256];
  real    word_ph[1024];

  task automatic read_table(input string path);
    integer fd, n, i, r, q, c, count;
    string line;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    count = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0 || line.len() < 2) continue;
      if ($sscanf(line, "%d %d %d %d", i, r, q, c) != 4 || i != count || r < 0 || r > 1 || q < 0 || q > 1 || c < 0 || c > 255)
        fail({"unparsed table line: ", line});
      t_rot[i] = r;
      t_qoff[i] = q;
      t_code[i] = c;
      count++;
    end
    $fclose(fd);
    if (count != 256) fail($sformatf("%0d table entries, expected 256", count));
  endtask

  task automatic word_phases(input string path);
    integer fo, wd, i, cq, sent;
    fo = $fopen(path, "w");
    if (fo == 0) fail({"cannot write ", path});
    $fdisplay(fo, "# dill-phasor model (model/phasor_model.sv): word, phase (deg, lag) through the table");
    for (wd = 0; wd < 1024; wd++) begin
      i = wd % 256;
      cq = ((wd / 256) - t_qoff[i] + 4) % 4;
      sent = (cq % 2) ? 255 - t_code[i] : t_code[i];
      word_ph[wd] = curve_ph[t_rot[i]][cq][sent];
      $fdisplay(fo, "%0d %0.5f", wd, word_ph[wd]);
    end
    $fclose(fo);
  endtask

  // ---- EVM ----
  localparam int  N_SYM = 2000;
  localparam int  OSR = 32;
  localparam int  SPAN = 4;            // pulse: +-SPAN symbols
  localparam int  NTAP = 2 * SPAN * OSR + 1;
  localparam real ROLLOFF = 0.35;
  localparam real TS_PS = 5000.0;      // one word: 200 MS/s

  // root raised cosine, u in symbols, unit energy scale left out (it cancels)
  function automatic real rrc(input real u);
    real b, d;
    b = ROLLOFF;
    if (u == 0.0) return 1.0 - b + 4.0 * b / PI;
    d = 4.0 * b * u;
    if (d * d > 0.999999 && d * d < 1.000001)
      return (b / $sqrt(2.0)) * ((1.0 + 2.0 / PI) * $sin(PI / (4.0 * b)) + (1.0 - 2.0 / PI) * $cos(PI / (4.0 * b)));
    return ($sin(PI * u * (1.0 - b)) + d * $cos(PI * u * (1.0 + b))) / (PI * u * (1.0 - d * d));
  endfunction

  real sym_re[N_SYM], sym_im[N_SYM], tap[NTAP];
  real s_re[N_SYM * OSR], s_im[N_SYM * OSR], y_re[N_SYM * OSR], y_im[N_SYM * OSR];

  task automatic evm;
    real sr, si, mag, th, lagw, out_end, out_rd, dec_rd, dec_end, p;
    real rr, ri, qr, qi, accr, acci, rot, cr, sn, er, ei, e2, ref2;
    real r0_re[N_SYM], r0_im[N_SYM], r_re[N_SYM], r_im[N_SYM];
    integer lfsr, m, k, n, j, wd, lo_n, hi_n;
    if (tau_ps <= 0.0) fail("no settling time constant (settle line of +params) for the EVM");
    lfsr = 1;  // PRBS23, x^23 + x^18 + 1, fixed seed
    for (k = 0; k < N_SYM; k++) begin
      m = 0;
      repeat (3) begin
        m = (m << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1);
        lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & 32'h7fffff;
      end
      sym_re[k] = $cos(PI * m / 4.0);
      sym_im[k] = $sin(PI * m / 4.0);
    end
    for (j = 0; j < NTAP; j++) tap[j] = rrc(real'(j - SPAN * OSR) / OSR);
    // transmitted envelope s_n (RRC pulses); word w_n = its phase quantised (the lag is minus the
    // phase); the output y_n = |s_n| exp(-j lag), the lag at the middle of word n, approaching the
    // word's static lag from the previous word's output exponentially (settling)
    dec_rd = $exp(-0.5 * TS_PS / tau_ps);
    dec_end = $exp(-TS_PS / tau_ps);
    out_end = 0.0;
    for (n = 0; n < N_SYM * OSR; n++) begin
      sr = 0.0;
      si = 0.0;
      for (k = n / OSR - SPAN; k <= n / OSR + SPAN; k++) begin
        if (k < 0 || k >= N_SYM || n - k * OSR + SPAN * OSR < 0 || n - k * OSR + SPAN * OSR >= NTAP) continue;
        p = tap[n - k * OSR + SPAN * OSR];
        sr += sym_re[k] * p;
        si += sym_im[k] * p;
      end
      s_re[n] = sr;
      s_im[n] = si;
      mag = $sqrt(sr * sr + si * si);
      th = $atan2(si, sr) * 180.0 / PI;
      wd = $rtoi($floor(-th * 1024.0 / 360.0 + 0.5));
      wd = ((wd % 1024) + 1024) % 1024;
      lagw = word_ph[wd];
      if (n == 0) out_end = lagw;
      out_rd = lagw + wrap(out_end - lagw) * dec_rd;
      out_end = lagw + wrap(out_end - lagw) * dec_end;
      y_re[n] = mag * $cos(out_rd * PI / 180.0);
      y_im[n] = -mag * $sin(out_rd * PI / 180.0);
    end
    // matched RRC filter at the symbol instants, for the output and for the envelope itself
    for (k = 0; k < N_SYM; k++) begin
      rr = 0.0; ri = 0.0; qr = 0.0; qi = 0.0;
      lo_n = k * OSR - SPAN * OSR;
      hi_n = k * OSR + SPAN * OSR;
      for (n = (lo_n < 0 ? 0 : lo_n); n <= hi_n && n < N_SYM * OSR; n++) begin
        p = tap[n - lo_n];
        rr += y_re[n] * p;
        ri += y_im[n] * p;
        qr += s_re[n] * p;
        qi += s_im[n] * p;
      end
      r_re[k] = rr; r_im[k] = ri; r0_re[k] = qr; r0_im[k] = qi;
    end
    // the best common rotation, arg sum r0_k conj(r_k); EVM against the ideal modulator's symbols
    accr = 0.0;
    acci = 0.0;
    for (k = 2 * SPAN; k < N_SYM - 2 * SPAN; k++) begin
      accr += r0_re[k] * r_re[k] + r0_im[k] * r_im[k];
      acci += r0_im[k] * r_re[k] - r0_re[k] * r_im[k];
    end
    rot = $atan2(acci, accr);
    cr = $cos(rot);
    sn = $sin(rot);
    e2 = 0.0;
    ref2 = 0.0;
    for (k = 2 * SPAN; k < N_SYM - 2 * SPAN; k++) begin
      er = r_re[k] * cr - r_im[k] * sn - r0_re[k];
      ei = r_re[k] * sn + r_im[k] * cr - r0_im[k];
      e2 += er * er + ei * ei;
      ref2 += r0_re[k] * r0_re[k] + r0_im[k] * r0_im[k];
    end
    $display("evm_symbols = %0d", N_SYM - 4 * SPAN);
    $display("evm_rotation_deg = %0.4f", rot * 180.0 / PI);
    $display("evm_pct = %0.4f", 100.0 * $sqrt(e2 / ref2));
  endtask

  initial begin
    string params, curves, lut, table_f, words;
    integer do_evm;
    if (!$value$plusargs("params=%s", params)) fail("no +params=FILE");
    if (!$value$plusargs("curves=%s", curves)) fail("no +curves=FILE");
    read_params(params);
    derive();
    if ($value$plusargs("lut=%s", lut)) begin
      make_curves();
      write_curves(curves);
      write_lut(lut);
      $display("phasor_model: 2048 static phases written to %s", curves);
    end else begin
      if (!$value$plusargs("table=%s", table_f)) fail("give +lut=FILE (curves) or +table=FILE (words)");
      if (!$value$plusargs("words=%s", words)) fail("no +words=FILE");
      read_curves(curves);
      read_table(table_f);
      word_phases(words);
      if ($value$plusargs("evm=%d", do_evm) && do_evm) evm();
    end
    $finish(0);
  end
endmodule
