* DML Type A adder slice
*
* S = A ^ B ^ CI, CO = maj(A, B, CI). The carry gate is precharged while KA
* is low and the sum gate while KSA is low, so with KA = KSA = 1 the slice is
* a static CMOS adder. The complementary pull-up networks and the two
* precharge devices are 0.30 um, the least width that keeps the chains'
* 0.51 um contacted pitch (the generator draws narrower devices with dogbone
* contacts at a 0.57 um pitch), rather than the kit's least width. The
* evaluation networks and both inverters are at the drive of the kit's _1
* cells (0.74 um NMOS, 1.12 um PMOS). sizing/widths.tcl asks 1.87 times the
* single device's width for a 2-stack and 2.76 times for a 3-stack at 1.2 V,
* that is 1.39 um and 2.04 um against 0.74 um. The template's NMOS band holds
* 0.74 um only, so the stacks stay at 0.74 um and are slower than the
* inverter they feed.
* Device names give the row (C carry, S sum) and the gate column of the
* layout.

.SUBCKT icc_fa_dmla A B CI S CO KA KSA VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O KA:I KSA:I VDD:B VSS:B

* CON is the internal carry-bar node, !maj(A, B, CI). It drives the carry
* inverter and the sum gate on one poly line.

* carry row, pull-down
MN_C1 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C2 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C3 CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C5 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C6 CON B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* carry row, minimal pull-up and precharge
MP_C1 p2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C2 p2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C3 CON CI p2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C4 CON KA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C5 p1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_C6 CON B p1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* carry inverter
MN_C8 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_C8 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum inverter
MN_S0 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum row, pull-down
MN_S2 SN B m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S3 m1 CI m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S4 m2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S5 m3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S6 m3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S7 m3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S8 SN CON m3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* sum row, minimal pull-up and precharge
MP_S2 SN B q1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S3 q1 CI q2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S4 q2 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S5 q3 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S6 q3 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S7 q3 CI VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S8 SN CON q3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MP_S9 SN KSA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ENDS
