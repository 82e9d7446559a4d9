* Eight-bit ripple bench: kit_aoi
* Written by benches/add8.tcl from tests/cases/add8_vectors.txt; run make benches.

* Supply the ripple and the drivers apart
VDDA VDDA 0 {vdd}
VDRV VDRV 0 {vdd}
VSS VSS 0 0

* Drive the inputs
VAN0 DAN0 0 PWL( 0 0 7.000n 0 7.020n {vdd} 13.000n {vdd} 13.020n 0 19.000n 0 19.020n {vdd} 37.000n {vdd}
+ 37.020n 0 73.000n 0 73.020n {vdd} 79.000n {vdd} 79.020n 0 85.000n 0 85.020n {vdd} 97.000n {vdd}
+ 97.020n 0 103.000n 0 103.020n {vdd} 109.000n {vdd} 109.020n 0 127.000n 0 127.020n {vdd} 145.000n {vdd}
+ 145.020n 0 151.000n 0 151.020n {vdd} 157.000n {vdd} 157.020n 0 163.000n 0 163.020n {vdd} 169.000n {vdd}
+ 169.020n 0 193.000n 0 193.020n {vdd} 211.000n {vdd} 211.020n 0 217.000n 0 217.020n {vdd} 229.000n {vdd}
+ 229.020n 0 247.000n 0 247.020n {vdd} 277.000n {vdd} 277.020n 0 283.000n 0 283.020n {vdd} )
XDAN0 AN0 DAN0 VDRV VSS sg13g2_inv_1
VBN0 DBN0 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 61.000n 0 61.020n {vdd}
+ 79.000n {vdd} 79.020n 0 91.000n 0 91.020n {vdd} 97.000n {vdd} 97.020n 0 109.000n 0 109.020n {vdd}
+ 133.000n {vdd} 133.020n 0 139.000n 0 139.020n {vdd} 145.000n {vdd} 145.020n 0 151.000n 0 151.020n {vdd}
+ 187.000n {vdd} 187.020n 0 205.000n 0 205.020n {vdd} 211.000n {vdd} 211.020n 0 229.000n 0 229.020n {vdd}
+ 235.000n {vdd} 235.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd} 247.020n 0 259.000n 0 259.020n {vdd}
+ 271.000n {vdd} 271.020n 0 277.000n 0 277.020n {vdd} 283.000n {vdd} 283.020n 0 )
XDBN0 BN0 DBN0 VDRV VSS sg13g2_inv_1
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
VAN2 DAN2 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 67.000n 0 67.020n {vdd}
+ 79.000n {vdd} 79.020n 0 85.000n 0 85.020n {vdd} 91.000n {vdd} 91.020n 0 97.000n 0 97.020n {vdd}
+ 109.000n {vdd} 109.020n 0 115.000n 0 115.020n {vdd} 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd}
+ 145.000n {vdd} 145.020n 0 157.000n 0 157.020n {vdd} 163.000n {vdd} 163.020n 0 169.000n 0 169.020n {vdd}
+ 175.000n {vdd} 175.020n 0 181.000n 0 181.020n {vdd} 205.000n {vdd} 205.020n 0 247.000n 0 247.020n {vdd}
+ 265.000n {vdd} 265.020n 0 )
XDAN2 AN2 DAN2 VDRV VSS sg13g2_inv_1
VBN2 DBN2 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 97.000n 0 97.020n {vdd}
+ 109.000n {vdd} 109.020n 0 121.000n 0 121.020n {vdd} 127.000n {vdd} 127.020n 0 139.000n 0 139.020n {vdd}
+ 151.000n {vdd} 151.020n 0 163.000n 0 163.020n {vdd} 181.000n {vdd} 181.020n 0 187.000n 0 187.020n {vdd}
+ 193.000n {vdd} 193.020n 0 199.000n 0 199.020n {vdd} 211.000n {vdd} 211.020n 0 223.000n 0 223.020n {vdd}
+ 229.000n {vdd} 229.020n 0 247.000n 0 247.020n {vdd} 253.000n {vdd} 253.020n 0 259.000n 0 259.020n {vdd}
+ 265.000n {vdd} 265.020n 0 271.000n 0 271.020n {vdd} 283.000n {vdd} 283.020n 0 )
XDBN2 BN2 DBN2 VDRV VSS sg13g2_inv_1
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
VAN4 DAN4 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 67.000n 0 67.020n {vdd}
+ 73.000n {vdd} 73.020n 0 79.000n 0 79.020n {vdd} 85.000n {vdd} 85.020n 0 103.000n 0 103.020n {vdd}
+ 121.000n {vdd} 121.020n 0 127.000n 0 127.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd}
+ 151.000n {vdd} 151.020n 0 169.000n 0 169.020n {vdd} 181.000n {vdd} 181.020n 0 193.000n 0 193.020n {vdd}
+ 211.000n {vdd} 211.020n 0 217.000n 0 217.020n {vdd} 223.000n {vdd} 223.020n 0 229.000n 0 229.020n {vdd}
+ 241.000n {vdd} 241.020n 0 253.000n 0 253.020n {vdd} 259.000n {vdd} 259.020n 0 271.000n 0 271.020n {vdd}
+ 289.000n {vdd} 289.020n 0 )
XDAN4 AN4 DAN4 VDRV VSS sg13g2_inv_1
VBN4 DBN4 0 PWL( 0 0 37.000n 0 37.020n {vdd} 55.000n {vdd} 55.020n 0 67.000n 0 67.020n {vdd}
+ 73.000n {vdd} 73.020n 0 91.000n 0 91.020n {vdd} 139.000n {vdd} 139.020n 0 145.000n 0 145.020n {vdd}
+ 151.000n {vdd} 151.020n 0 169.000n 0 169.020n {vdd} 199.000n {vdd} 199.020n 0 223.000n 0 223.020n {vdd}
+ 229.000n {vdd} 229.020n 0 247.000n 0 247.020n {vdd} 253.000n {vdd} 253.020n 0 289.000n 0 289.020n {vdd} )
XDBN4 BN4 DBN4 VDRV VSS sg13g2_inv_1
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
VAN6 DAN6 0 PWL( 0 0 19.000n 0 19.020n {vdd} 37.000n {vdd} 37.020n 0 55.000n 0 55.020n {vdd}
+ 79.000n {vdd} 79.020n 0 85.000n 0 85.020n {vdd} 97.000n {vdd} 97.020n 0 115.000n 0 115.020n {vdd}
+ 121.000n {vdd} 121.020n 0 133.000n 0 133.020n {vdd} 139.000n {vdd} 139.020n 0 151.000n 0 151.020n {vdd}
+ 169.000n {vdd} 169.020n 0 175.000n 0 175.020n {vdd} 193.000n {vdd} 193.020n 0 199.000n 0 199.020n {vdd}
+ 211.000n {vdd} 211.020n 0 223.000n 0 223.020n {vdd} 229.000n {vdd} 229.020n 0 235.000n 0 235.020n {vdd}
+ 241.000n {vdd} 241.020n 0 247.000n 0 247.020n {vdd} 259.000n {vdd} 259.020n 0 265.000n 0 265.020n {vdd}
+ 271.000n {vdd} 271.020n 0 289.000n 0 289.020n {vdd} )
XDAN6 AN6 DAN6 VDRV VSS sg13g2_inv_1
VBN6 DBN6 0 PWL( 0 0 37.000n 0 37.020n {vdd} 73.000n {vdd} 73.020n 0 91.000n 0 91.020n {vdd}
+ 115.000n {vdd} 115.020n 0 121.000n 0 121.020n {vdd} 127.000n {vdd} 127.020n 0 133.000n 0 133.020n {vdd}
+ 139.000n {vdd} 139.020n 0 151.000n 0 151.020n {vdd} 163.000n {vdd} 163.020n 0 175.000n 0 175.020n {vdd}
+ 181.000n {vdd} 181.020n 0 205.000n 0 205.020n {vdd} 223.000n {vdd} 223.020n 0 229.000n 0 229.020n {vdd}
+ 241.000n {vdd} 241.020n 0 247.000n 0 247.020n {vdd} 259.000n {vdd} 259.020n 0 265.000n 0 265.020n {vdd}
+ 271.000n {vdd} 271.020n 0 289.000n 0 289.020n {vdd} )
XDBN6 BN6 DBN6 VDRV VSS sg13g2_inv_1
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
XP0 P0 AN0 BN0 VDDA VSS sg13g2_xor2_1
XN0 N0 AN0 BN0 VDDA VSS sg13g2_nand2_1
XR0 R0 AN0 BN0 VDDA VSS sg13g2_nor2_1
XS0 S0 P0 CI VDDA VSS sg13g2_xor2_1
XC0 C1N N0 CI R0 VDDA VSS sg13g2_a21oi_1
XP1 P1 A1 B1 VDDA VSS sg13g2_xor2_1
XN1 N1 A1 B1 VDDA VSS sg13g2_nand2_1
XR1 R1 A1 B1 VDDA VSS sg13g2_nor2_1
XS1 S1 P1 C1N VDDA VSS sg13g2_xnor2_1
XC1 C2 R1 C1N N1 VDDA VSS sg13g2_o21ai_1
XP2 P2 AN2 BN2 VDDA VSS sg13g2_xor2_1
XN2 N2 AN2 BN2 VDDA VSS sg13g2_nand2_1
XR2 R2 AN2 BN2 VDDA VSS sg13g2_nor2_1
XS2 S2 P2 C2 VDDA VSS sg13g2_xor2_1
XC2 C3N N2 C2 R2 VDDA VSS sg13g2_a21oi_1
XP3 P3 A3 B3 VDDA VSS sg13g2_xor2_1
XN3 N3 A3 B3 VDDA VSS sg13g2_nand2_1
XR3 R3 A3 B3 VDDA VSS sg13g2_nor2_1
XS3 S3 P3 C3N VDDA VSS sg13g2_xnor2_1
XC3 C4 R3 C3N N3 VDDA VSS sg13g2_o21ai_1
XP4 P4 AN4 BN4 VDDA VSS sg13g2_xor2_1
XN4 N4 AN4 BN4 VDDA VSS sg13g2_nand2_1
XR4 R4 AN4 BN4 VDDA VSS sg13g2_nor2_1
XS4 S4 P4 C4 VDDA VSS sg13g2_xor2_1
XC4 C5N N4 C4 R4 VDDA VSS sg13g2_a21oi_1
XP5 P5 A5 B5 VDDA VSS sg13g2_xor2_1
XN5 N5 A5 B5 VDDA VSS sg13g2_nand2_1
XR5 R5 A5 B5 VDDA VSS sg13g2_nor2_1
XS5 S5 P5 C5N VDDA VSS sg13g2_xnor2_1
XC5 C6 R5 C5N N5 VDDA VSS sg13g2_o21ai_1
XP6 P6 AN6 BN6 VDDA VSS sg13g2_xor2_1
XN6 N6 AN6 BN6 VDDA VSS sg13g2_nand2_1
XR6 R6 AN6 BN6 VDDA VSS sg13g2_nor2_1
XS6 S6 P6 C6 VDDA VSS sg13g2_xor2_1
XC6 C7N N6 C6 R6 VDDA VSS sg13g2_a21oi_1
XP7 P7 A7 B7 VDDA VSS sg13g2_xor2_1
XN7 N7 A7 B7 VDDA VSS sg13g2_nand2_1
XR7 R7 A7 B7 VDDA VSS sg13g2_nor2_1
XS7 S7 P7 C7N VDDA VSS sg13g2_xnor2_1
XC7 CO R7 C7N N7 VDDA VSS sg13g2_o21ai_1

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
  wrdata add8.data v(CI) v(C1N) v(C2) v(C3N) v(C4) v(C5N) v(C6) v(C7N) v(CO) v(S0) v(S1) v(S2) v(S3) v(S4) v(S5) v(S6) v(S7) i(VDDA)
.endc
.end
