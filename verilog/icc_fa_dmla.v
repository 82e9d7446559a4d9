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
    if ((B == 1'b0 && CI == 1'b0)) (A => S) = (0.182486, 0.560527);
    if ((B == 1'b0 && CI == 1'b1)) (A => S) = (0.481649, 0.431419);
    if ((B == 1'b1 && CI == 1'b0)) (A => S) = (0.4697, 0.450307);
    if ((B == 1'b1 && CI == 1'b1)) (A => S) = (0.20386, 0.423453);
    if ((A == 1'b0 && CI == 1'b0)) (B => S) = (0.18425, 0.569683);
    if ((A == 1'b0 && CI == 1'b1)) (B => S) = (0.491757, 0.478143);
    if ((A == 1'b1 && CI == 1'b0)) (B => S) = (0.436736, 0.442097);
    if ((A == 1'b1 && CI == 1'b1)) (B => S) = (0.196553, 0.368614);
    if ((A == 1'b0 && B == 1'b0)) (CI => S) = (0.189045, 0.57679);
    if ((A == 1'b0 && B == 1'b1)) (CI => S) = (0.456065, 0.464747);
    if ((A == 1'b1 && B == 1'b0)) (CI => S) = (0.426236, 0.416902);
    if ((A == 1'b1 && B == 1'b1)) (CI => S) = (0.206323, 0.409048);
    (A => CO) = (0.184159, 0.447624);
    (B => CO) = (0.187578, 0.458381);
    (CI => CO) = (0.181264, 0.41798);
  endspecify
endmodule
`endcelldefine
