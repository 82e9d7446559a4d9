* Probe slice with a port left out of PININFO

.SUBCKT icc_probe A B SN VDD VSS
*.PININFO A:I B:I VDD:B VSS:B
MN_A SN A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MN_B n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ENDS
