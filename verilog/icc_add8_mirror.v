// Eight-bit mirror adder array model
//
// Written by hand. Each bit is the slice's own model, so the array's delays
// are the slices' specify delays from their Liberty.

`timescale 1ns / 1ps
module icc_add8_mirror (A0, AN1, A2, AN3, A4, AN5, A6, AN7, B0, BN1, B2, BN3, B4, BN5, B6, BN7,
                        CI, SN0, S1, SN2, S3, SN4, S5, SN6, S7, CO);
  input A0, AN1, A2, AN3, A4, AN5, A6, AN7, B0, BN1, B2, BN3, B4, BN5, B6, BN7, CI;
  output SN0, S1, SN2, S3, SN4, S5, SN6, S7, CO;
  wire C1N, C2, C3N, C4, C5N, C6, C7N;

  icc_fa_mirror X0 (.A(A0), .B(B0), .CI(CI), .SN(SN0), .CON(C1N));
  icc_fa_mirror X1 (.A(AN1), .B(BN1), .CI(C1N), .SN(S1), .CON(C2));
  icc_fa_mirror X2 (.A(A2), .B(B2), .CI(C2), .SN(SN2), .CON(C3N));
  icc_fa_mirror X3 (.A(AN3), .B(BN3), .CI(C3N), .SN(S3), .CON(C4));
  icc_fa_mirror X4 (.A(A4), .B(B4), .CI(C4), .SN(SN4), .CON(C5N));
  icc_fa_mirror X5 (.A(AN5), .B(BN5), .CI(C5N), .SN(S5), .CON(C6));
  icc_fa_mirror X6 (.A(A6), .B(B6), .CI(C6), .SN(SN6), .CON(C7N));
  icc_fa_mirror X7 (.A(AN7), .B(BN7), .CI(C7N), .SN(S7), .CON(CO));
endmodule
