* Mirror adder slice
*
* SN = !(A ^ B ^ CI), CON = !maj(A, B, CI). Every device of the carry gate
* lies in a 2-stack and is drawn as two fingers at the 2-stack ratio of
* sizing/widths.tcl at 1.2 V. The NMOS ratio is 1.87, so each NMOS finger is
* 0.69 um (1.38 um, 1.86 times the 0.74 um floor). The PMOS ratio is 2.15,
* but the PMOS band holds fingers of 1.12 um only, so each PMOS device is
* 2.24 um, 2.0 times the floor. The sum gate's devices stay at the drive of
* the kit's _1 cells (0.74 um NMOS, 1.12 um PMOS). Device names give the row
* (C carry, S sum); the letters a and b name the two fingers of one device.

.SUBCKT icc_fa_mirror A B CI SN CON VDD VSS
*.PININFO A:I B:I CI:I SN:O CON:O VDD:B VSS:B

* carry gate, pull-down
MN_C0a n2 A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C0b n2 A VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C1a n2 B VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C1b n2 B VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C2a CON CI n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C2b CON CI n2 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C4a CON A n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C4b CON A n1 VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C5a n1 B VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1
MN_C5b n1 B VSS VSS sg13_lv_nmos w=0.69u l=0.13u ng=1

* carry gate, pull-up
MP_C0a p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C0b p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C1a p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C1b p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2a CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C2b CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C4a CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C4b CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5a p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_C5b p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

* sum gate, pull-down
MN_S0 m1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S1 m2 CI m1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S2 SN B m2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S3 SN CON m3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S4 m3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S5 m3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN_S6 m3 CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* sum gate, pull-up
MP_S0 q1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S1 q2 CI q1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S2 SN B q2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S3 SN CON q3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S4 q3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S5 q3 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP_S6 q3 CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
