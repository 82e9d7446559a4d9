* Probe slice

.SUBCKT icc_probe A B SN VDD VSS
*.PININFO A:I B:I SN:O VDD:B VSS:B
MN_A SN A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_B n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP_A SN A VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
MP_B SN B VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
.ENDS
