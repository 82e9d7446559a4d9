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
    if ((B == 1'b0 && CI == 1'b0)) (A => SN) = (0.311297, 0.173271);
    if ((B == 1'b0 && CI == 1'b1)) (A => SN) = (0.34895, 0.361342);
    if ((B == 1'b1 && CI == 1'b0)) (A => SN) = (0.358772, 0.347483);
    if ((B == 1'b1 && CI == 1'b1)) (A => SN) = (0.2208, 0.230603);
    if ((A == 1'b0 && CI == 1'b0)) (B => SN) = (0.311879, 0.164966);
    if ((A == 1'b0 && CI == 1'b1)) (B => SN) = (0.361073, 0.354595);
    if ((A == 1'b1 && CI == 1'b0)) (B => SN) = (0.355957, 0.355775);
    if ((A == 1'b1 && CI == 1'b1)) (B => SN) = (0.209074, 0.230188);
    if ((A == 1'b0 && B == 1'b0)) (CI => SN) = (0.310499, 0.171975);
    if ((A == 1'b0 && B == 1'b1)) (CI => SN) = (0.355293, 0.342681);
    if ((A == 1'b1 && B == 1'b0)) (CI => SN) = (0.342708, 0.352753);
    if ((A == 1'b1 && B == 1'b1)) (CI => SN) = (0.216026, 0.229467);
    (A => CON) = (0.16137, 0.137048);
    (B => CON) = (0.159676, 0.136826);
    (CI => CON) = (0.152288, 0.129699);
  endspecify
endmodule
`endcelldefine
