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
//    (ROT, quadrant) rises through zero at theta_r and falls at theta_f (lo_gen's lines as loaded by
//    the quad, measured against the divider's I output), so its duty, its delay and theta_rot are
//    those lo_gen makes. The quad pulls the lines: each switch's gate-drain capacitance feeds the
//    drain signal back into lo_gen's 216-ohm driver, so a line lags more where the output leads its
//    carrier (quadrants 1 and 3 for I, 0 and 2 for Q: about 5 degrees between the two at tt) and
//    moves with the weight; the state is read in each quadrant and is affine in the I weight a
//    between the weights it was read at (lo_at).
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
//    kappa_k (4.) from the share at a = 0. The carrier deck (lo_gen's own LO, every ROT and quadrant
//    at codes 64 and 192) calibrates each carrier's response in each ROT at each odd harmonic by a
//    complex factor, affine in a between the two codes (calibrate: how lo_gen's LO, not the
//    bench's, drives the pair, and the third harmonic's phase, which moves the zero crossing by
//    degrees and which one delay phi does not carry); even harmonics keep the quad deck's G.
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
  // lo_gen's LO states [carrier I=0 Q=1][ROT][carrier quadrant][point], each at the I weight lo_a
  localparam int NLO = 4;              // most weights an LO state is read at
  real    lo_a[2][2][4][NLO], lo_r[2][2][4][NLO], lo_f[2][2][4][NLO], lo_e[2][2][4][NLO];
  integer nlo[2][2][4];
  real    h_re[8], h_im[8];
  bit     h_ok[8];
  // the quad deck: its LO (polarity 0) and each carrier's shares [carrier][point]: weight a, S (V)
  real    blo_r[2], blo_f[2], blo_e[2];
  bit     blo_ok[2];
  real    pa[2][NPT], pre[2][NPT], pim[2][NPT];
  integer np[2];
  // the carrier deck's windows: ROT, carrier quadrant, I weight, XP - XN's fundamental (sine basis)
  localparam int NWIN = 32;
  integer wr[NWIN], wq[NWIN];
  real    wa[NWIN], wre[NWIN * 8], wim[NWIN * 8];     // X_h (coefficients of exp(j h theta)), h = 1, 3, 5, 7
  integer nwin;
  real    am_tau, am_d0, am_d1, am_pref;
  bit     am_ok;
  real    tau_ps;

  // derived
  real    g_mag[2][NPT], g_ph[2][NPT];                   // |G|, phi (rad) at pa (points 1..)
  real    kap_re[2], kap_im[2];                          // feedthrough per carrier
  // calibration per carrier and ROT at the carrier deck's I weights cal_a (points 0 .. ncal - 1)
  real    cal_a[2][2][NLO], cal_mag[2][2][NLO * 8], cal_ph[2][2][NLO * 8];   // [..][harmonic h]
  integer ncal[2][2];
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

  // Points x_0 < x_1 < .. < x_{n-1} (n <= NLO, in xs[0..3]): the segment i and fraction u of x in
  // it, so that y = y_i + u (y_{i+1} - y_i) is the polyline through the points, its end segments
  // extended (affine beyond them); n = 1: i = 0, u = 0 (the one value).
  task automatic segment(input integer n, input real x0, input real x1, input real x2, input real x3,
                         input real x, output integer i, output real u);
    real xs[4];
    xs[0] = x0; xs[1] = x1; xs[2] = x2; xs[3] = x3;
    i = 0;
    u = 0.0;
    if (n < 2) return;
    while (i < n - 2 && x > xs[i + 1]) i++;
    u = (x - xs[i]) / (xs[i + 1] - xs[i]);
  endtask

  // lo_gen's LO state of carrier k in ROT r and carrier quadrant q at the I weight a: its rise and
  // fall lags (degrees) and 10-90 % edge (ps), affine in a between the weights it was read at (the
  // quad's drain signal, which pulls the line through the switches' gate-drain capacitance, is
  // affine in a).
  task automatic lo_at(input integer k, input integer r, input integer q, input real a,
                       output real rise, output real fall, output real edg);
    integer i;
    real u;
    segment(nlo[k][r][q], lo_a[k][r][q][0], lo_a[k][r][q][1], lo_a[k][r][q][2], lo_a[k][r][q][3], a, i, u);
    if (nlo[k][r][q] < 2) begin
      rise = lo_r[k][r][q][0];
      fall = lo_f[k][r][q][0];
      edg = lo_e[k][r][q][0];
      return;
    end
    rise = lo_r[k][r][q][i] + u * wrap(lo_r[k][r][q][i + 1] - lo_r[k][r][q][i]);
    fall = lo_f[k][r][q][i] + u * wrap(lo_f[k][r][q][i + 1] - lo_f[k][r][q][i]);
    edg = lo_e[k][r][q][i] + u * (lo_e[k][r][q][i + 1] - lo_e[k][r][q][i]);
  endtask

  // The response of carrier k (weight ak) with ROT r at harmonic h and the I weight ai, as a
  // magnitude and a lag (rad): the quad deck's |G| and h phi (G and phi linear in ak between its
  // points 1 .. n-1, held beyond them), times the carrier deck's calibration of that carrier, ROT
  // and harmonic (odd h), affine in ai between the carrier deck's weights; neutral (1, 0) without them.
  task automatic gain_of(input integer k, input integer r, input integer h, input real ak, input real ai,
                         output real mag, output real ph);
    integer i;
    real u, cm, cp;
    if (!have_shares) begin
      mag = 1.0;
      ph = 0.0;
      return;
    end
    bench_gain(k, ak, mag, ph);
    ph = h * ph;
    if (h % 2 == 0) return;
    segment(ncal[k][r], cal_a[k][r][0], cal_a[k][r][1], cal_a[k][r][2], cal_a[k][r][3], ai, i, u);
    if (ncal[k][r] < 2) begin
      cm = cal_mag[k][r][(0) * 8 + h];
      cp = cal_ph[k][r][(0) * 8 + h];
    end else begin
      cm = cal_mag[k][r][(i) * 8 + h] + u * (cal_mag[k][r][(i + 1) * 8 + h] - cal_mag[k][r][(i) * 8 + h]);
      cp = cal_ph[k][r][(i) * 8 + h] + u * wrap_rad(cal_ph[k][r][(i + 1) * 8 + h] - cal_ph[k][r][(i) * 8 + h]);
    end
    mag = mag * cm;
    ph = ph + cp;
  endtask

  function automatic real wrap_rad(input real x);  // radians into (-pi, pi]
    return x - 2.0 * PI * $floor((x + PI) / (2.0 * PI));
  endfunction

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
    real ic, is_, ak, mag, ph, cr, ci, hr, hi, tr, ti, c1r, c1i, lr, lf, le;
    real x0, x1, lo, hi_t, mid, xm, den_l;
    integer k, h, n_up, i;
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
      lo_at(k, rot, q, a_i, lr, lf, le);
      for (h = 1; h <= NH; h++) begin
        gain_of(k, rot, h, ak, a_i, mag, ph);
        lo_harm(h, lr, lf, le, cr, ci);
        // c_h |G_h| exp(-j phi_h) H_h
        tr = cr * $cos(ph) + ci * $sin(ph);
        ti = ci * $cos(ph) - cr * $sin(ph);
        hr = tr * h_re[h] - ti * h_im[h];
        hi = tr * h_im[h] + ti * h_re[h];
        xr[h] += ak * mag * hr;
        xi[h] += ak * mag * hi;
      end
      if (have_shares) begin  // F_k = kappa_k 2j c_1
        lo_harm(1, lr, lf, le, c1r, c1i);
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
    integer fd, n, lineno, k, r, p, h, q;
    string line, key, cs;
    real v1, v2, v3, v4, v5, v6, x1r, x1i, x3r, x3i, x5r, x5i, x7r, x7i;
    fd = $fopen(path, "r");
    if (fd == 0) fail({"cannot open ", path});
    for (k = 0; k < 8; k++) w[k] = -1.0;
    np[0] = 0;
    np[1] = 0;
    for (k = 0; k < 2; k++) for (r = 0; r < 2; r++) for (q = 0; q < 4; q++) nlo[k][r][q] = 0;
    nwin = 0;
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
        // (the fields first, then their checks: Icarus may read r and q in the condition before $sscanf sets them)
        n = $sscanf(line, "%s %s %d %d %f %f %f %f", key, cs, r, q, v4, v1, v2, v3);
        if (n != 8 || (cs != "I" && cs != "Q") || r < 0 || r > 1 || q < 0 || q > 3)
          fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        k = (cs == "Q");
        p = nlo[k][r][q];
        if (p >= NLO) fail($sformatf("%s:%0d: more than %0d LO states of one carrier, ROT and quadrant", path, lineno, NLO));
        if (p > 0 && v4 <= lo_a[k][r][q][p - 1]) fail($sformatf("%s:%0d: LO states must rise in a", path, lineno));
        lo_a[k][r][q][p] = v4;
        lo_r[k][r][q][p] = v1;
        lo_f[k][r][q][p] = v2;
        lo_e[k][r][q][p] = v3;
        nlo[k][r][q]++;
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
      end else if (key == "window") begin
        n = $sscanf(line, "%s %d %d %f %f %f %f %f %f %f %f %f", key, r, q, v1, x1r, x1i, x3r, x3i, x5r, x5i, x7r, x7i);
        if (n != 12 || r < 0 || r > 1 || q < 0 || q > 3)
          fail($sformatf("%s:%0d: unparsed: %s", path, lineno, line));
        if (nwin >= NWIN) fail("too many carrier-deck windows");
        wr[nwin] = r;
        wq[nwin] = q;
        wa[nwin] = v1;
        wre[nwin * 8 + 1] = x1r; wim[nwin * 8 + 1] = x1i;
        wre[nwin * 8 + 3] = x3r; wim[nwin * 8 + 3] = x3i;
        wre[nwin * 8 + 5] = x5r; wim[nwin * 8 + 5] = x5i;
        wre[nwin * 8 + 7] = x7r; wim[nwin * 8 + 7] = x7i;
        nwin++;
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
    for (k = 0; k < 2; k++) for (r = 0; r < 2; r++) for (q = 0; q < 4; q++)
      if (nlo[k][r][q] == 0) fail($sformatf("no LO state for carrier %0d ROT %0d quadrant %0d", k, r, q));
    for (h = 1; h <= NH; h++) if (!h_ok[h]) fail($sformatf("no H for harmonic %0d", h));
    // the quad and carrier decks' terms come as a set
    if (have_shares)
      for (k = 0; k < 2; k++) begin
        if (np[k] < 3 || !blo_ok[k]) fail($sformatf("carrier %0d has %0d gain points or no bench LO: need 3 and it", k, np[k]));
        if (pa[k][0] > 0.01) fail("the first gain point of a carrier must be its feedthrough (a near 0)");
      end
    if (have_shares != am_ok) fail("the shares and the limiter come together");
    if (have_shares && nwin < 8) fail($sformatf("%0d carrier-deck windows: the calibration needs the four quadrants in each ROT", nwin));
  endtask

  // Quad deck, carrier k (its bench LO's c_1), shares S_i at weights a_i, the first at a = 0:
  //   u_i = S_i / (2j c_1) = a_i G(a_i) exp(-j phi(a_i)) H_1 + kappa,
  // kappa (the feedthrough) from the first two points (the first with G taken as the second's),
  // G(a_i) exp(-j phi(a_i)) = (u_i - kappa) / (a_i H_1).
  // Carrier deck (lo_gen's own LO): in ROT r at the I weight a the four carrier quadrants' windows
  // give four fundamentals P_q = 2j c_1(LO_I,q) u_I + 2j c_1(LO_Q,q) u_Q, each carrier's LO state
  // that of its quadrant (lo_at); u_I and u_Q by least squares (the four quadrants differ in the
  // carriers' polarities and in how each line is pulled), and each carrier's calibration
  //   cal_k(r, a) = (u_k - kappa_k) / (a_k G_k(a_k) exp(-j phi_k(a_k)) H_1)
  // (how lo_gen's LO, not the bench's, drives the pair), affine in a between the deck's weights.
  task automatic to_u(input real sr, input real si, input real rise, input real fall, input real edg,
                      output real ur, output real ui);
    real cr, ci, den;
    lo_harm(1, rise, fall, edg, cr, ci);
    den = 4.0 * (cr * cr + ci * ci);  // |2j c1|^2; 2j c1 = -2 ci + j 2 cr
    ur = (sr * (-2.0 * ci) + si * (2.0 * cr)) / den;
    ui = (si * (-2.0 * ci) - sr * (2.0 * cr)) / den;
  endtask

  real    ur[NPT], ui[NPT];

  // The calibration of both carriers in ROT r at the I weight a, from the carrier deck's windows
  // there, at each odd harmonic h: X_h(q) = c_h(LO_I,q) V_hI + c_h(LO_Q,q) V_hQ over the four
  // quadrants by least squares, and cal_hk = (V_hk - kappa_k [h = 1]) / (a_k G_k exp(-j h phi_k) H_h).
  task automatic calibrate(input integer r, input real a);
    integer i, k, seen, n, h;
    real lr, lf, le, ar[2], ai[2], m00, m11, m01r, m01i, b0r, b0i, b1r, b1i, det;
    real u0r, u0i, u1r, u1i, vr, vi, mag, ph, gr, gi, d, ak, rr, ri, worst, pm;
    for (h = 1; h <= NH; h = h + 2) begin
      m00 = 0; m11 = 0; m01r = 0; m01i = 0; b0r = 0; b0i = 0; b1r = 0; b1i = 0;
      seen = 0;
      pm = 0;
      for (i = 0; i < nwin; i++) begin
        if (wr[i] == r && wa[i] <= a + 1e-9 && wa[i] >= a - 1e-9) begin
        seen |= 1 << wq[i];
        for (k = 0; k < 2; k++) begin   // A_k = c_h of carrier k's LO in this quadrant
          lo_at(k, r, wq[i], a, lr, lf, le);
          lo_harm(h, lr, lf, le, gr, gi);   // (an automatic array element as an output crashes Icarus)
          ar[k] = gr;
          ai[k] = gi;
        end
        // normal equations: M = A^H A, b = A^H X_h
        m00 += ar[0] * ar[0] + ai[0] * ai[0];
        m11 += ar[1] * ar[1] + ai[1] * ai[1];
        m01r += ar[0] * ar[1] + ai[0] * ai[1];   // conj(A_0) A_1
        m01i += ar[0] * ai[1] - ai[0] * ar[1];
        b0r += ar[0] * wre[i * 8 + h] + ai[0] * wim[i * 8 + h];
        b0i += ar[0] * wim[i * 8 + h] - ai[0] * wre[i * 8 + h];
        b1r += ar[1] * wre[i * 8 + h] + ai[1] * wim[i * 8 + h];
        b1i += ar[1] * wim[i * 8 + h] - ai[1] * wre[i * 8 + h];
        pm += $sqrt(wre[i * 8 + h] * wre[i * 8 + h] + wim[i * 8 + h] * wim[i * 8 + h]);
        end
      end
      if (seen != 15) fail($sformatf("ROT %0d a = %0.4f: the carrier deck did not run all four quadrants", r, a));
      // [m00 m01; conj(m01) m11] V = b
      det = m00 * m11 - (m01r * m01r + m01i * m01i);
      if (det <= 1e-9 * m00 * m11) fail("the carrier deck's quadrants do not separate the carriers");
      u0r = (m11 * b0r - (m01r * b1r - m01i * b1i)) / det;
      u0i = (m11 * b0i - (m01r * b1i + m01i * b1r)) / det;
      u1r = (m00 * b1r - (m01r * b0r + m01i * b0i)) / det;
      u1i = (m00 * b1i - (m01r * b0i - m01i * b0r)) / det;
      // the fit's worst residual over the quadrants, against the mean |X_h|
      worst = 0;
      n = 0;
      for (i = 0; i < nwin; i++) begin
        if (wr[i] == r && wa[i] <= a + 1e-9 && wa[i] >= a - 1e-9) begin
        rr = wre[i * 8 + h];
        ri = wim[i * 8 + h];
        for (k = 0; k < 2; k++) begin
          lo_at(k, r, wq[i], a, lr, lf, le);
          lo_harm(h, lr, lf, le, gr, gi);
          vr = k ? u1r : u0r;
          vi = k ? u1i : u0i;
          rr -= gr * vr - gi * vi;
          ri -= gr * vi + gi * vr;
        end
        d = $sqrt(rr * rr + ri * ri);
        if (d > worst) worst = d;
        n++;
        end
      end
      $display("phasor_model: ROT %0d a = %0.4f h = %0d: the two carriers fit the %0d quadrant windows within %0.3f %% of |X_h|",
               r, a, h, n, 100.0 * worst * n / pm);
      for (k = 0; k < 2; k++) begin
        ak = k ? 1.0 - a : a;
        vr = (k ? u1r : u0r) - (h == 1 ? kap_re[k] : 0.0);
        vi = (k ? u1i : u0i) - (h == 1 ? kap_im[k] : 0.0);
        bench_gain(k, ak, mag, ph);
        gr = ak * mag * ($cos(h * ph) * h_re[h] + $sin(h * ph) * h_im[h]);   // a G exp(-j h phi) H_h
        gi = ak * mag * ($cos(h * ph) * h_im[h] - $sin(h * ph) * h_re[h]);
        d = gr * gr + gi * gi;
        rr = (vr * gr + vi * gi) / d;
        ri = (vi * gr - vr * gi) / d;
        cal_mag[k][r][ncal[k][r] * 8 + h] = $sqrt(rr * rr + ri * ri);
        cal_ph[k][r][ncal[k][r] * 8 + h] = -$atan2(ri, rr);
        $display("phasor_model: carrier %s ROT %0d a = %0.4f h = %0d: calibration on lo_gen's LO x %0.4f, %0.3f deg",
                 k ? "Q" : "I", r, a, h, cal_mag[k][r][ncal[k][r] * 8 + h], cal_ph[k][r][ncal[k][r] * 8 + h] * 180.0 / PI);
      end
    end
    for (k = 0; k < 2; k++) begin
      cal_a[k][r][ncal[k][r]] = a;
      ncal[k][r]++;
    end
  endtask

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
    end
    for (r = 0; r < 2; r++) begin
      ncal[0][r] = 0;
      ncal[1][r] = 0;
    end
    for (i = 0; i < nwin; i++) begin
      // each (ROT, weight) once, at its first window; the weights of a ROT in rising order
      r = wr[i];
      if (ncal[0][r] > 0 && wa[i] <= cal_a[0][r][ncal[0][r] - 1] + 1e-9) begin
        if (wa[i] < cal_a[0][r][ncal[0][r] - 1] - 1e-9) fail("carrier-deck windows must come in rising weight in each ROT");
        continue;
      end
      if (ncal[0][r] >= NLO) fail("too many carrier-deck weights in one ROT");
      calibrate(r, wa[i]);
    end
    for (k = 0; k < 2; k++) for (r = 0; r < 2; r++) if (ncal[k][r] == 0) fail($sformatf("no carrier-deck calibration for carrier %0d ROT %0d", k, r));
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
    integer lfsr, m, k, n, j, wd, lo_n, hi_n, fs;
    string sym_path;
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
    if ($value$plusargs("symbols=%s", sym_path)) begin   // the constellation, for the datasheet's plot
      fs = $fopen(sym_path, "w");
      if (fs == 0) fail({"cannot write ", sym_path});
      $fdisplay(fs, "# dill-phasor model (model/phasor_model.sv): symbol, received I Q (common rotation off), ideal I Q");
      for (k = 2 * SPAN; k < N_SYM - 2 * SPAN; k++)
        $fdisplay(fs, "%0d %0.6f %0.6f %0.6f %0.6f", k, r_re[k] * cr - r_im[k] * sn, r_re[k] * sn + r_im[k] * cr, r0_re[k], r0_im[k]);
      $fclose(fs);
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
