* Mirror adder slice
*
* SN = !(A ^ B ^ CI), CON = !maj(A, B, CI). KA, KSA, KB and KSB pass through.

.SUBCKT icc_fa_mirror A B CI SN CON KA KSA KB KSB VDD VSS
*.PININFO A:I B:I CI:I SN:O CON:O KA:B KSA:B KB:B KSB:B VDD:B VSS:B

* carry gate, pull-down
MN_CA CON A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_CB n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_CC CON CI n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_CPA n2 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_CPB n2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* carry gate, pull-up
MP_CA CON A p1 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_CB p1 B VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_CC CON CI p2 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_CPA p2 A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_CPB p2 B VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* sum gate, pull-down
MN_SA m1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SB m2 B m1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SC SN CI m2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SK SN CON m3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SPA m3 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SPB m3 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_SPC m3 CI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* sum gate, pull-up
MP_SA q1 A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SB q2 B q1 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SC SN CI q2 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SK SN CON q3 VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SPA q3 A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SPB q3 B VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_SPC q3 CI VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
.ENDS
