* DML Type B majority slice
* Draft of the column budget, not drawn yet.

.SUBCKT icc_maj_dmlb A B CI CO KB VDD VSS
*.PININFO A:I B:I CI:I CO:O KB:I VDD:B VSS:B

* CON is the internal carry-bar node, !maj(A, B, CI).

* minimal pull-down and discharge
MN_C1 n2 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C2 n2 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C3 CON CI n2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C4 CON KB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C5 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN_C6 CON B n1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* pull-up
MP_C1 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C3 CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C6 CON B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* carry inverter
MN_C8 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_C8 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
