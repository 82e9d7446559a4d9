* Inverting majority gate, schematic netlist for the characteriser's screen test
.subckt icc_probe_maj A B CI CON VDD VSS
X0 n2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X1 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X2 CON CI n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X3 CON A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X4 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
X5 p2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
X6 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
X7 CON CI p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
X8 CON A p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
X9 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
C0 CON VSS 2f
.ends
