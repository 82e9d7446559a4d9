* Eight-bit dynamic ripple bench: DML Type B, KSB delayed
* Written by benches/add8_dynamic.tcl from tests/cases/add8_vectors.txt; run make benches.

VDRV VDRV 0 {vdd}
VSS VSS 0 0

* Drive the raw inputs
VA0 DRA0 0 PWL( 0 {vdd} 5.000n {vdd} 5.020n 0 9.000n 0 9.020n {vdd} 13.000n {vdd} 13.020n 0
+ 25.000n 0 25.020n {vdd} 49.000n {vdd} 49.020n 0 53.000n 0 53.020n {vdd} 57.000n {vdd} 57.020n 0
+ 65.000n 0 65.020n {vdd} 69.000n {vdd} 69.020n 0 73.000n 0 73.020n {vdd} 85.000n {vdd} 85.020n 0
+ 97.000n 0 97.020n {vdd} 101.000n {vdd} 101.020n 0 105.000n 0 105.020n {vdd} 109.000n {vdd}
+ 109.020n 0 113.000n 0 113.020n {vdd} 129.000n {vdd} 129.020n 0 141.000n 0 141.020n {vdd} 145.000n {vdd}
+ 145.020n 0 153.000n 0 153.020n {vdd} 165.000n {vdd} 165.020n 0 185.000n 0 185.020n {vdd} 189.000n {vdd}
+ 189.020n 0 217.000n 0 217.020n {vdd} 253.000n {vdd} 253.020n 0 )
XDA0 RA0 DRA0 VDRV VSS sg13g2_inv_1
VB0 DRB0 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 41.000n {vdd} 41.020n 0
+ 53.000n 0 53.020n {vdd} 61.000n {vdd} 61.020n 0 65.000n 0 65.020n {vdd} 73.000n {vdd} 73.020n 0
+ 89.000n 0 89.020n {vdd} 93.000n {vdd} 93.020n 0 97.000n 0 97.020n {vdd} 101.000n {vdd} 101.020n 0
+ 125.000n 0 125.020n {vdd} 137.000n {vdd} 137.020n 0 141.000n 0 141.020n {vdd} 153.000n {vdd}
+ 153.020n 0 157.000n 0 157.020n {vdd} 161.000n {vdd} 161.020n 0 165.000n 0 165.020n {vdd} 173.000n {vdd}
+ 173.020n 0 181.000n 0 181.020n {vdd} 185.000n {vdd} 185.020n 0 189.000n 0 189.020n {vdd} 217.000n {vdd}
+ 217.020n 0 235.000n 0 235.020n {vdd} 241.000n {vdd} 241.020n 0 )
XDB0 RB0 DRB0 VDRV VSS sg13g2_inv_1
VA1 DRA1 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 37.000n {vdd} 37.020n 0
+ 41.000n 0 41.020n {vdd} 45.000n {vdd} 45.020n 0 49.000n 0 49.020n {vdd} 69.000n {vdd} 69.020n 0
+ 77.000n 0 77.020n {vdd} 89.000n {vdd} 89.020n 0 97.000n 0 97.020n {vdd} 101.000n {vdd} 101.020n 0
+ 105.000n 0 105.020n {vdd} 109.000n {vdd} 109.020n 0 125.000n 0 125.020n {vdd} 137.000n {vdd}
+ 137.020n 0 141.000n 0 141.020n {vdd} 149.000n {vdd} 149.020n 0 161.000n 0 161.020n {vdd} 169.000n {vdd}
+ 169.020n 0 173.000n 0 173.020n {vdd} 177.000n {vdd} 177.020n 0 181.000n 0 181.020n {vdd} 185.000n {vdd}
+ 185.020n 0 189.000n 0 189.020n {vdd} 193.000n {vdd} 193.020n 0 217.000n 0 217.020n {vdd} 235.000n {vdd}
+ 235.020n 0 241.000n 0 241.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd} )
XDA1 RA1 DRA1 VDRV VSS sg13g2_inv_1
VB1 DRB1 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 45.000n {vdd} 45.020n 0
+ 49.000n 0 49.020n {vdd} 57.000n {vdd} 57.020n 0 61.000n 0 61.020n {vdd} 69.000n {vdd} 69.020n 0
+ 73.000n 0 73.020n {vdd} 77.000n {vdd} 77.020n 0 93.000n 0 93.020n {vdd} 121.000n {vdd} 121.020n 0
+ 125.000n 0 125.020n {vdd} 129.000n {vdd} 129.020n 0 133.000n 0 133.020n {vdd} 137.000n {vdd}
+ 137.020n 0 141.000n 0 141.020n {vdd} 145.000n {vdd} 145.020n 0 169.000n 0 169.020n {vdd} 173.000n {vdd}
+ 173.020n 0 177.000n 0 177.020n {vdd} 181.000n {vdd} 181.020n 0 185.000n 0 185.020n {vdd} 217.000n {vdd}
+ 217.020n 0 235.000n 0 235.020n {vdd} 247.000n {vdd} 247.020n 0 253.000n 0 253.020n {vdd} )
XDB1 RB1 DRB1 VDRV VSS sg13g2_inv_1
VA2 DRA2 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 45.000n {vdd} 45.020n 0
+ 53.000n 0 53.020n {vdd} 57.000n {vdd} 57.020n 0 61.000n 0 61.020n {vdd} 65.000n {vdd} 65.020n 0
+ 73.000n 0 73.020n {vdd} 77.000n {vdd} 77.020n 0 81.000n 0 81.020n {vdd} 85.000n {vdd} 85.020n 0
+ 97.000n 0 97.020n {vdd} 105.000n {vdd} 105.020n 0 109.000n 0 109.020n {vdd} 113.000n {vdd}
+ 113.020n 0 117.000n 0 117.020n {vdd} 121.000n {vdd} 121.020n 0 137.000n 0 137.020n {vdd} 165.000n {vdd}
+ 165.020n 0 177.000n 0 177.020n {vdd} 197.000n {vdd} 197.020n 0 217.000n 0 217.020n {vdd} 247.000n {vdd}
+ 247.020n 0 )
XDA2 RA2 DRA2 VDRV VSS sg13g2_inv_1
VB2 DRB2 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 65.000n {vdd} 65.020n 0
+ 73.000n 0 73.020n {vdd} 81.000n {vdd} 81.020n 0 85.000n 0 85.020n {vdd} 93.000n {vdd} 93.020n 0
+ 101.000n 0 101.020n {vdd} 109.000n {vdd} 109.020n 0 121.000n 0 121.020n {vdd} 125.000n {vdd}
+ 125.020n 0 129.000n 0 129.020n {vdd} 133.000n {vdd} 133.020n 0 141.000n 0 141.020n {vdd} 149.000n {vdd}
+ 149.020n 0 153.000n 0 153.020n {vdd} 165.000n {vdd} 165.020n 0 169.000n 0 169.020n {vdd} 173.000n {vdd}
+ 173.020n 0 177.000n 0 177.020n {vdd} 181.000n {vdd} 181.020n 0 189.000n 0 189.020n {vdd} 217.000n {vdd}
+ 217.020n 0 235.000n 0 235.020n {vdd} )
XDB2 RB2 DRB2 VDRV VSS sg13g2_inv_1
VA3 DRA3 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 37.000n {vdd} 37.020n 0
+ 41.000n 0 41.020n {vdd} 61.000n {vdd} 61.020n 0 73.000n 0 73.020n {vdd} 77.000n {vdd} 77.020n 0
+ 81.000n 0 81.020n {vdd} 85.000n {vdd} 85.020n 0 105.000n 0 105.020n {vdd} 109.000n {vdd} 109.020n 0
+ 117.000n 0 117.020n {vdd} 129.000n {vdd} 129.020n 0 137.000n 0 137.020n {vdd} 145.000n {vdd}
+ 145.020n 0 149.000n 0 149.020n {vdd} 157.000n {vdd} 157.020n 0 161.000n 0 161.020n {vdd} 165.000n {vdd}
+ 165.020n 0 169.000n 0 169.020n {vdd} 185.000n {vdd} 185.020n 0 189.000n 0 189.020n {vdd} 197.000n {vdd}
+ 197.020n 0 217.000n 0 217.020n {vdd} 235.000n {vdd} 235.020n 0 241.000n 0 241.020n {vdd} )
XDA3 RA3 DRA3 VDRV VSS sg13g2_inv_1
VB3 DRB3 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 53.000n {vdd} 53.020n 0
+ 65.000n 0 65.020n {vdd} 73.000n {vdd} 73.020n 0 77.000n 0 77.020n {vdd} 81.000n {vdd} 81.020n 0
+ 93.000n 0 93.020n {vdd} 109.000n {vdd} 109.020n 0 121.000n 0 121.020n {vdd} 129.000n {vdd}
+ 129.020n 0 133.000n 0 133.020n {vdd} 141.000n {vdd} 141.020n 0 173.000n 0 173.020n {vdd} 181.000n {vdd}
+ 181.020n 0 185.000n 0 185.020n {vdd} 189.000n {vdd} 189.020n 0 197.000n 0 197.020n {vdd} 217.000n {vdd}
+ 217.020n 0 235.000n 0 235.020n {vdd} )
XDB3 RB3 DRB3 VDRV VSS sg13g2_inv_1
VA4 DRA4 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 45.000n {vdd} 45.020n 0
+ 49.000n 0 49.020n {vdd} 53.000n {vdd} 53.020n 0 57.000n 0 57.020n {vdd} 69.000n {vdd} 69.020n 0
+ 81.000n 0 81.020n {vdd} 85.000n {vdd} 85.020n 0 93.000n 0 93.020n {vdd} 97.000n {vdd} 97.020n 0
+ 101.000n 0 101.020n {vdd} 113.000n {vdd} 113.020n 0 121.000n 0 121.020n {vdd} 129.000n {vdd}
+ 129.020n 0 141.000n 0 141.020n {vdd} 145.000n {vdd} 145.020n 0 149.000n 0 149.020n {vdd} 153.000n {vdd}
+ 153.020n 0 161.000n 0 161.020n {vdd} 169.000n {vdd} 169.020n 0 173.000n 0 173.020n {vdd} 181.000n {vdd}
+ 181.020n 0 193.000n 0 193.020n {vdd} 197.000n {vdd} 197.020n 0 217.000n 0 217.020n {vdd} 247.000n {vdd}
+ 247.020n 0 253.000n 0 253.020n {vdd} )
XDA4 RA4 DRA4 VDRV VSS sg13g2_inv_1
VB4 DRB4 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 45.000n {vdd} 45.020n 0
+ 49.000n 0 49.020n {vdd} 61.000n {vdd} 61.020n 0 93.000n 0 93.020n {vdd} 97.000n {vdd} 97.020n 0
+ 101.000n 0 101.020n {vdd} 113.000n {vdd} 113.020n 0 133.000n 0 133.020n {vdd} 149.000n {vdd}
+ 149.020n 0 153.000n 0 153.020n {vdd} 165.000n {vdd} 165.020n 0 169.000n 0 169.020n {vdd} 193.000n {vdd}
+ 193.020n 0 197.000n 0 197.020n {vdd} 217.000n {vdd} 217.020n 0 235.000n 0 235.020n {vdd} 247.000n {vdd}
+ 247.020n 0 253.000n 0 253.020n {vdd} )
XDB4 RB4 DRB4 VDRV VSS sg13g2_inv_1
VA5 DRA5 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 37.000n {vdd} 37.020n 0
+ 49.000n 0 49.020n {vdd} 69.000n {vdd} 69.020n 0 77.000n 0 77.020n {vdd} 89.000n {vdd} 89.020n 0
+ 93.000n 0 93.020n {vdd} 101.000n {vdd} 101.020n 0 105.000n 0 105.020n {vdd} 109.000n {vdd}
+ 109.020n 0 113.000n 0 113.020n {vdd} 121.000n {vdd} 121.020n 0 125.000n 0 125.020n {vdd} 137.000n {vdd}
+ 137.020n 0 145.000n 0 145.020n {vdd} 153.000n {vdd} 153.020n 0 157.000n 0 157.020n {vdd} 165.000n {vdd}
+ 165.020n 0 173.000n 0 173.020n {vdd} 177.000n {vdd} 177.020n 0 189.000n 0 189.020n {vdd} 193.000n {vdd}
+ 193.020n 0 217.000n 0 217.020n {vdd} 235.000n {vdd} 235.020n 0 253.000n 0 253.020n {vdd} )
XDA5 RA5 DRA5 VDRV VSS sg13g2_inv_1
VB5 DRB5 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 37.000n 0 37.020n {vdd} 45.000n {vdd} 45.020n 0
+ 53.000n 0 53.020n {vdd} 61.000n {vdd} 61.020n 0 69.000n 0 69.020n {vdd} 73.000n {vdd} 73.020n 0
+ 81.000n 0 81.020n {vdd} 85.000n {vdd} 85.020n 0 89.000n 0 89.020n {vdd} 97.000n {vdd} 97.020n 0
+ 105.000n 0 105.020n {vdd} 109.000n {vdd} 109.020n 0 121.000n 0 121.020n {vdd} 141.000n {vdd}
+ 141.020n 0 149.000n 0 149.020n {vdd} 153.000n {vdd} 153.020n 0 165.000n 0 165.020n {vdd} 169.000n {vdd}
+ 169.020n 0 173.000n 0 173.020n {vdd} 177.000n {vdd} 177.020n 0 185.000n 0 185.020n {vdd} 189.000n {vdd}
+ 189.020n 0 197.000n 0 197.020n {vdd} 217.000n {vdd} 217.020n 0 235.000n 0 235.020n {vdd} 247.000n {vdd}
+ 247.020n 0 )
XDB5 RB5 DRB5 VDRV VSS sg13g2_inv_1
VA6 DRA6 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 37.000n {vdd} 37.020n 0
+ 53.000n 0 53.020n {vdd} 57.000n {vdd} 57.020n 0 65.000n 0 65.020n {vdd} 77.000n {vdd} 77.020n 0
+ 81.000n 0 81.020n {vdd} 89.000n {vdd} 89.020n 0 93.000n 0 93.020n {vdd} 101.000n {vdd} 101.020n 0
+ 113.000n 0 113.020n {vdd} 117.000n {vdd} 117.020n 0 129.000n 0 129.020n {vdd} 133.000n {vdd}
+ 133.020n 0 141.000n 0 141.020n {vdd} 149.000n {vdd} 149.020n 0 153.000n 0 153.020n {vdd} 157.000n {vdd}
+ 157.020n 0 161.000n 0 161.020n {vdd} 165.000n {vdd} 165.020n 0 173.000n 0 173.020n {vdd} 177.000n {vdd}
+ 177.020n 0 181.000n 0 181.020n {vdd} 193.000n {vdd} 193.020n 0 217.000n 0 217.020n {vdd} 235.000n {vdd}
+ 235.020n 0 )
XDA6 RA6 DRA6 VDRV VSS sg13g2_inv_1
VB6 DRB6 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 49.000n 0 49.020n {vdd} 61.000n {vdd} 61.020n 0
+ 77.000n 0 77.020n {vdd} 81.000n {vdd} 81.020n 0 85.000n 0 85.020n {vdd} 89.000n {vdd} 89.020n 0
+ 93.000n 0 93.020n {vdd} 101.000n {vdd} 101.020n 0 109.000n 0 109.020n {vdd} 117.000n {vdd}
+ 117.020n 0 121.000n 0 121.020n {vdd} 137.000n {vdd} 137.020n 0 149.000n 0 149.020n {vdd} 153.000n {vdd}
+ 153.020n 0 161.000n 0 161.020n {vdd} 165.000n {vdd} 165.020n 0 173.000n 0 173.020n {vdd} 177.000n {vdd}
+ 177.020n 0 181.000n 0 181.020n {vdd} 193.000n {vdd} 193.020n 0 197.000n 0 197.020n {vdd} 217.000n {vdd}
+ 217.020n 0 253.000n 0 253.020n {vdd} )
XDB6 RB6 DRB6 VDRV VSS sg13g2_inv_1
VA7 DRA7 0 PWL( 0 {vdd} 13.000n {vdd} 13.020n 0 25.000n 0 25.020n {vdd} 37.000n {vdd} 37.020n 0
+ 45.000n 0 45.020n {vdd} 49.000n {vdd} 49.020n 0 53.000n 0 53.020n {vdd} 81.000n {vdd} 81.020n 0
+ 85.000n 0 85.020n {vdd} 93.000n {vdd} 93.020n 0 97.000n 0 97.020n {vdd} 101.000n {vdd} 101.020n 0
+ 105.000n 0 105.020n {vdd} 125.000n {vdd} 125.020n 0 129.000n 0 129.020n {vdd} 133.000n {vdd}
+ 133.020n 0 141.000n 0 141.020n {vdd} 145.000n {vdd} 145.020n 0 149.000n 0 149.020n {vdd} 157.000n {vdd}
+ 157.020n 0 165.000n 0 165.020n {vdd} 185.000n {vdd} 185.020n 0 189.000n 0 189.020n {vdd} 197.000n {vdd}
+ 197.020n 0 217.000n 0 217.020n {vdd} 235.000n {vdd} 235.020n 0 247.000n 0 247.020n {vdd} 253.000n {vdd}
+ 253.020n 0 )
XDA7 RA7 DRA7 VDRV VSS sg13g2_inv_1
VB7 DRB7 0 PWL( 0 {vdd} 25.000n {vdd} 25.020n 0 49.000n 0 49.020n {vdd} 53.000n {vdd} 53.020n 0
+ 73.000n 0 73.020n {vdd} 77.000n {vdd} 77.020n 0 81.000n 0 81.020n {vdd} 85.000n {vdd} 85.020n 0
+ 101.000n 0 101.020n {vdd} 105.000n {vdd} 105.020n 0 109.000n 0 109.020n {vdd} 113.000n {vdd}
+ 113.020n 0 117.000n 0 117.020n {vdd} 125.000n {vdd} 125.020n 0 137.000n 0 137.020n {vdd} 149.000n {vdd}
+ 149.020n 0 157.000n 0 157.020n {vdd} 161.000n {vdd} 161.020n 0 165.000n 0 165.020n {vdd} 169.000n {vdd}
+ 169.020n 0 177.000n 0 177.020n {vdd} 185.000n {vdd} 185.020n 0 197.000n 0 197.020n {vdd} 217.000n {vdd}
+ 217.020n 0 253.000n 0 253.020n {vdd} )
XDB7 RB7 DRB7 VDRV VSS sg13g2_inv_1
VCI DRCI 0 PWL( 0 {vdd} 17.000n {vdd} 17.020n 0 21.000n 0 21.020n {vdd} 29.000n {vdd} 29.020n 0
+ 33.000n 0 33.020n {vdd} 37.000n {vdd} 37.020n 0 41.000n 0 41.020n {vdd} 57.000n {vdd} 57.020n 0
+ 61.000n 0 61.020n {vdd} 65.000n {vdd} 65.020n 0 69.000n 0 69.020n {vdd} 81.000n {vdd} 81.020n 0
+ 89.000n 0 89.020n {vdd} 93.000n {vdd} 93.020n 0 97.000n 0 97.020n {vdd} 105.000n {vdd} 105.020n 0
+ 109.000n 0 109.020n {vdd} 113.000n {vdd} 113.020n 0 121.000n 0 121.020n {vdd} 125.000n {vdd}
+ 125.020n 0 129.000n 0 129.020n {vdd} 133.000n {vdd} 133.020n 0 137.000n 0 137.020n {vdd} 141.000n {vdd}
+ 141.020n 0 145.000n 0 145.020n {vdd} 153.000n {vdd} 153.020n 0 197.000n 0 197.020n {vdd} 205.000n {vdd}
+ 205.020n 0 211.000n 0 211.020n {vdd} 223.000n {vdd} 223.020n 0 229.000n 0 229.020n {vdd} 235.000n {vdd}
+ 235.020n 0 241.000n 0 241.020n {vdd} )
XDCI RCI DRCI VDRV VSS sg13g2_inv_1

