// Eight-bit DML Type B adder array model
//
// Written by hand. Each bit is the slice's own model, so the array's delays
// are the slices' specify delays from their Liberty.

`timescale 1ns / 1ps
module icc_add8_dmlb (A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7,
                     CI, KB, KSB, S0, S1, S2, S3, S4, S5, S6, S7, CO);
  input A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7, CI, KB, KSB;
  output S0, S1, S2, S3, S4, S5, S6, S7, CO;
  wire C1, C2, C3, C4, C5, C6, C7;

  icc_fa_dmlb X0 (.A(A0), .B(B0), .CI(CI), .KB(KB), .KSB(KSB), .S(S0), .CO(C1));
  icc_fa_dmlb X1 (.A(A1), .B(B1), .CI(C1), .KB(KB), .KSB(KSB), .S(S1), .CO(C2));
  icc_fa_dmlb X2 (.A(A2), .B(B2), .CI(C2), .KB(KB), .KSB(KSB), .S(S2), .CO(C3));
  icc_fa_dmlb X3 (.A(A3), .B(B3), .CI(C3), .KB(KB), .KSB(KSB), .S(S3), .CO(C4));
  icc_fa_dmlb X4 (.A(A4), .B(B4), .CI(C4), .KB(KB), .KSB(KSB), .S(S4), .CO(C5));
  icc_fa_dmlb X5 (.A(A5), .B(B5), .CI(C5), .KB(KB), .KSB(KSB), .S(S5), .CO(C6));
  icc_fa_dmlb X6 (.A(A6), .B(B6), .CI(C6), .KB(KB), .KSB(KSB), .S(S6), .CO(C7));
  icc_fa_dmlb X7 (.A(A7), .B(B7), .CI(C7), .KB(KB), .KSB(KSB), .S(S7), .CO(CO));
endmodule
