// icc_fa_mirror: Verilog model, written by char/verilog.tcl from the function
// table in char/functions.tcl and the delays of iccarry_tt.lib
// at 96.6 ps input slew and 23.4 fF load.
// Do not edit; run make verilog.

`timescale 1ns / 1ps
`celldefine
module icc_fa_mirror (A, B, CI, SN, CON);
  input A, B, CI;
  output SN, CON;

  assign SN = ~(A^B^CI);
  assign CON = ~((A&B)|(A&CI)|(B&CI));

  specify
    if ((B == 1'b0 && CI == 1'b0)) (A => SN) = (0.309672, 0.172143);
    if ((B == 1'b0 && CI == 1'b1)) (A => SN) = (0.438279, 0.487311);
    if ((B == 1'b1 && CI == 1'b0)) (A => SN) = (0.435284, 0.483814);
    if ((B == 1'b1 && CI == 1'b1)) (A => SN) = (0.219834, 0.229703);
    if ((A == 1'b0 && CI == 1'b0)) (B => SN) = (0.308941, 0.168362);
    if ((A == 1'b0 && CI == 1'b1)) (B => SN) = (0.446977, 0.483115);
    if ((A == 1'b1 && CI == 1'b0)) (B => SN) = (0.432713, 0.493427);
    if ((A == 1'b1 && CI == 1'b1)) (B => SN) = (0.215376, 0.228491);
    if ((A == 1'b0 && B == 1'b0)) (CI => SN) = (0.311675, 0.167878);
    if ((A == 1'b0 && B == 1'b1)) (CI => SN) = (0.438585, 0.476722);
    if ((A == 1'b1 && B == 1'b0)) (CI => SN) = (0.430199, 0.482234);
    if ((A == 1'b1 && B == 1'b1)) (CI => SN) = (0.20747, 0.228503);
    (A => CON) = (0.248355, 0.191218);
    (B => CON) = (0.24502, 0.190091);
    (CI => CON) = (0.23601, 0.182665);
  endspecify
endmodule
`endcelldefine
