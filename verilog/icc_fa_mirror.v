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

  // Delays to SN that follow the load on CON take CON at 11.17 fF, the capacitance of CI, which CON drives in the array.

  specify
    if ((B == 1'b0 && CI == 1'b0)) (A => SN) = (0.311307, 0.173253);
    if ((B == 1'b0 && CI == 1'b1)) (A => SN) = (0.304562, 0.300335);
    if ((B == 1'b1 && CI == 1'b0)) (A => SN) = (0.313937, 0.287592);
    if ((B == 1'b1 && CI == 1'b1)) (A => SN) = (0.220935, 0.230609);
    if ((A == 1'b0 && CI == 1'b0)) (B => SN) = (0.311833, 0.164958);
    if ((A == 1'b0 && CI == 1'b1)) (B => SN) = (0.314733, 0.292211);
    if ((A == 1'b1 && CI == 1'b0)) (B => SN) = (0.309804, 0.291905);
    if ((A == 1'b1 && CI == 1'b1)) (B => SN) = (0.209176, 0.230235);
    if ((A == 1'b0 && B == 1'b0)) (CI => SN) = (0.310519, 0.171978);
    if ((A == 1'b0 && B == 1'b1)) (CI => SN) = (0.30951, 0.282875);
    if ((A == 1'b1 && B == 1'b0)) (CI => SN) = (0.298266, 0.290359);
    if ((A == 1'b1 && B == 1'b1)) (CI => SN) = (0.216134, 0.229478);
    (A => CON) = (0.161373, 0.137043);
    (B => CON) = (0.159712, 0.136808);
    (CI => CON) = (0.152289, 0.129692);
  endspecify
endmodule
`endcelldefine
