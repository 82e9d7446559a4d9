// Eight-bit DML Type A adder array model
//
// Written by hand. Each bit is the slice's own model, so the array's delays
// are the slices' specify delays from their Liberty.

`timescale 1ns / 1ps
module icc_add8_dmla (A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7,
                     CI, KA, KSA, S0, S1, S2, S3, S4, S5, S6, S7, CO);
  input A0, A1, A2, A3, A4, A5, A6, A7, B0, B1, B2, B3, B4, B5, B6, B7, CI, KA, KSA;
  output S0, S1, S2, S3, S4, S5, S6, S7, CO;
  wire C1, C2, C3, C4, C5, C6, C7;

  icc_fa_dmla X0 (.A(A0), .B(B0), .CI(CI), .KA(KA), .KSA(KSA), .S(S0), .CO(C1));
  icc_fa_dmla X1 (.A(A1), .B(B1), .CI(C1), .KA(KA), .KSA(KSA), .S(S1), .CO(C2));
  icc_fa_dmla X2 (.A(A2), .B(B2), .CI(C2), .KA(KA), .KSA(KSA), .S(S2), .CO(C3));
  icc_fa_dmla X3 (.A(A3), .B(B3), .CI(C3), .KA(KA), .KSA(KSA), .S(S3), .CO(C4));
  icc_fa_dmla X4 (.A(A4), .B(B4), .CI(C4), .KA(KA), .KSA(KSA), .S(S4), .CO(C5));
  icc_fa_dmla X5 (.A(A5), .B(B5), .CI(C5), .KA(KA), .KSA(KSA), .S(S5), .CO(C6));
  icc_fa_dmla X6 (.A(A6), .B(B6), .CI(C6), .KA(KA), .KSA(KSA), .S(S6), .CO(C7));
  icc_fa_dmla X7 (.A(A7), .B(B7), .CI(C7), .KA(KA), .KSA(KSA), .S(S7), .CO(CO));
endmodule
