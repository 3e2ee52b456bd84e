// dill-phasor LUT builder: the one place where table entries are made from measured curves.
// Used by the junction bench now (tb/junction.py) and by the real-number model later.
//
//   vvp lut_build.vvp +curves=FILE +out=FILE [+first=I] [+last=I] [+half=upper]
//
// FILE of curves, one point a line (phases in degrees, lag against the divider's I output):
//   dir CODE PHASE     the direct carrier in carrier quadrant 0 at DAC code CODE
//   rot CODE PHASE     the rotated carrier in carrier quadrant 0 at DAC code CODE
//   anchor WORD PHASE  the target phase of table index WORD; index i aims at
//                      PHASE + (i - WORD) * 360/1024
// Lines starting with # are comments. Out: one line an index, "INDEX ROT QOFF CODE".
//
// Segments: a word's target lies on the direct curve between the two junctions and on a
// rotated curve outside them. A junction sits midway between the two curves' gaps: the upper one
// between the direct curve's top end (code 0) and the rotated curve's bottom end (code 255); the
// lower one between the direct curve's bottom end (code 255) and the top end of the rotated curve
// one quadrant back (code 0, less 90 degrees). Below the lower junction the entry is the rotated
// carrier of quadrant -1 (QOFF = 1); the mapper then sends 255 - CODE, whose phase is that of
// CODE on the quadrant-0 rotated curve less 90 degrees, so the pick is made there.
// With +half=upper only the upper junction is placed (the lower one's ends need not be given) and
// every requested target must lie above 45 degrees past the anchor's word 0.
// Each entry is the measured code whose phase is nearest its target on its segment's curve.
// A missing input, an unparsed line, a missing end or an empty curve stops the run with an error.
`timescale 1ps / 1ps
module lut_build;
  real    dir_ph[256], rot_ph[256];
  bit     dir_ok[256], rot_ok[256];
  real    anchor_ph;
  integer anchor_word;
  bit     have_anchor;

  function automatic real wrap(input real x);  // into (-180, 180]
    real y;
    y = x - 360.0 * $floor((x + 180.0) / 360.0);
    return (y == -180.0) ? 180.0 : y;
  endfunction

  task automatic fail(input string why);
    $fatal(1, "lut_build: error: %s", why);
  endtask

  // The code on one curve whose phase (less `shift`) is nearest the target.
  function automatic integer nearest(input bit rotated, input real target, input real shift);
    integer best;
    real err, best_err;
    best = -1;
    best_err = 1.0e9;
    for (int c = 0; c < 256; c++) begin
      if (rotated ? rot_ok[c] : dir_ok[c]) begin
        err = wrap((rotated ? rot_ph[c] : dir_ph[c]) - shift - target);
        if (err < 0) err = -err;
        if (err < best_err) begin
          best_err = err;
          best = c;
        end
      end
    end
    return best;
  endfunction

  initial begin
    string curves, out, kind, line, half;
    integer fd, fo, n, code, first, last, i, c, lineno;
    real ph, step, target, j_high, j_low;
    bit upper_only;

    if (!$value$plusargs("curves=%s", curves)) fail("no +curves=FILE");
    if (!$value$plusargs("out=%s", out)) fail("no +out=FILE");
    if (!$value$plusargs("first=%d", first)) first = 0;
    if (!$value$plusargs("last=%d", last)) last = 255;
    upper_only = $value$plusargs("half=%s", half) && half == "upper";
    if (first < 0 || last > 255 || first > last) fail("+first/+last out of 0..255");

    fd = $fopen(curves, "r");
    if (fd == 0) fail({"cannot open ", curves});
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      lineno++;
      if (n == 0 || line.len() < 2 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %d %f", kind, code, ph);
      if (n != 3) fail($sformatf("%s:%0d: unparsed line: %s", curves, lineno, line));
      if (kind == "anchor") begin
        anchor_word = code;
        anchor_ph = ph;
        have_anchor = 1;
      end else if (code < 0 || code > 255) begin
        fail($sformatf("%s:%0d: code %0d out of range", curves, lineno, code));
      end else if (kind == "dir") begin
        dir_ph[code] = ph;
        dir_ok[code] = 1;
      end else if (kind == "rot") begin
        rot_ph[code] = ph;
        rot_ok[code] = 1;
      end else begin
        fail($sformatf("%s:%0d: unknown curve %s", curves, lineno, kind));
      end
    end
    $fclose(fd);
    if (!have_anchor) fail("no anchor line");
    if (!dir_ok[0] || !rot_ok[255]) fail("the upper junction needs dir code 0 and rot code 255");
    if (!upper_only && (!dir_ok[255] || !rot_ok[0]))
      fail("the lower junction needs dir code 255 and rot code 0");

    step = 360.0 / 1024.0;
    // Junction phases, on the same scale as the targets (unwrapped near the anchor).
    j_high = anchor_ph + wrap(dir_ph[0] + 0.5 * wrap(rot_ph[255] - dir_ph[0]) - anchor_ph);
    if (!upper_only)
      j_low = anchor_ph + wrap(dir_ph[255] + 0.5 * wrap(rot_ph[0] - 90.0 - dir_ph[255]) - anchor_ph);
    $display("lut_build: upper junction at %0.3f deg", j_high);
    if (!upper_only) $display("lut_build: lower junction at %0.3f deg", j_low);

    fo = $fopen(out, "w");
    if (fo == 0) fail({"cannot write ", out});
    for (i = first; i <= last; i++) begin
      target = anchor_ph + (i - anchor_word) * step;
      if (upper_only && i * step < 45.0)
        fail($sformatf("index %0d aims below 45 degrees, where +half=upper does not reach", i));
      if (wrap(target - j_high) >= 0.0) begin
        c = nearest(1, target, 0.0);
        if (c < 0) fail("the rotated curve has no points");
        $fdisplay(fo, "%0d 1 0 %0d", i, c);
      end else if (!upper_only && wrap(target - j_low) < 0.0) begin
        c = nearest(1, target, 90.0);
        if (c < 0) fail("the rotated curve has no points");
        $fdisplay(fo, "%0d 1 1 %0d", i, c);
      end else begin
        c = nearest(0, target, 0.0);
        if (c < 0) fail("the direct curve has no points");
        $fdisplay(fo, "%0d 0 0 %0d", i, c);
      end
    end
    $fclose(fo);
    $finish(0);
  end
endmodule
