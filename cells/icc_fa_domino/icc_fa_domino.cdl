* Domino adder slice
* Draft of the column budget, not drawn yet.

.SUBCKT icc_fa_domino A B CI S CO KA KSA VDD VSS
*.PININFO A:I B:I CI:I S:O CO:O KA:I KSA:I VDD:B VSS:B

* CON is the internal carry-bar node, the carry stage's dynamic node.
* The precharge devices are 0.74 um wide, a choice of this draft.

* carry stage, precharge and foot
MP_C0 CON KA VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN_C0 fc KA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* carry stage, evaluation
MN_C1 n1 B fc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C2 CON A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C3 CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C4 n2 A fc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_C5 n2 B fc VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* carry inverter
MN_C7 CO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_C7 CO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum inverter
MN_S0 S SN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S0 S SN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum stage, foot and precharge on their own clock
MN_S1 fs KSA VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP_S9 SN KSA VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1

* sum stage, evaluation
MN_S2 m3 A fs VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S3 m3 CI fs VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S4 m2 A fs VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S5 m1 B m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S6 SN CI m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S7 SN CON m3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S8 m3 B fs VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ENDS