* Drive the raw clocks
VKB CKB 0 PWL( 0 {vdd} 2.000n {vdd} 2.020n 0 5.000n 0 5.020n {vdd} 6.000n {vdd} 6.020n 0 9.000n 0
+ 9.020n {vdd} 10.000n {vdd} 10.020n 0 13.000n 0 13.020n {vdd} 14.000n {vdd} 14.020n 0 17.000n 0
+ 17.020n {vdd} 18.000n {vdd} 18.020n 0 21.000n 0 21.020n {vdd} 22.000n {vdd} 22.020n 0 25.000n 0
+ 25.020n {vdd} 26.000n {vdd} 26.020n 0 29.000n 0 29.020n {vdd} 30.000n {vdd} 30.020n 0 33.000n 0
+ 33.020n {vdd} 34.000n {vdd} 34.020n 0 37.000n 0 37.020n {vdd} 38.000n {vdd} 38.020n 0 41.000n 0
+ 41.020n {vdd} 42.000n {vdd} 42.020n 0 45.000n 0 45.020n {vdd} 46.000n {vdd} 46.020n 0 49.000n 0
+ 49.020n {vdd} 50.000n {vdd} 50.020n 0 53.000n 0 53.020n {vdd} 54.000n {vdd} 54.020n 0 57.000n 0
+ 57.020n {vdd} 58.000n {vdd} 58.020n 0 61.000n 0 61.020n {vdd} 62.000n {vdd} 62.020n 0 65.000n 0
+ 65.020n {vdd} 66.000n {vdd} 66.020n 0 69.000n 0 69.020n {vdd} 70.000n {vdd} 70.020n 0 73.000n 0
+ 73.020n {vdd} 74.000n {vdd} 74.020n 0 77.000n 0 77.020n {vdd} 78.000n {vdd} 78.020n 0 81.000n 0
+ 81.020n {vdd} 82.000n {vdd} 82.020n 0 85.000n 0 85.020n {vdd} 86.000n {vdd} 86.020n 0 89.000n 0
+ 89.020n {vdd} 90.000n {vdd} 90.020n 0 93.000n 0 93.020n {vdd} 94.000n {vdd} 94.020n 0 97.000n 0
+ 97.020n {vdd} 98.000n {vdd} 98.020n 0 101.000n 0 101.020n {vdd} 102.000n {vdd} 102.020n 0
+ 105.000n 0 105.020n {vdd} 106.000n {vdd} 106.020n 0 109.000n 0 109.020n {vdd} 110.000n {vdd}
+ 110.020n 0 113.000n 0 113.020n {vdd} 114.000n {vdd} 114.020n 0 117.000n 0 117.020n {vdd} 118.000n {vdd}
+ 118.020n 0 121.000n 0 121.020n {vdd} 122.000n {vdd} 122.020n 0 125.000n 0 125.020n {vdd} 126.000n {vdd}
+ 126.020n 0 129.000n 0 129.020n {vdd} 130.000n {vdd} 130.020n 0 133.000n 0 133.020n {vdd} 134.000n {vdd}
+ 134.020n 0 137.000n 0 137.020n {vdd} 138.000n {vdd} 138.020n 0 141.000n 0 141.020n {vdd} 142.000n {vdd}
+ 142.020n 0 145.000n 0 145.020n {vdd} 146.000n {vdd} 146.020n 0 149.000n 0 149.020n {vdd} 150.000n {vdd}
+ 150.020n 0 153.000n 0 153.020n {vdd} 154.000n {vdd} 154.020n 0 157.000n 0 157.020n {vdd} 158.000n {vdd}
+ 158.020n 0 161.000n 0 161.020n {vdd} 162.000n {vdd} 162.020n 0 165.000n 0 165.020n {vdd} 166.000n {vdd}
+ 166.020n 0 169.000n 0 169.020n {vdd} 170.000n {vdd} 170.020n 0 173.000n 0 173.020n {vdd} 174.000n {vdd}
+ 174.020n 0 177.000n 0 177.020n {vdd} 178.000n {vdd} 178.020n 0 181.000n 0 181.020n {vdd} 182.000n {vdd}
+ 182.020n 0 185.000n 0 185.020n {vdd} 186.000n {vdd} 186.020n 0 189.000n 0 189.020n {vdd} 190.000n {vdd}
+ 190.020n 0 193.000n 0 193.020n {vdd} 194.000n {vdd} 194.020n 0 197.000n 0 197.020n {vdd} 199.000n {vdd}
+ 199.020n 0 )
VKSB CKS 0 PWL( 0 {vdd} 4.000n {vdd} 4.020n 0 5.000n 0 5.020n {vdd} 8.000n {vdd} 8.020n 0 9.000n 0
+ 9.020n {vdd} 12.000n {vdd} 12.020n 0 13.000n 0 13.020n {vdd} 16.000n {vdd} 16.020n 0 17.000n 0
+ 17.020n {vdd} 20.000n {vdd} 20.020n 0 21.000n 0 21.020n {vdd} 24.000n {vdd} 24.020n 0 25.000n 0
+ 25.020n {vdd} 28.000n {vdd} 28.020n 0 29.000n 0 29.020n {vdd} 32.000n {vdd} 32.020n 0 33.000n 0
+ 33.020n {vdd} 36.000n {vdd} 36.020n 0 37.000n 0 37.020n {vdd} 40.000n {vdd} 40.020n 0 41.000n 0
+ 41.020n {vdd} 44.000n {vdd} 44.020n 0 45.000n 0 45.020n {vdd} 48.000n {vdd} 48.020n 0 49.000n 0
+ 49.020n {vdd} 52.000n {vdd} 52.020n 0 53.000n 0 53.020n {vdd} 56.000n {vdd} 56.020n 0 57.000n 0
+ 57.020n {vdd} 60.000n {vdd} 60.020n 0 61.000n 0 61.020n {vdd} 64.000n {vdd} 64.020n 0 65.000n 0
+ 65.020n {vdd} 68.000n {vdd} 68.020n 0 69.000n 0 69.020n {vdd} 72.000n {vdd} 72.020n 0 73.000n 0
+ 73.020n {vdd} 76.000n {vdd} 76.020n 0 77.000n 0 77.020n {vdd} 80.000n {vdd} 80.020n 0 81.000n 0
+ 81.020n {vdd} 84.000n {vdd} 84.020n 0 85.000n 0 85.020n {vdd} 88.000n {vdd} 88.020n 0 89.000n 0
+ 89.020n {vdd} 92.000n {vdd} 92.020n 0 93.000n 0 93.020n {vdd} 96.000n {vdd} 96.020n 0 97.000n 0
+ 97.020n {vdd} 100.000n {vdd} 100.020n 0 101.000n 0 101.020n {vdd} 104.000n {vdd} 104.020n 0
+ 105.000n 0 105.020n {vdd} 108.000n {vdd} 108.020n 0 109.000n 0 109.020n {vdd} 112.000n {vdd}
+ 112.020n 0 113.000n 0 113.020n {vdd} 116.000n {vdd} 116.020n 0 117.000n 0 117.020n {vdd} 120.000n {vdd}
+ 120.020n 0 121.000n 0 121.020n {vdd} 124.000n {vdd} 124.020n 0 125.000n 0 125.020n {vdd} 128.000n {vdd}
+ 128.020n 0 129.000n 0 129.020n {vdd} 132.000n {vdd} 132.020n 0 133.000n 0 133.020n {vdd} 136.000n {vdd}
+ 136.020n 0 137.000n 0 137.020n {vdd} 140.000n {vdd} 140.020n 0 141.000n 0 141.020n {vdd} 144.000n {vdd}
+ 144.020n 0 145.000n 0 145.020n {vdd} 148.000n {vdd} 148.020n 0 149.000n 0 149.020n {vdd} 152.000n {vdd}
+ 152.020n 0 153.000n 0 153.020n {vdd} 156.000n {vdd} 156.020n 0 157.000n 0 157.020n {vdd} 160.000n {vdd}
+ 160.020n 0 161.000n 0 161.020n {vdd} 164.000n {vdd} 164.020n 0 165.000n 0 165.020n {vdd} 168.000n {vdd}
+ 168.020n 0 169.000n 0 169.020n {vdd} 172.000n {vdd} 172.020n 0 173.000n 0 173.020n {vdd} 176.000n {vdd}
+ 176.020n 0 177.000n 0 177.020n {vdd} 180.000n {vdd} 180.020n 0 181.000n 0 181.020n {vdd} 184.000n {vdd}
+ 184.020n 0 185.000n 0 185.020n {vdd} 188.000n {vdd} 188.020n 0 189.000n 0 189.020n {vdd} 192.000n {vdd}
+ 192.020n 0 193.000n 0 193.020n {vdd} 196.000n {vdd} 196.020n 0 197.000n 0 197.020n {vdd} 199.000n {vdd}
+ 199.020n 0 )

