// Stimulus for the whole-circuit benches: the phase mapper (rtl/phase_mapper.sv) with the words
// and table loads of one bench, run inside ngspice by d_cosim (Icarus). The bench's own sequence
// is `included from the file named by the define SEQ_FILE; see tb/cosim/*.svh.
//
// d_cosim sees one output vector, in this order: sclk, rstn_core (unused by the core: a probe),
// d[7:0], rot, sgi, sgq. SCLK is 200 MHz. The table is loaded with LCLK pulses at the start,
// while the bench holds the carrier clock still; the words follow, one per SCLK period: word 0 is
// on the mapper's input from the start, word k+1 is presented on SCLK's falling edge k, so the
// mapper registers word k on rising edge k and sample_ff captures its outputs on falling edge k+1
// (edges counted from 0 after SCLK starts).
`timescale 1ps / 1ps
module mapper_seq (
    output logic       sclk,
    output logic       rstn_o,
    output logic [7:0] d,
    output logic       rot,
    output logic       sgi,
    output logic       sgq
);
  localparam int SCLK_HALF_PS = 2500;
`include `SEQ_FILE

  logic       rstn, lclk, lwe;
  logic [7:0] laddr;
  logic [9:0] ldata, phase;

  phase_mapper u_map (
      .sclk(sclk), .rstn(rstn), .phase(phase), .lclk(lclk), .lwe(lwe), .laddr(laddr),
      .ldata(ldata), .d(d), .rot(rot), .sgi(sgi), .sgq(sgq));

  assign rstn_o = rstn;

  initial begin
    sclk = 1'b0;
    rstn = 1'b0;
    lclk = 1'b0;
    lwe = 1'b0;
    laddr = '0;
    ldata = '0;
    phase = word(0);
    #(RESET_PS);
    rstn = 1'b1;
    // Table load: one LCLK pulse an entry, 400 ps apart.
    for (int i = 0; i < N_ENTRIES; i++) begin
      {laddr, ldata} = entry(i);
      lwe = 1'b1;
      #(100) lclk = 1'b1;
      #(100) lclk = 1'b0;
      #(200);
    end
    lwe = 1'b0;
    // SCLK from SCLK_START_PS on.
    #(SCLK_START_PS - RESET_PS - 400 * N_ENTRIES);
    forever begin
      sclk = 1'b1;
      #(SCLK_HALF_PS) sclk = 1'b0;
      #(SCLK_HALF_PS);
    end
  end

  // Words: word k+1 is presented on SCLK's falling edge k.
  int k = 0;
  always @(negedge sclk) begin
    if (k + 1 < N_WORDS) phase <= word(k + 1);
    k <= k + 1;
  end
endmodule
