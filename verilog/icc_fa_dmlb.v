// icc_fa_dmlb: Verilog model, written by char/verilog.tcl from the function
// table in char/functions.tcl and the delays of iccarry_tt.lib
// at 96.6 ps input slew and 23.4 fF load.
// Do not edit; run make verilog.

`timescale 1ns / 1ps
`celldefine
module icc_fa_dmlb (A, B, CI, KB, KSB, S, CO);
  input A, B, CI, KB, KSB;
  output S, CO;

  assign S = A^B^CI;
  assign CO = (A&B)|(A&CI)|(B&CI);

  specify
    if ((B == 1'b0 && CI == 1'b0)) (A => S) = (0.294701, 0.236853);
    if ((B == 1'b0 && CI == 1'b1)) (A => S) = (0.381658, 0.371164);
    if ((B == 1'b1 && CI == 1'b0)) (A => S) = (0.318447, 0.414051);
    if ((B == 1'b1 && CI == 1'b1)) (A => S) = (0.367513, 0.19663);
    if ((A == 1'b0 && CI == 1'b0)) (B => S) = (0.267148, 0.229446);
    if ((A == 1'b0 && CI == 1'b1)) (B => S) = (0.374777, 0.376696);
    if ((A == 1'b1 && CI == 1'b0)) (B => S) = (0.317236, 0.40763);
    if ((A == 1'b1 && CI == 1'b1)) (B => S) = (0.370641, 0.198081);
    if ((A == 1'b0 && B == 1'b0)) (CI => S) = (0.282194, 0.235525);
    if ((A == 1'b0 && B == 1'b1)) (CI => S) = (0.310165, 0.374851);
    if ((A == 1'b1 && B == 1'b0)) (CI => S) = (0.323736, 0.362264);
    if ((A == 1'b1 && B == 1'b1)) (CI => S) = (0.366634, 0.193877);
    (A => CO) = (0.36266, 0.215426);
    (B => CO) = (0.356441, 0.213349);
    (CI => CO) = (0.318453, 0.160572);
  endspecify
endmodule
`endcelldefine
