* DML Type B adder slice
*
* S = A ^ B ^ CI, CO = maj(A, B, CI). The carry gate is discharged while KB
* is high and the sum gate while KSB is high, so with KB = KSB = 0 the slice
* is a static CMOS adder. The slice has 30 devices. Every device of the
* carry pull-up network lies in a 2-stack, and sizing/widths.tcl asks 2.15
* times the single PMOS width for a 2-stack at 1.2 V. The devices on CI and
* on the A-or-B pair (MP_C1a to MP_C3b) are drawn as two fingers of 1.12 um
* each, 2.24 um in all, 2.0 times the floor and the most that the PMOS band
* holds. The A-B stack (MP_C5, MP_C6) shares their chain and has no column
* for a second finger, so it stays at one finger of 1.12 um. The
* complementary pull-down networks and the two discharge devices are
* 0.30 um, the least width that keeps the chains' 0.51 um contacted pitch.
* Both inverters and the sum gate's pull-up network are at the drive of the
* kit's _1 cells (0.74 um NMOS, 1.12 um PMOS).
* Device names give the row (C carry, S sum) and the gate column of the
* layout. A device drawn as two fingers takes the column of its first
* finger (a); its second finger (b) lies in column 4 for CI, 7 for A and 8
* for B.

.SUBCKT icc_fa_dmlb A B CI S CO KB KSB VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O KB:I KSB:I VDD:B VSS:B

* CON is the internal carry-bar node, !maj(A, B, CI). It drives the carry
* inverter and the sum gate on one poly line.

* carry row, minimal pull-down and discharge
MN_C0 CON KB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C2 n2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C3 n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C4 CON CI n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C5 CON A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C6 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* carry row, pull-up
MP_C1a CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C1b CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2a p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2b p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C3a p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C3b p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5 CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C6 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry inverter
MN_C9 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_C9 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum inverter
MN_S0 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum row, minimal pull-down and discharge
MN_S2 SN KSB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S3 SN B m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S4 m1 CI m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S5 m2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S6 m3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S7 m3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S8 m3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S9 SN CON m3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* sum row, pull-up
MP_S3 SN B q1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S4 q1 CI q2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S5 q2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S6 q3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S7 q3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S8 q3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S9 SN CON q3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
