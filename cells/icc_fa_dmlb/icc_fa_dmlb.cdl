* DML Type B adder slice
* Draft of the column budget, not drawn yet.

.SUBCKT icc_fa_dmlb A B CI S CO KB KSB VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O KB:I KSB:I VDD:B VSS:B

* CON is the internal carry-bar node, !maj(A, B, CI).

* carry row, minimal pull-down and discharge
MN_C2 n2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C3 n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C4 CON CI n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C5 CON A n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C6 n1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C7 CON KB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* carry row, pull-up
MP_C2 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C3 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C4 CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5 CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C6 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry inverter, split over two columns
MP_C8 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MN_C9 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* sum inverter
MN_S0 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum row, minimal pull-down and discharge
MN_S2 SN A m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S3 m1 B m2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S4 m2 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S5 m3 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S6 m3 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S7 m3 CI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S8 SN CON m3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_S9 SN KSB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* sum row, pull-up
MP_S2 SN A q1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S3 q1 B q2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S4 q2 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S5 q3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S6 q3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S7 q3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S8 SN CON q3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
