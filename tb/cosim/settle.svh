// Sequence of the settle bench (tb/settle.sp): two nominal entries, then two 180-degree steps.
// Times in ps; SCLK rises first at SCLK_START_PS. Words, one an SCLK period (word k leaves
// sample_ff on SCLK's falling edge k):
//   191, 704, 704, 192
//   word 1, 191 -> 704: the junction below 90 degrees, J - 1 -> J + 512 (J = 192 nominally): all
//   eight code bits, ROT and both polarities change together (R4).
//   word 3, 704 -> 192: w -> w + 512 (mod 1024) on one entry: keeps the code and ROT; SGI and SGQ
//   both flip.
// Each step is read against its own settled phase, over the 1.8 ns before the next falling edge.
// Word 2 repeats word 1: a falling SCLK edge that changes nothing (the sample-clock kick, T4), and
// the settled old word of the second step. The run ends at the falling edge after word 3.
localparam int RESET_PS = 5;
localparam int SCLK_START_PS = 100;
localparam int N_ENTRIES = 2;
localparam int N_WORDS = 4;

// {address, ROT, QOFF, CODE}, nominal (theta_rot = 45 degrees, ideal curves): index 191,
// 67.15 deg, direct a = 1/(1 + tan 67.15) = 0.296 -> 75; index 192, 67.5 deg, rotated
// a = 1/(1 + tan 22.5) = 0.707 -> 180.
function automatic logic [17:0] entry(input int i);
  case (i)
    0: return {8'd191, 1'b0, 1'b0, 8'd75};
    default: return {8'd192, 1'b1, 1'b0, 8'd180};
  endcase
endfunction

function automatic logic [9:0] word(input int k);
  case (k)
    0: return 10'd191;
    1, 2: return 10'd704;
    default: return 10'd192;
  endcase
endfunction