* Place the conditioned array on its own supply and clock drivers
VDD_conditioned VDD_conditioned 0 {vdd}
VCK_conditioned VCK_conditioned 0 {vdd}
XKB_conditioned conditioned_KB CKB VCK_conditioned VSS sg13g2_buf_4
VGT_conditioned VGT_conditioned 0 {vdd}
XKSB_conditioned conditioned_KSB CKS VCK_conditioned VSS sg13g2_buf_4
XCI_conditioned conditioned_CI RCI conditioned_KB VCK_conditioned VSS sg13g2_or2_1
XGconditioned_A0 conditioned_A0 RA0 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B0 conditioned_B0 RB0 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A1 conditioned_A1 RA1 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B1 conditioned_B1 RB1 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A2 conditioned_A2 RA2 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B2 conditioned_B2 RB2 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A3 conditioned_A3 RA3 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B3 conditioned_B3 RB3 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A4 conditioned_A4 RA4 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B4 conditioned_B4 RB4 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A5 conditioned_A5 RA5 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B5 conditioned_B5 RB5 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A6 conditioned_A6 RA6 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B6 conditioned_B6 RB6 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_A7 conditioned_A7 RA7 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
XGconditioned_B7 conditioned_B7 RB7 conditioned_KB VGT_conditioned VSS sg13g2_or2_1
Xconditioned conditioned_A0 conditioned_A1 conditioned_A2 conditioned_A3 conditioned_A4 conditioned_A5 conditioned_A6 conditioned_A7 conditioned_B0 conditioned_B1 conditioned_B2 conditioned_B3 conditioned_B4 conditioned_B5 conditioned_B6 conditioned_B7 conditioned_CI conditioned_S0 conditioned_S1 conditioned_S2 conditioned_S3 conditioned_S4 conditioned_S5 conditioned_S6 conditioned_S7 conditioned_CO conditioned_KB conditioned_KSB VDD_conditioned VSS icc_add8_dmlb
CLconditioned_S0 conditioned_S0 0 5f
CLconditioned_S1 conditioned_S1 0 5f
CLconditioned_S2 conditioned_S2 0 5f
CLconditioned_S3 conditioned_S3 0 5f
CLconditioned_S4 conditioned_S4 0 5f
CLconditioned_S5 conditioned_S5 0 5f
CLconditioned_S6 conditioned_S6 0 5f
CLconditioned_S7 conditioned_S7 0 5f
CLconditioned_CO conditioned_CO 0 5f

