* DML Type A adder slice
*
* S = A ^ B ^ CI, CO = maj(A, B, CI). The carry gate is precharged while KA
* is low and the sum gate while KSA is low, so with KA = KSA = 1 the slice is
* a static CMOS adder. Every device of the carry evaluation network lies in
* a 2-stack, and sizing/widths.tcl asks 1.87 times the single device's width
* for a 2-stack at 1.2 V. The devices on CI and on the A-or-B pair (MN_C0a to
* MN_C2b) are drawn as two fingers of 0.74 um each, 1.48 um in all, 2.0
* times the floor. The A-B stack (MN_C6, MN_C7) shares their diffusion and
* has no column for a second finger, so it stays at one finger at the
* 0.74 um floor. The complementary pull-up networks and the two precharge
* devices are 0.30 um, the least width that keeps the chains' 0.51 um
* contacted pitch (the generator draws narrower devices with dogbone
* contacts at a 0.57 um pitch), rather than the kit's least width. Both
* inverters and the sum gate's evaluation network are at the drive of the
* kit's _1 cells (0.74 um NMOS, 1.12 um PMOS).
* Device names give the row (C carry, S sum) and the gate column of the
* layout. A device drawn as two fingers takes the column of its first
* finger (a); its second finger (b) lies in column 5 for CI, 4 for B and 3
* for A.

.SUBCKT icc_fa_dmla A B CI S CO KA KSA VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O KA:I KSA:I VDD:B VSS:B

* CON is the internal carry-bar node, !maj(A, B, CI). It drives the carry
* inverter and the sum gate on one poly line.

* carry row, pull-down
MN_C0a CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C0b CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C1a n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C1b n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C2a n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C2b n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C6 CON B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C7 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* carry row, minimal pull-up and precharge
MP_C2 CON KA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C3 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C4 CON B p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C5 CON CI p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C6 p2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C7 p2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* carry inverter
MN_C9 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_C9 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum inverter
MN_S0 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum row, pull-down
MN_S3 SN A m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S4 m1 B m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S5 m2 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S6 m3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S7 m3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S8 m3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S9 SN CON m3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* sum row, minimal pull-up and precharge
MP_S2 SN KSA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S3 SN A q1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S4 q1 B q2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S5 q2 CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S6 q3 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S7 q3 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S8 q3 CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S9 SN CON q3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ENDS
