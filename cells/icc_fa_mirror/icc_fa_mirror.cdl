* Mirror adder slice
*
* SN = !(A ^ B ^ CI), CON = !maj(A, B, CI). Every device is at the drive of
* the kit's _1 cells (0.74 um NMOS, 1.12 um PMOS). sizing/widths.tcl does not
* exist yet, so the carry stacks use these floor widths too. Device names give
* the row (C carry, S sum) and the gate column of the layout.

.SUBCKT icc_fa_mirror A B CI SN CON VDD VSS
*.PININFO A:I B:I CI:I SN:O CON:O VDD:B VSS:B

* carry gate, pull-down
MN_C0 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C1 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C2 CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C4 CON A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C5 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* carry gate, pull-up
MP_C0 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C1 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2 CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C4 CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum gate, pull-down
MN_S0 m1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S1 m2 B m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S2 SN CI m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S3 SN CON m3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S4 m3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S5 m3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S6 m3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* sum gate, pull-up
MP_S0 q1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S1 q2 B q1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S2 SN CI q2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S3 SN CON q3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S4 q3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S5 q3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S6 q3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
