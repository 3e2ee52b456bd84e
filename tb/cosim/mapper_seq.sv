// Stimulus for the whole-circuit benches: the phase mapper (rtl/phase_mapper.sv) with the words
// and table loads of one bench, run inside ngspice by d_cosim (Icarus). The bench's own sequence
// is `included from the file named by the define SEQ_FILE; see tb/cosim/*.svh.
//
// d_cosim sees one output vector, in this order: sclk, rstn_core (unused by the core: a probe),
// d[7:0], rot, sgi, sgq. SCLK is 200 MHz.
//
// Load, in Verilog time only: reset until RESET_PS, then the table, one entry every LOAD_PS
// (LCLK pulses a picosecond wide; the analog core never sees LCLK), then one pulse of the
// mapper's own clock pin that registers word 0, as the rising SCLK edge before the run would
// have (the operating point is DC, so the mapper's registers start from reset). The analog core
// sees the mapper's outputs through the bridges; the whole load lasts 5 + 4 N_ENTRIES + 3 ps,
// before the carrier clock starts.
//
// Run: SCLK rises first at SCLK_START_PS and falls FIRST_HIGH_PS later, so that sample_ff takes
// word 0 early, as soon as the operating point (whose flip-flops hold no word) allows; SCLK's first
// period is FIRST_PERIOD_PS, and from then on it keeps the 200 MHz grid (next rising edge at
// SCLK_START_PS + FIRST_PERIOD_PS, falling edges 2.5 ns after each rising one). Word 0 is read over
// the 1.8 ns before the second falling edge, 4.0-5.8 ns after it reached sample_ff's outputs; the
// shorter first period saves 1 ns of every whole-circuit run. The
// mapper registers word k + 1 on SCLK's rising edge k and sends word k's outputs out on it;
// sample_ff captures them on falling edge k. So word k leaves sample_ff on SCLK's falling edge k
// (edges counted from 0 after SCLK starts), and word k + 2 is presented on falling edge k.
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
  localparam int LOAD_PS = 4;
  localparam int FIRST_HIGH_PS = 700;
  localparam int FIRST_PERIOD_PS = 4000;
`include `SEQ_FILE

  logic       rstn, lclk, lwe, prime;
  logic [7:0] laddr;
  logic [9:0] ldata, phase;

  // The mapper's clock pin: SCLK, and the one load-time pulse that registers word 0.
  wire mclk = sclk | prime;

  phase_mapper u_map (
      .sclk(mclk), .rstn(rstn), .phase(phase), .lclk(lclk), .lwe(lwe), .laddr(laddr),
      .ldata(ldata), .d(d), .rot(rot), .sgi(sgi), .sgq(sgq));

  assign rstn_o = rstn;

  initial begin
    if (SCLK_START_PS < RESET_PS + LOAD_PS * N_ENTRIES + 3 + 20)
      $fatal(1, "mapper_seq: SCLK starts at %0d ps, before the table load ends", SCLK_START_PS);
    sclk = 1'b0;
    prime = 1'b0;
    rstn = 1'b0;
    lclk = 1'b0;
    lwe = 1'b0;
    laddr = '0;
    ldata = '0;
    phase = word(0);
    #(RESET_PS);
    rstn = 1'b1;
    // Table load: one LCLK pulse an entry, LOAD_PS apart.
    for (int i = 0; i < N_ENTRIES; i++) begin
      {laddr, ldata} = entry(i);
      lwe = 1'b1;
      #(1) lclk = 1'b1;
      #(1) lclk = 1'b0;
      #(LOAD_PS - 2);
    end
    lwe = 1'b0;
    // Word 0 into the mapper's word register; word 1 waits for SCLK's first rising edge.
    #(1) prime = 1'b1;
    #(1) prime = 1'b0;
    phase = word(1);
    #(SCLK_START_PS - RESET_PS - LOAD_PS * N_ENTRIES - 2);
    sclk = 1'b1;
    #(FIRST_HIGH_PS) sclk = 1'b0;
    #(FIRST_PERIOD_PS - FIRST_HIGH_PS);
    forever begin
      sclk = 1'b1;
      #(SCLK_HALF_PS) sclk = 1'b0;
      #(SCLK_HALF_PS);
    end
  end

  // Words: word k + 2 is presented on SCLK's falling edge k.
  int k = 0;
  always @(negedge sclk) begin
    if (k + 2 < N_WORDS) phase <= word(k + 2);
    k <= k + 1;
  end
endmodule
