// Phase mapper: 10-bit phase word to DAC code, pre-rotation select and carrier signs.
`timescale 1ps / 1ps
module phase_mapper (
    input  logic       sclk,
    input  logic       rstn,
    input  logic [9:0] phase,
    input  logic       lclk,
    input  logic       lwe,
    input  logic [7:0] laddr,
    input  logic [9:0] ldata,   // {ROT, QOFF, CODE}
    output logic [7:0] d,
    output logic       rot,
    output logic       sgi,
    output logic       sgq
);
  logic [9:0] table_q [256];
  logic [9:0] word_q;

  // Table: written only on load
  always_ff @(posedge lclk or negedge rstn) begin
    if (!rstn) begin
      for (int i = 0; i < 256; i++) table_q[i] <= '0;
    end else if (lwe) begin
      table_q[laddr] <= ldata;
    end
  end

  // Read: top index half first (low-bit words toggle least)
  logic [9:0] row [16];
  logic [9:0] entry;
  logic [1:0] cq;
  for (genvar j = 0; j < 16; j++) begin : g_row
    assign row[j] = table_q[{word_q[7:4], 4'(j)}];
  end
  assign entry = row[word_q[3:0]];

  // Carrier quadrant
  assign cq = word_q[9:8] - {1'b0, entry[8]};

  // Outputs: odd carrier quadrants take the complement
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
