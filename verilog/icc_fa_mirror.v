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
    if ((B == 1'b0 && CI == 1'b0)) (A => SN) = (0.309308, 0.17216);
    if ((B == 1'b0 && CI == 1'b1)) (A => SN) = (0.438279, 0.487251);
    if ((B == 1'b1 && CI == 1'b0)) (A => SN) = (0.435286, 0.483554);
    if ((B == 1'b1 && CI == 1'b1)) (A => SN) = (0.219514, 0.229688);
    if ((A == 1'b0 && CI == 1'b0)) (B => SN) = (0.308718, 0.168376);
    if ((A == 1'b0 && CI == 1'b1)) (B => SN) = (0.446963, 0.482972);
    if ((A == 1'b1 && CI == 1'b0)) (B => SN) = (0.432713, 0.493136);
    if ((A == 1'b1 && CI == 1'b1)) (B => SN) = (0.215028, 0.228492);
    if ((A == 1'b0 && B == 1'b0)) (CI => SN) = (0.31164, 0.167896);
    if ((A == 1'b0 && B == 1'b1)) (CI => SN) = (0.438584, 0.476553);
    if ((A == 1'b1 && B == 1'b0)) (CI => SN) = (0.430208, 0.482234);
    if ((A == 1'b1 && B == 1'b1)) (CI => SN) = (0.207104, 0.228498);
    (A => CON) = (0.248342, 0.191221);
    (B => CON) = (0.244893, 0.189727);
    (CI => CON) = (0.23601, 0.182663);
  endspecify
endmodule
`endcelldefine
