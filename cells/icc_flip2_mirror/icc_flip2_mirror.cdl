* Flipped mirror slice pair
*
* The second slice is flipped about its vertical axis, so both carry outputs
* land on the shared edge and CI1 sits at the right edge. The pair is a
* layout test of flipped abutment, not a circuit to use.

.SUBCKT icc_flip2_mirror A0 B0 CI0 SN0 A1 B1 CI1 SN1 CON VDD VSS
*.PININFO A0:I B0:I CI0:I SN0:O A1:I B1:I CI1:I SN1:O CON:O VDD:B VSS:B
X0 A0 B0 CI0 SN0 CON VDD VSS icc_fa_mirror
X1 A1 B1 CI1 SN1 CON VDD VSS icc_fa_mirror
.ENDS
