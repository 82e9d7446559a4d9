* Eight-bit ripple bench: dmlb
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
VA1 DA1 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0
+ 61.000n 0 61.020n {vdd} 67.000n {vdd} 67.020n 0 73.000n 0 73.020n {vdd} 103.000n {vdd} 103.020n 0
+ 115.000n 0 115.020n {vdd} 133.000n {vdd} 133.020n 0 145.000n 0 145.020n {vdd} 151.000n {vdd}
+ 151.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd} 163.020n 0 187.000n 0 187.020n {vdd} 205.000n {vdd}
+ 205.020n 0 211.000n 0 211.020n {vdd} 223.000n {vdd} 223.020n 0 241.000n 0 241.020n {vdd} 253.000n {vdd}
+ 253.020n 0 259.000n 0 259.020n {vdd} 265.000n {vdd} 265.020n 0 271.000n 0 271.020n {vdd} 277.000n {vdd}
+ 277.020n 0 283.000n 0 283.020n {vdd} 289.000n {vdd} 289.020n 0 )
XDA1 A1 DA1 VDRV VSS sg13g2_inv_1
VB1 DB1 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 67.000n {vdd} 67.020n 0
+ 73.000n 0 73.020n {vdd} 85.000n {vdd} 85.020n 0 91.000n 0 91.020n {vdd} 103.000n {vdd} 103.020n 0
+ 109.000n 0 109.020n {vdd} 115.000n {vdd} 115.020n 0 139.000n 0 139.020n {vdd} 181.000n {vdd}
+ 181.020n 0 187.000n 0 187.020n {vdd} 193.000n {vdd} 193.020n 0 199.000n 0 199.020n {vdd} 205.000n {vdd}
+ 205.020n 0 211.000n 0 211.020n {vdd} 217.000n {vdd} 217.020n 0 253.000n 0 253.020n {vdd} 259.000n {vdd}
+ 259.020n 0 265.000n 0 265.020n {vdd} 271.000n {vdd} 271.020n 0 277.000n 0 277.020n {vdd} )
XDB1 B1 DB1 VDRV VSS sg13g2_inv_1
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
VA3 DA3 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0
+ 61.000n 0 61.020n {vdd} 91.000n {vdd} 91.020n 0 109.000n 0 109.020n {vdd} 115.000n {vdd} 115.020n 0
+ 121.000n 0 121.020n {vdd} 127.000n {vdd} 127.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd}
+ 163.020n 0 175.000n 0 175.020n {vdd} 193.000n {vdd} 193.020n 0 205.000n 0 205.020n {vdd} 217.000n {vdd}
+ 217.020n 0 223.000n 0 223.020n {vdd} 235.000n {vdd} 235.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd}
+ 247.020n 0 253.000n 0 253.020n {vdd} 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDA3 A3 DA3 VDRV VSS sg13g2_inv_1
VB3 DB3 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 79.000n {vdd} 79.020n 0
+ 97.000n 0 97.020n {vdd} 109.000n {vdd} 109.020n 0 115.000n 0 115.020n {vdd} 121.000n {vdd}
+ 121.020n 0 139.000n 0 139.020n {vdd} 163.000n {vdd} 163.020n 0 181.000n 0 181.020n {vdd} 193.000n {vdd}
+ 193.020n 0 199.000n 0 199.020n {vdd} 211.000n {vdd} 211.020n 0 259.000n 0 259.020n {vdd} 271.000n {vdd}
+ 271.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd} 283.020n 0 )
XDB3 B3 DB3 VDRV VSS sg13g2_inv_1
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
VA5 DA5 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0
+ 73.000n 0 73.020n {vdd} 103.000n {vdd} 103.020n 0 115.000n 0 115.020n {vdd} 133.000n {vdd}
+ 133.020n 0 139.000n 0 139.020n {vdd} 151.000n {vdd} 151.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd}
+ 163.020n 0 169.000n 0 169.020n {vdd} 181.000n {vdd} 181.020n 0 187.000n 0 187.020n {vdd} 205.000n {vdd}
+ 205.020n 0 217.000n 0 217.020n {vdd} 229.000n {vdd} 229.020n 0 235.000n 0 235.020n {vdd} 247.000n {vdd}
+ 247.020n 0 259.000n 0 259.020n {vdd} 265.000n {vdd} 265.020n 0 283.000n 0 283.020n {vdd} 289.000n {vdd}
+ 289.020n 0 )
XDA5 A5 DA5 VDRV VSS sg13g2_inv_1
VB5 DB5 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd} 67.000n {vdd} 67.020n 0
+ 79.000n 0 79.020n {vdd} 91.000n {vdd} 91.020n 0 103.000n 0 103.020n {vdd} 109.000n {vdd} 109.020n 0
+ 121.000n 0 121.020n {vdd} 127.000n {vdd} 127.020n 0 133.000n 0 133.020n {vdd} 145.000n {vdd}
+ 145.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd} 163.020n 0 181.000n 0 181.020n {vdd} 211.000n {vdd}
+ 211.020n 0 223.000n 0 223.020n {vdd} 229.000n {vdd} 229.020n 0 247.000n 0 247.020n {vdd} 253.000n {vdd}
+ 253.020n 0 259.000n 0 259.020n {vdd} 265.000n {vdd} 265.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd}
+ 283.020n 0 )
XDB5 B5 DB5 VDRV VSS sg13g2_inv_1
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
VA7 DA7 0 PWL( 0 {vdd} 19.000n {vdd} 19.020n 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0
+ 67.000n 0 67.020n {vdd} 73.000n {vdd} 73.020n 0 79.000n 0 79.020n {vdd} 121.000n {vdd} 121.020n 0
+ 127.000n 0 127.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd} 151.000n {vdd}
+ 151.020n 0 157.000n 0 157.020n {vdd} 187.000n {vdd} 187.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd}
+ 199.020n 0 211.000n 0 211.020n {vdd} 217.000n {vdd} 217.020n 0 223.000n 0 223.020n {vdd} 235.000n {vdd}
+ 235.020n 0 247.000n 0 247.020n {vdd} 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDA7 A7 DA7 VDRV VSS sg13g2_inv_1
VB7 DB7 0 PWL( 0 {vdd} 37.000n {vdd} 37.020n 0 73.000n 0 73.020n {vdd} 79.000n {vdd} 79.020n 0
+ 109.000n 0 109.020n {vdd} 115.000n {vdd} 115.020n 0 121.000n 0 121.020n {vdd} 127.000n {vdd}
+ 127.020n 0 151.000n 0 151.020n {vdd} 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd} 169.000n {vdd}
+ 169.020n 0 175.000n 0 175.020n {vdd} 187.000n {vdd} 187.020n 0 205.000n 0 205.020n {vdd} 223.000n {vdd}
+ 223.020n 0 235.000n 0 235.020n {vdd} 241.000n {vdd} 241.020n 0 247.000n 0 247.020n {vdd} 253.000n {vdd}
+ 253.020n 0 265.000n 0 265.020n {vdd} 277.000n {vdd} 277.020n 0 )
XDB7 B7 DB7 VDRV VSS sg13g2_inv_1
VCI DCI 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 31.000n 0 31.020n {vdd} 43.000n {vdd} 43.020n 0
+ 49.000n 0 49.020n {vdd} 55.000n {vdd} 55.020n 0 61.000n 0 61.020n {vdd} 85.000n {vdd} 85.020n 0
+ 91.000n 0 91.020n {vdd} 97.000n {vdd} 97.020n 0 103.000n 0 103.020n {vdd} 121.000n {vdd} 121.020n 0
+ 133.000n 0 133.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd} 157.000n {vdd}
+ 157.020n 0 163.000n 0 163.020n {vdd} 169.000n {vdd} 169.020n 0 181.000n 0 181.020n {vdd} 187.000n {vdd}
+ 187.020n 0 193.000n 0 193.020n {vdd} 199.000n {vdd} 199.020n 0 205.000n 0 205.020n {vdd} 211.000n {vdd}
+ 211.020n 0 217.000n 0 217.020n {vdd} 229.000n {vdd} 229.020n 0 )
XDCI CI DCI VDRV VSS sg13g2_inv_1

* Place the ripple
Xdut A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO VSS VSS VDDA VSS icc_add8_dmlb

* Load the outputs
CLS0 S0 0 5f
CLS1 S1 0 5f
CLS2 S2 0 5f
CLS3 S3 0 5f
CLS4 S4 0 5f
CLS5 S5 0 5f
CLS6 S6 0 5f
CLS7 S7 0 5f
CLCO CO 0 5f

.tran 1p 295.100n 0 0.010n

.control
  set num_threads = 1
  run
  set wr_singlescale
  set wr_vecnames
  option numdgt = 9
  wrdata add8.data v(CI) v(xdut.C1) v(xdut.C2) v(xdut.C3) v(xdut.C4) v(xdut.C5) v(xdut.C6) v(xdut.C7) v(CO) v(S0) v(S1) v(S2) v(S3) v(S4) v(S5) v(S6) v(S7) i(VDDA)
.endc
.end
