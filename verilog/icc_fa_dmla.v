// icc_fa_dmla: Verilog model, written by char/verilog.tcl from the function
// table in char/functions.tcl and the delays of iccarry_tt.lib
// at 96.6 ps input slew and 23.4 fF load.
// Do not edit; run make verilog.

`timescale 1ns / 1ps
`celldefine
module icc_fa_dmla (A, B, CI, KA, KSA, S, CO);
  input A, B, CI, KA, KSA;
  output S, CO;

  assign S = A^B^CI;
  assign CO = (A&B)|(A&CI)|(B&CI);

  specify
    if ((B == 1'b0 && CI == 1'b0)) (A => S) = (0.182868, 0.564802);
    if ((B == 1'b0 && CI == 1'b1)) (A => S) = (0.569541, 0.414761);
    if ((B == 1'b1 && CI == 1'b0)) (A => S) = (0.501547, 0.477542);
    if ((B == 1'b1 && CI == 1'b1)) (A => S) = (0.195093, 0.364357);
    if ((A == 1'b0 && CI == 1'b0)) (B => S) = (0.179394, 0.553772);
    if ((A == 1'b0 && CI == 1'b1)) (B => S) = (0.576816, 0.401228);
    if ((A == 1'b1 && CI == 1'b0)) (B => S) = (0.475335, 0.476394);
    if ((A == 1'b1 && CI == 1'b1)) (B => S) = (0.200302, 0.393173);
    if ((A == 1'b0 && B == 1'b0)) (CI => S) = (0.188574, 0.568372);
    if ((A == 1'b0 && B == 1'b1)) (CI => S) = (0.495835, 0.393501);
    if ((A == 1'b1 && B == 1'b0)) (CI => S) = (0.471651, 0.412757);
    if ((A == 1'b1 && B == 1'b1)) (CI => S) = (0.206096, 0.429304);
    (A => CO) = (0.190149, 0.539086);
    (B => CO) = (0.188821, 0.545836);
    (CI => CO) = (0.153343, 0.465788);
  endspecify
endmodule
`endcelldefine
