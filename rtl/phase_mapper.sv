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
// Table storage is written only on load: its flip-flops are clocked by LCLK, which pulses only
// while the table is loaded (LWE high) and is held still in operation, so no table bit is
// clocked at 200 MHz. The table is quasi-static for the SCLK domain: it is loaded while the
// modulator is idle, before words are sent.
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

  // Table: written on LCLK rising when LWE is high.
  always_ff @(posedge lclk or negedge rstn) begin
    if (!rstn) begin
      for (int i = 0; i < 256; i++) table_q[i] <= '0;
    end else if (lwe) begin
      table_q[laddr] <= ldata;
    end
  end

  // Read: the index's top half selects first and its bottom half last, so that the words of a
  // modulated carrier, which move mostly their low bits, toggle only the last levels of the tree.
  logic [9:0] row [16];
  logic [9:0] entry;
  logic [1:0] cq;
  for (genvar j = 0; j < 16; j++) begin : g_row
    assign row[j] = table_q[{word_q[7:4], 4'(j)}];
  end
  assign entry = row[word_q[3:0]];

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
