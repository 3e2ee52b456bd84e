// Self-checking bench of the phase mapper against its own reference model, and the reset test.
`timescale 1ps / 1ps
module phase_mapper_tb;
  localparam int SCLK_HALF = 2500;   // 200 MHz
  localparam int LCLK_HALF = 10000;  // 50 MHz load clock
  localparam int SHOW = 20;          // mismatches printed in full

  logic       sclk = 1'b0, lclk = 1'b0, rstn = 1'bx, lwe = 1'b0;
  logic [9:0] phase = '0, ldata = '0;
  logic [7:0] laddr = '0;
  logic [7:0] d;
  logic       rot, sgi, sgq;

  phase_mapper dut (.sclk, .rstn, .phase, .lclk, .lwe, .laddr, .ldata, .d, .rot, .sgi, .sgq);

  // ---- reference model ----
  // entry {ROT, QOFF, CODE}; carrier quadrant = word quadrant + QOFF (QOFF set: -1);
  // odd carrier quadrant: 255 - CODE; carriers (I, Q) per quadrant (+,+) (-,+) (-,-) (+,-),
  // a 1 on SGI / SGQ is a minus.
  int unsigned ref_code[256];
  bit          ref_rot[256];
  bit          ref_qoff[256];

  function automatic int carrier_quadrant(input int w);
    return (w / 256 + (ref_qoff[w % 256] ? 3 : 0)) % 4;
  endfunction

  function automatic logic [10:0] model(input int w);
    int cq, code;
    bit minus_i, minus_q;
    cq = carrier_quadrant(w);
    code = (cq % 2 == 1) ? 255 - ref_code[w % 256] : ref_code[w % 256];
    minus_i = (cq == 1) || (cq == 2);
    minus_q = (cq == 2) || (cq == 3);
    return {code[7:0], ref_rot[w % 256], minus_i, minus_q};
  endfunction

  // ---- tallies ----
  int failures = 0;        // outputs against the model, symmetry checks, coverage holes
  int reset_unknowns = 0;  // unknown output bits after reset
  int words_checked = 0;
  int shown = 0;
  int seed = 32'h0D11_0010;

  function automatic logic [10:0] outs();
    return {d, rot, sgi, sgq};
  endfunction

  task automatic fail(input string what);
    failures++;
    if (shown < SHOW) $display("MISMATCH %s", what);
    shown++;
  endtask

  // ---- clocks and load ----
  always #SCLK_HALF sclk = ~sclk;

  task automatic lclk_pulse();
    #(LCLK_HALF) lclk = 1'b1;
    #(LCLK_HALF) lclk = 1'b0;
  endtask

  // one load cycle: write (we = 1) or not; the model follows a write only
  task automatic load(input int addr, input logic [9:0] data, input bit we);
    laddr = addr[7:0];
    ldata = data;
    lwe = we;
    lclk_pulse();
    lwe = 1'b0;
    if (we) begin
      ref_code[addr] = data[7:0];
      ref_qoff[addr] = data[8];
      ref_rot[addr] = data[9];
    end
  endtask

  function automatic logic [9:0] random_entry();
    return 10'($random(seed));
  endfunction

  // ---- word stream: a word set up on SCLK falling is registered on the next rising edge and its
  // outputs follow one rising edge later; they are read on the falling edge after that, where
  // sample_ff takes them ----
  int pipe[$];
  logic [10:0] seen[1024];

  task automatic check_outputs();
    int w;
    logic [10:0] want;
    if (pipe.size() < 2) return;
    w = pipe.pop_front();
    want = model(w);
    seen[w] = outs();
    words_checked++;
    if (outs() !== want)
      fail($sformatf("word %0d: d %h rot %b sgi %b sgq %b, model d %h rot %b sgi %b sgq %b",
                     w, d, rot, sgi, sgq, want[10:3], want[2], want[1], want[0]));
  endtask

  task automatic send(input int w);
    @(negedge sclk);
    check_outputs();
    phase = w[9:0];
    pipe.push_back(w);
  endtask

  task automatic flush();
    repeat (2) send(0);
    @(negedge sclk);
    check_outputs();
    pipe.delete();
  endtask

  // every word in order, then every word in a shuffled order
  task automatic all_words();
    int order[1024];
    int j, t;
    for (int w = 0; w < 1024; w++) send(w);
    for (int w = 0; w < 1024; w++) order[w] = w;
    for (int w = 1023; w > 0; w--) begin
      j = $unsigned($random(seed)) % (w + 1);
      t = order[w];
      order[w] = order[j];
      order[j] = t;
    end
    for (int w = 0; w < 1024; w++) send(order[w]);
    flush();
  endtask

  // ---- the symmetries, read from the outputs alone (seen[] of the last pass) ----
  function automatic int quadrant_of_signs(input logic si, input logic sq);
    case ({si, sq})
      2'b00: return 0;
      2'b10: return 1;
      2'b11: return 2;
      2'b01: return 3;
      default: return -1;
    endcase
  endfunction

  task automatic check_symmetry();
    int q0, cq;
    logic [10:0] base, o;
    for (int i = 0; i < 256; i++) begin
      base = seen[i];
      q0 = quadrant_of_signs(base[1], base[0]);
      for (int q = 0; q < 4; q++) begin
        o = seen[q * 256 + i];
        cq = quadrant_of_signs(o[1], o[0]);
        // a word quadrant on is a carrier quadrant on, with the same ROT
        if (cq != (q0 + q) % 4 || o[2] !== base[2])
          fail($sformatf("symmetry: index %0d quadrant %0d: carrier quadrant %0d rot %b, from %0d rot %b",
                         i, q, cq, o[2], q0, base[2]));
        // code in even carrier quadrants, its complement in odd ones
        if (o[10:3] !== ((cq % 2 == 1) ? ~ref_code[i][7:0] : ref_code[i][7:0]))
          fail($sformatf("complement: index %0d quadrant %0d carrier quadrant %0d: d %h, code %h",
                         i, q, cq, o[10:3], ref_code[i][7:0]));
        // QOFF: the word's quadrant less one
        if (cq != (q + (ref_qoff[i] ? 3 : 0)) % 4)
          fail($sformatf("qoff: index %0d quadrant %0d qoff %b: carrier quadrant %0d", i, q,
                         ref_qoff[i], cq));
      end
    end
  endtask

  // every combination of carrier quadrant, QOFF and ROT must have been checked
  int covered[4][2][2];
  task automatic count_coverage();
    for (int w = 0; w < 1024; w++) covered[carrier_quadrant(w)][ref_qoff[w % 256]][ref_rot[w % 256]]++;
  endtask

  // ---- reset test: unknown output bits ----
  task automatic count_unknowns(input string when);
    logic [10:0] o;
    o = outs();
    for (int b = 0; b < 11; b++)
      if ($isunknown(o[b])) begin
        if (reset_unknowns < SHOW) $display("UNKNOWN %s: output bit %0d is %b", when, b, o[b]);
        reset_unknowns++;
      end
  endtask

  // reset held over three SCLK edges with the word unknown, then released; every word after it
  task automatic reset_test(input string label);
    phase = 'x;
    #1234 rstn = 1'b0;  // asynchronous: off the clock edges
    #100 count_unknowns({label, ", in reset"});
    repeat (3) begin
      @(posedge sclk);
      #100 count_unknowns({label, ", in reset, after an SCLK edge"});
    end
    @(negedge sclk);
    phase = '0;
    #700 rstn = 1'b1;
    for (int w = 0; w < 1024 + 3; w++) begin
      @(negedge sclk);
      count_unknowns($sformatf("%s, word %0d after reset", label, w));
      phase = 10'(w);
    end
  endtask

  initial begin
    // reset from power-up: every register unknown, inputs unknown
    reset_test("from power-up");
    // the model's table after reset: every entry {0, 0, 0}
    for (int i = 0; i < 256; i++) begin
      ref_code[i] = 0;
      ref_qoff[i] = 0;
      ref_rot[i] = 0;
    end
    all_words();

    // a whole table, random entries
    for (int i = 0; i < 256; i++) load(i, random_entry(), 1'b1);
    // clocked with LWE low: nothing written
    for (int i = 0; i < 16; i++) load($unsigned($random(seed)) % 256, random_entry(), 1'b0);
    all_words();
    check_symmetry();
    count_coverage();

    // over-writes: 96 random addresses, some of them twice (the last write holds), and the first
    // and last index
    for (int i = 0; i < 96; i++) load($unsigned($random(seed)) % 256, random_entry(), 1'b1);
    load(0, 10'h3FF, 1'b1);
    load(255, 10'h100, 1'b1);
    load(0, 10'h1A5, 1'b1);
    all_words();
    check_symmetry();
    count_coverage();

    // a table with every QOFF set and every ROT set, then the opposite
    for (int i = 0; i < 256; i++) load(i, {2'b11, 8'(i)}, 1'b1);
    all_words();
    check_symmetry();
    for (int i = 0; i < 256; i++) load(i, {2'b00, 8'(255 - i)}, 1'b1);
    all_words();
    check_symmetry();

    for (int cq = 0; cq < 4; cq++)
      for (int qo = 0; qo < 2; qo++)
        for (int r = 0; r < 2; r++)
          if (covered[cq][qo][r] == 0)
            fail($sformatf("coverage: no word with carrier quadrant %0d, qoff %0d, rot %0d", cq, qo, r));

    // reset with a table loaded: outputs known, the table cleared
    reset_test("after a table load");
    for (int i = 0; i < 256; i++) begin
      ref_code[i] = 0;
      ref_qoff[i] = 0;
      ref_rot[i] = 0;
    end
    all_words();

    if (shown > SHOW) $display("... %0d mismatches not shown", shown - SHOW);
    $display("logic_bench words_checked %0d", words_checked);
    $display("logic_bench failures %0d", failures);
    $display("logic_bench reset_unknowns %0d", reset_unknowns);
    $display("logic_bench end");
    $finish;
  end

  // a bench that hangs is a failure, not a pass
  initial begin
    #200_000_000;
    $display("logic_bench timeout");
    $fatal(1, "timeout");
  end
endmodule
