// dill-phasor phase mapper: 10-bit phase word -> DAC code, pre-rotation select and carrier signs.
//
// Word w: quadrant w[9:8], index w[7:0]. One 256-entry table, shared by the four quadrants,
// holds {ROT, QOFF, CODE[7:0]} per index (quadrant 0). The carrier quadrant is
// cq = w[9:8] - QOFF (QOFF = 1 means -1); in an odd carrier quadrant the code sent is
// 255 - CODE, which is the bitwise complement. Carrier signs (SGI, SGQ) per cq:
// 0 -> (0,0), 1 -> (1,0), 2 -> (1,1), 3 -> (0,1); a 1 inverts that carrier.
//
// Timing: the word is registered on SCLK rising, the table is read, and the outputs are
// registered on the next SCLK rising, so every output comes straight from a flip-flop and is
// valid a clock-to-output delay after SCLK rises; sample_ff captures them on SCLK falling,
// 2.5 ns later. Latency: two SCLK periods from the word's pin to the outputs.
//
// Table storage is written only on load: each entry is ten latches, transparent while their gate
// G_i = LCLK | ~(LWE & LADDR == i) is low, that is in the low phase of an LCLK period whose LWE
// and LADDR select the entry; they close on LCLK rising. LWE, LADDR and LDATA change just after
// LCLK rises and hold through the period, so entry i takes the LDATA present at the rising edge
// that ends a period with LWE high and LADDR = i, as a flip-flop on LCLK rising with an enable
// would. The gate is an OR with the clock: LWE and LADDR must be steady while LCLK is low (the
// clock-gating checks in the SDC). LWE is low in operation, so every latch is closed and no table
// bit moves at 200 MHz; the table is quasi-static for the SCLK domain, loaded while the modulator
// is idle.
//
// Reset: RSTN, asynchronous, active low, clears the word register, the outputs and the table
// (every entry {0,0,0}: direct carrier, quadrant 0, code 0), so that every output is known
// after reset whatever was loaded before.
`timescale 1ps / 1ps
module phase_mapper (
    input  logic       sclk,
    input  logic       rstn,
    input  logic [9:0] phase,
    input  logic       lclk,
    input  logic       lwe,
    input  logic [7:0] laddr,
    input  logic [9:0] ldata,   // {ROT, QOFF, CODE[7:0]}
    output logic [7:0] d,
    output logic       rot,
    output logic       sgi,
    output logic       sgq
);
  logic [9:0] table_q [256];
  logic [9:0] word_q;

  // Table: entry i's latches are open while LCLK is low in a write of entry i (LWE high,
  // LADDR = i), and close on LCLK rising.
  for (genvar i = 0; i < 256; i++) begin : g_entry
    always_latch begin
      if (!rstn) table_q[i] <= '0;
      else if (!lclk && lwe && laddr == 8'(i)) table_q[i] <= ldata;
    end
  end

  // Read: a tree of 2:1 selects by the index's bits, its top bit first and bit 0 at the root, so
  // that the words of a modulated carrier, which move mostly their low bits, toggle only the last
  // levels of the tree. After the step on bit b, v[k] (k < 2^b) is the entry {word_q[7:b], k}.
  logic [9:0] entry;
  logic [1:0] cq;
  always_comb begin
    logic [9:0] v [256];
    for (int i = 0; i < 256; i++) v[i] = table_q[i];
    for (int b = 7; b >= 0; b--)
      for (int k = 0; k < 128; k++)
        if (k < (1 << b)) v[k] = word_q[b] ? v[k + (1 << b)] : v[k];
    entry = v[0];
  end

  // Map.
  assign cq = word_q[9:8] - {1'b0, entry[8]};

  always_ff @(posedge sclk or negedge rstn) begin
    if (!rstn) begin
      word_q <= '0;
      d      <= '0;
      rot    <= 1'b0;
      sgi    <= 1'b0;
      sgq    <= 1'b0;
    end else begin
      word_q <= phase;
      d      <= cq[0] ? ~entry[7:0] : entry[7:0];
      rot    <= entry[9];
      sgi    <= cq[1] ^ cq[0];
      sgq    <= cq[1];
    end
  end
endmodule
