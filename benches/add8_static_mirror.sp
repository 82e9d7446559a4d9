* Eight-bit ripple bench: mirror
* Written by benches/add8.tcl from tests/cases/add8_vectors.txt; run make benches.

* Supply the ripple and the drivers apart
VDDA VDDA 0 {vdd}
VDRV VDRV 0 {vdd}
VSS VSS 0 0

* Drive the inputs
VA0 DA0 0 PWL( 0 {vdd} 7.000n {vdd} 7.020n 0 13.000n 0 13.020n {vdd} 19.000n {vdd} 19.020n 0
+ 37.000n 0 37.020n {vdd} 73.000n {vdd} 73.020n 0 79.000n 0 79.020n {vdd} 85.000n {vdd} 85.020n 0
+ 97.000n 0 97.020n {vdd} 103.000n {vdd} 103.020n 0 109.000n 0 109.020n {vdd} 127.000n {vdd}
+ 127.020n 0 145.000n 0 145.020n {vdd} 151.000n {vdd} 151.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd}
+ 163.020n 0 169.000n 0 169.020n {vdd} 193.000n {vdd} 193.020n 0 211.000n 0 211.020n {vdd} 217.000n {vdd}
+ 217.020n 0 229.000n 0 229.020n {vdd} 247.000n {vdd} 247.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd}
+ 283.020n 0 )
XDA0 A0 DA0 VDRV VSS sg13g2_inv_1
VB0 DB0 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 61.000n {vdd} 61.020n 0
+ 79.000n 0 79.020n {vdd} 91.000n {vdd} 91.020n 0 97.000n 0 97.020n {vdd} 109.000n {vdd} 109.020n 0
+ 133.000n 0 133.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd} 151.000n {vdd}
+ 151.020n 0 187.000n 0 187.020n {vdd} 205.000n {vdd} 205.020n 0 211.000n 0 211.020n {vdd} 229.000n {vdd}
+ 229.020n 0 235.000n 0 235.020n {vdd} 241.000n {vdd} 241.020n 0 247.000n 0 247.020n {vdd} 259.000n {vdd}
+ 259.020n 0 271.000n 0 271.020n {vdd} 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDB0 B0 DB0 VDRV VSS sg13g2_inv_1
VAN1 DAN1 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd}
+ 61.000n {vdd} 61.020n 0 67.000n 0 67.020n {vdd} 73.000n {vdd} 73.020n 0 103.000n 0 103.020n {vdd}
+ 115.000n {vdd} 115.020n 0 133.000n 0 133.020n {vdd} 145.000n {vdd} 145.020n 0 151.000n 0 151.020n {vdd}
+ 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd} 187.000n {vdd} 187.020n 0 205.000n 0 205.020n {vdd}
+ 211.000n {vdd} 211.020n 0 223.000n 0 223.020n {vdd} 241.000n {vdd} 241.020n 0 253.000n 0 253.020n {vdd}
+ 259.000n {vdd} 259.020n 0 265.000n 0 265.020n {vdd} 271.000n {vdd} 271.020n 0 277.000n 0 277.020n {vdd}
+ 283.000n {vdd} 283.020n 0 289.000n 0 289.020n {vdd} )
XDAN1 AN1 DAN1 VDRV VSS sg13g2_inv_1
VBN1 DBN1 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 67.000n 0 67.020n {vdd}
+ 73.000n {vdd} 73.020n 0 85.000n 0 85.020n {vdd} 91.000n {vdd} 91.020n 0 103.000n 0 103.020n {vdd}
+ 109.000n {vdd} 109.020n 0 115.000n 0 115.020n {vdd} 139.000n {vdd} 139.020n 0 181.000n 0 181.020n {vdd}
+ 187.000n {vdd} 187.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd} 199.020n 0 205.000n 0 205.020n {vdd}
+ 211.000n {vdd} 211.020n 0 217.000n 0 217.020n {vdd} 253.000n {vdd} 253.020n 0 259.000n 0 259.020n {vdd}
+ 265.000n {vdd} 265.020n 0 271.000n 0 271.020n {vdd} 277.000n {vdd} 277.020n 0 )
XDBN1 BN1 DBN1 VDRV VSS sg13g2_inv_1
VA2 DA2 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 67.000n {vdd} 67.020n 0
+ 79.000n 0 79.020n {vdd} 85.000n {vdd} 85.020n 0 91.000n 0 91.020n {vdd} 97.000n {vdd} 97.020n 0
+ 109.000n 0 109.020n {vdd} 115.000n {vdd} 115.020n 0 121.000n 0 121.020n {vdd} 127.000n {vdd}
+ 127.020n 0 145.000n 0 145.020n {vdd} 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd} 169.000n {vdd}
+ 169.020n 0 175.000n 0 175.020n {vdd} 181.000n {vdd} 181.020n 0 205.000n 0 205.020n {vdd} 247.000n {vdd}
+ 247.020n 0 265.000n 0 265.020n {vdd} )
XDA2 A2 DA2 VDRV VSS sg13g2_inv_1
VB2 DB2 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 97.000n {vdd} 97.020n 0
+ 109.000n 0 109.020n {vdd} 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd} 139.000n {vdd}
+ 139.020n 0 151.000n 0 151.020n {vdd} 163.000n {vdd} 163.020n 0 181.000n 0 181.020n {vdd} 187.000n {vdd}
+ 187.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd} 199.020n 0 211.000n 0 211.020n {vdd} 223.000n {vdd}
+ 223.020n 0 229.000n 0 229.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd} 259.000n {vdd}
+ 259.020n 0 265.000n 0 265.020n {vdd} 271.000n {vdd} 271.020n 0 283.000n 0 283.020n {vdd} )
XDB2 B2 DB2 VDRV VSS sg13g2_inv_1
VAN3 DAN3 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd}
+ 61.000n {vdd} 61.020n 0 91.000n 0 91.020n {vdd} 109.000n {vdd} 109.020n 0 115.000n 0 115.020n {vdd}
+ 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd} 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd}
+ 175.000n {vdd} 175.020n 0 193.000n 0 193.020n {vdd} 205.000n {vdd} 205.020n 0 217.000n 0 217.020n {vdd}
+ 223.000n {vdd} 223.020n 0 235.000n 0 235.020n {vdd} 241.000n {vdd} 241.020n 0 247.000n 0 247.020n {vdd}
+ 253.000n {vdd} 253.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd} 283.020n 0 )
XDAN3 AN3 DAN3 VDRV VSS sg13g2_inv_1
VBN3 DBN3 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 79.000n 0 79.020n {vdd}
+ 97.000n {vdd} 97.020n 0 109.000n 0 109.020n {vdd} 115.000n {vdd} 115.020n 0 121.000n 0 121.020n {vdd}
+ 139.000n {vdd} 139.020n 0 163.000n 0 163.020n {vdd} 181.000n {vdd} 181.020n 0 193.000n 0 193.020n {vdd}
+ 199.000n {vdd} 199.020n 0 211.000n 0 211.020n {vdd} 259.000n {vdd} 259.020n 0 271.000n 0 271.020n {vdd}
+ 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDBN3 BN3 DBN3 VDRV VSS sg13g2_inv_1
VA4 DA4 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 67.000n {vdd} 67.020n 0
+ 73.000n 0 73.020n {vdd} 79.000n {vdd} 79.020n 0 85.000n 0 85.020n {vdd} 103.000n {vdd} 103.020n 0
+ 121.000n 0 121.020n {vdd} 127.000n {vdd} 127.020n 0 139.000n 0 139.020n {vdd} 145.000n {vdd}
+ 145.020n 0 151.000n 0 151.020n {vdd} 169.000n {vdd} 169.020n 0 181.000n 0 181.020n {vdd} 193.000n {vdd}
+ 193.020n 0 211.000n 0 211.020n {vdd} 217.000n {vdd} 217.020n 0 223.000n 0 223.020n {vdd} 229.000n {vdd}
+ 229.020n 0 241.000n 0 241.020n {vdd} 253.000n {vdd} 253.020n 0 259.000n 0 259.020n {vdd} 271.000n {vdd}
+ 271.020n 0 289.000n 0 289.020n {vdd} )
XDA4 A4 DA4 VDRV VSS sg13g2_inv_1
VB4 DB4 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 67.000n {vdd} 67.020n 0
+ 73.000n 0 73.020n {vdd} 91.000n {vdd} 91.020n 0 139.000n 0 139.020n {vdd} 145.000n {vdd} 145.020n 0
+ 151.000n 0 151.020n {vdd} 169.000n {vdd} 169.020n 0 199.000n 0 199.020n {vdd} 223.000n {vdd}
+ 223.020n 0 229.000n 0 229.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd} 289.000n {vdd}
+ 289.020n 0 )
XDB4 B4 DB4 VDRV VSS sg13g2_inv_1
VAN5 DAN5 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd}
+ 73.000n {vdd} 73.020n 0 103.000n 0 103.020n {vdd} 115.000n {vdd} 115.020n 0 133.000n 0 133.020n {vdd}
+ 139.000n {vdd} 139.020n 0 151.000n 0 151.020n {vdd} 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd}
+ 169.000n {vdd} 169.020n 0 181.000n 0 181.020n {vdd} 187.000n {vdd} 187.020n 0 205.000n 0 205.020n {vdd}
+ 217.000n {vdd} 217.020n 0 229.000n 0 229.020n {vdd} 235.000n {vdd} 235.020n 0 247.000n 0 247.020n {vdd}
+ 259.000n {vdd} 259.020n 0 265.000n 0 265.020n {vdd} 283.000n {vdd} 283.020n 0 289.000n 0 289.020n {vdd} )
XDAN5 AN5 DAN5 VDRV VSS sg13g2_inv_1
VBN5 DBN5 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 67.000n 0 67.020n {vdd}
+ 79.000n {vdd} 79.020n 0 91.000n 0 91.020n {vdd} 103.000n {vdd} 103.020n 0 109.000n 0 109.020n {vdd}
+ 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd} 133.000n {vdd} 133.020n 0 145.000n 0 145.020n {vdd}
+ 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd} 181.000n {vdd} 181.020n 0 211.000n 0 211.020n {vdd}
+ 223.000n {vdd} 223.020n 0 229.000n 0 229.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd}
+ 259.000n {vdd} 259.020n 0 265.000n 0 265.020n {vdd} 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDBN5 BN5 DBN5 VDRV VSS sg13g2_inv_1
VA6 DA6 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0
+ 79.000n 0 79.020n {vdd} 85.000n {vdd} 85.020n 0 97.000n 0 97.020n {vdd} 115.000n {vdd} 115.020n 0
+ 121.000n 0 121.020n {vdd} 133.000n {vdd} 133.020n 0 139.000n 0 139.020n {vdd} 151.000n {vdd}
+ 151.020n 0 169.000n 0 169.020n {vdd} 175.000n {vdd} 175.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd}
+ 199.020n 0 211.000n 0 211.020n {vdd} 223.000n {vdd} 223.020n 0 229.000n 0 229.020n {vdd} 235.000n {vdd}
+ 235.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd} 247.020n 0 259.000n 0 259.020n {vdd} 265.000n {vdd}
+ 265.020n 0 271.000n 0 271.020n {vdd} 289.000n {vdd} 289.020n 0 )
XDA6 A6 DA6 VDRV VSS sg13g2_inv_1
VB6 DB6 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 73.000n 0 73.020n {vdd} 91.000n {vdd} 91.020n 0
+ 115.000n 0 115.020n {vdd} 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd} 133.000n {vdd}
+ 133.020n 0 139.000n 0 139.020n {vdd} 151.000n {vdd} 151.020n 0 163.000n 0 163.020n {vdd} 175.000n {vdd}
+ 175.020n 0 181.000n 0 181.020n {vdd} 205.000n {vdd} 205.020n 0 223.000n 0 223.020n {vdd} 229.000n {vdd}
+ 229.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd} 247.020n 0 259.000n 0 259.020n {vdd} 265.000n {vdd}
+ 265.020n 0 271.000n 0 271.020n {vdd} 289.000n {vdd} 289.020n 0 )
XDB6 B6 DB6 VDRV VSS sg13g2_inv_1
VAN7 DAN7 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd}
+ 67.000n {vdd} 67.020n 0 73.000n 0 73.020n {vdd} 79.000n {vdd} 79.020n 0 121.000n 0 121.020n {vdd}
+ 127.000n {vdd} 127.020n 0 139.000n 0 139.020n {vdd} 145.000n {vdd} 145.020n 0 151.000n 0 151.020n {vdd}
+ 157.000n {vdd} 157.020n 0 187.000n 0 187.020n {vdd} 193.000n {vdd} 193.020n 0 199.000n 0 199.020n {vdd}
+ 211.000n {vdd} 211.020n 0 217.000n 0 217.020n {vdd} 223.000n {vdd} 223.020n 0 235.000n 0 235.020n {vdd}
+ 247.000n {vdd} 247.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd} 283.020n 0 )
XDAN7 AN7 DAN7 VDRV VSS sg13g2_inv_1
VBN7 DBN7 0 PWL( 0 0 37.000n 0 37.020n {vdd} 73.000n {vdd} 73.020n 0 79.000n 0 79.020n {vdd}
+ 109.000n {vdd} 109.020n 0 115.000n 0 115.020n {vdd} 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd}
+ 151.000n {vdd} 151.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd} 163.020n 0 169.000n 0 169.020n {vdd}
+ 175.000n {vdd} 175.020n 0 187.000n 0 187.020n {vdd} 205.000n {vdd} 205.020n 0 223.000n 0 223.020n {vdd}
+ 235.000n {vdd} 235.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd}
+ 265.000n {vdd} 265.020n 0 277.000n 0 277.020n {vdd} )
XDBN7 BN7 DBN7 VDRV VSS sg13g2_inv_1
VCI DCI 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 31.000n 0 31.020n {vdd} 43.000n {vdd} 43.020n 0
+ 49.000n 0 49.020n {vdd} 55.000n {vdd} 55.020n 0 61.000n 0 61.020n {vdd} 85.000n {vdd} 85.020n 0
+ 91.000n 0 91.020n {vdd} 97.000n {vdd} 97.020n 0 103.000n 0 103.020n {vdd} 121.000n {vdd} 121.020n 0
+ 133.000n 0 133.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd} 157.000n {vdd}
+ 157.020n 0 163.000n 0 163.020n {vdd} 169.000n {vdd} 169.020n 0 181.000n 0 181.020n {vdd} 187.000n {vdd}
+ 187.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd} 199.020n 0 205.000n 0 205.020n {vdd} 211.000n {vdd}
+ 211.020n 0 217.000n 0 217.020n {vdd} 229.000n {vdd} 229.020n 0 )
XDCI CI DCI VDRV VSS sg13g2_inv_1

* Place the ripple
Xdut A0 AN1 A2 AN3 A4 AN5 A6 AN7 B0 BN1 B2 BN3 B4 BN5 B6 BN7 CI SN0 S1 SN2 S3 SN4 S5 SN6 S7 CO VDDA VSS icc_add8_mirror

* Load the outputs
CLSN0 SN0 0 5f
CLS1 S1 0 5f
CLSN2 SN2 0 5f
CLS3 S3 0 5f
CLSN4 SN4 0 5f
CLS5 S5 0 5f
CLSN6 SN6 0 5f
CLS7 S7 0 5f
CLCO CO 0 5f

.tran 1p 295.100n 0 0.010n

.control
  set num_threads = 1
  run
  set wr_singlescale
  set wr_vecnames
  option numdgt = 9
  wrdata add8.data v(CI) v(xdut.C1N) v(xdut.C2) v(xdut.C3N) v(xdut.C4) v(xdut.C5N) v(xdut.C6) v(xdut.C7N) v(CO) v(SN0) v(S1) v(SN2) v(S3) v(SN4) v(S5) v(SN6) v(S7) i(VDDA)
.endc
.end
