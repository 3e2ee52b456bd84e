// Sequence of the function bench (tb/function.sp): two nominal entries, then the eight sector
// words k*128, each held for one SCLK period. Times in ps; SCLK rises first at SCLK_START_PS.
// The deck's timing (carrier start, RSTB, run length) is written against these numbers.
localparam int RESET_PS = 5;
localparam int SCLK_START_PS = 100;
localparam int N_ENTRIES = 2;
localparam int N_WORDS = 8;

// {address, ROT, QOFF, CODE}: index 0 (0 deg) is the rotated carrier of quadrant -1 at a = 0.5,
// index 128 (45 deg) the direct carrier at a = 0.5.
function automatic logic [17:0] entry(input int i);
  case (i)
    0: return {8'd0, 1'b1, 1'b1, 8'd128};
    default: return {8'd128, 1'b0, 1'b0, 8'd128};
  endcase
endfunction

// The eight sector words k*128.
function automatic logic [9:0] word(input int k);
  return 10'(k * 128);
endfunction
