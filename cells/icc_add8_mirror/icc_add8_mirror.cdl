* Eight-bit mirror adder array
*
* Bit k takes true operands when k is even and complemented ones when k is
* odd, and returns the opposite sense, so the carry out is true.

.SUBCKT icc_add8_mirror A0 AN1 A2 AN3 A4 AN5 A6 AN7 B0 BN1 B2 BN3 B4 BN5 B6 BN7
+ CI SN0 S1 SN2 S3 SN4 S5 SN6 S7 CO VDD VSS
*.PININFO A0:I AN1:I A2:I AN3:I A4:I AN5:I A6:I AN7:I
*.PININFO B0:I BN1:I B2:I BN3:I B4:I BN5:I B6:I BN7:I
*.PININFO CI:I SN0:O S1:O SN2:O S3:O SN4:O S5:O SN6:O S7:O CO:O
*.PININFO VDD:B VSS:B
X0 A0 B0 CI SN0 C1N VDD VSS icc_fa_mirror
X1 AN1 BN1 C1N S1 C2 VDD VSS icc_fa_mirror
X2 A2 B2 C2 SN2 C3N VDD VSS icc_fa_mirror
X3 AN3 BN3 C3N S3 C4 VDD VSS icc_fa_mirror
X4 A4 B4 C4 SN4 C5N VDD VSS icc_fa_mirror
X5 AN5 BN5 C5N S5 C6 VDD VSS icc_fa_mirror
X6 A6 B6 C6 SN6 C7N VDD VSS icc_fa_mirror
X7 AN7 BN7 C7N S7 CO VDD VSS icc_fa_mirror
.ENDS