* Place the held array on its own supply and clock drivers
VDD_held VDD_held 0 {vdd}
VCK_held VCK_held 0 {vdd}
XKB_held held_KB CKB VCK_held VSS sg13g2_buf_4
XKSB_held held_KSB CKS VCK_held VSS sg13g2_buf_4
XCI_held held_CI RCI held_KB VCK_held VSS sg13g2_or2_1
Xheld RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 held_CI held_S0 held_S1 held_S2 held_S3 held_S4 held_S5 held_S6 held_S7 held_CO held_KB held_KSB VDD_held VSS icc_add8_dmlb
CLheld_S0 held_S0 0 5f
CLheld_S1 held_S1 0 5f
CLheld_S2 held_S2 0 5f
CLheld_S3 held_S3 0 5f
CLheld_S4 held_S4 0 5f
CLheld_S5 held_S5 0 5f
CLheld_S6 held_S6 0 5f
CLheld_S7 held_S7 0 5f
CLheld_CO held_CO 0 5f

* Place the low array on its own supply and clock drivers
VDD_low VDD_low 0 {vdd}
VCK_low VCK_low 0 {vdd}
XKB_low low_KB CKB VCK_low VSS sg13g2_buf_4
VGT_low VGT_low 0 {vdd}
XKSB_low low_KSB CKS VCK_low VSS sg13g2_buf_4
XCI_low low_CI RCI low_KB VCK_low VSS sg13g2_or2_1
XKBB_low low_KBB low_KB VGT_low VSS sg13g2_inv_1
XGlow_A0 low_A0 RA0 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B0 low_B0 RB0 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A1 low_A1 RA1 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B1 low_B1 RB1 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A2 low_A2 RA2 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B2 low_B2 RB2 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A3 low_A3 RA3 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B3 low_B3 RB3 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A4 low_A4 RA4 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B4 low_B4 RB4 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A5 low_A5 RA5 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B5 low_B5 RB5 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A6 low_A6 RA6 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B6 low_B6 RB6 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_A7 low_A7 RA7 low_KBB VGT_low VSS sg13g2_and2_1
XGlow_B7 low_B7 RB7 low_KBB VGT_low VSS sg13g2_and2_1
Xlow low_A0 low_A1 low_A2 low_A3 low_A4 low_A5 low_A6 low_A7 low_B0 low_B1 low_B2 low_B3 low_B4 low_B5 low_B6 low_B7 low_CI low_S0 low_S1 low_S2 low_S3 low_S4 low_S5 low_S6 low_S7 low_CO low_KB low_KSB VDD_low VSS icc_add8_dmlb
CLlow_S0 low_S0 0 5f
CLlow_S1 low_S1 0 5f
CLlow_S2 low_S2 0 5f
CLlow_S3 low_S3 0 5f
CLlow_S4 low_S4 0 5f
CLlow_S5 low_S5 0 5f
CLlow_S6 low_S6 0 5f
CLlow_S7 low_S7 0 5f
CLlow_CO low_CO 0 5f

.tran 1p 259.100n 0 0.010n

.control
  set num_threads = 1
  run
  set wr_singlescale
  set wr_vecnames
  option numdgt = 9
  wrdata add8.data v(conditioned_KB) v(conditioned_CI) v(conditioned_KSB) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned) v(held_KB) v(held_CI) v(held_KSB) v(xheld.C1) v(xheld.C2) v(xheld.C3) v(xheld.C4) v(xheld.C5) v(xheld.C6) v(xheld.C7) v(held_S0) v(held_S1) v(held_S2) v(held_S3) v(held_S4) v(held_S5) v(held_S6) v(held_S7) v(held_CO) i(VDD_held) i(VCK_held) v(low_KB) v(low_CI) v(low_KSB) v(xlow.C1) v(xlow.C2) v(xlow.C3) v(xlow.C4) v(xlow.C5) v(xlow.C6) v(xlow.C7) v(low_S0) v(low_S1) v(low_S2) v(low_S3) v(low_S4) v(low_S5) v(low_S6) v(low_S7) v(low_CO) i(VDD_low) i(VCK_low) i(VGT_low)
.endc
.end
