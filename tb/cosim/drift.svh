// Sequence of the drift run (tb/drift.sp): one entry (rotated carrier, code 199) held for eight
// SCLK periods, the word never changing.
localparam int RESET_PS = 5;
localparam int SCLK_START_PS = 100;
localparam int N_ENTRIES = 1;
localparam int N_WORDS = 8;

function automatic logic [17:0] entry(input int i);
  return {8'd0, 1'b1, 1'b0, 8'd199};
endfunction

function automatic logic [9:0] word(input int k);
  return 10'd0;
endfunction
