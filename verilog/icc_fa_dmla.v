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
    if ((B == 1'b0 && CI == 1'b0)) (A => S) = (0.182849, 0.564781);
    if ((B == 1'b0 && CI == 1'b1)) (A => S) = (0.56956, 0.414707);
    if ((B == 1'b1 && CI == 1'b0)) (A => S) = (0.501542, 0.477465);
    if ((B == 1'b1 && CI == 1'b1)) (A => S) = (0.1952, 0.36437);
    if ((A == 1'b0 && CI == 1'b0)) (B => S) = (0.179337, 0.553769);
    if ((A == 1'b0 && CI == 1'b1)) (B => S) = (0.576869, 0.401214);
    if ((A == 1'b1 && CI == 1'b0)) (B => S) = (0.47525, 0.47644);
    if ((A == 1'b1 && CI == 1'b1)) (B => S) = (0.200272, 0.393154);
    if ((A == 1'b0 && B == 1'b0)) (CI => S) = (0.188532, 0.568387);
    if ((A == 1'b0 && B == 1'b1)) (CI => S) = (0.495792, 0.393527);
    if ((A == 1'b1 && B == 1'b0)) (CI => S) = (0.471731, 0.412786);
    if ((A == 1'b1 && B == 1'b1)) (CI => S) = (0.206085, 0.429302);
    (A => CO) = (0.190089, 0.539085);
    (B => CO) = (0.188843, 0.545894);
    (CI => CO) = (0.153353, 0.46574);
  endspecify
endmodule
`endcelldefine
