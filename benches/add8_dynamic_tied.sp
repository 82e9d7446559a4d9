* Eight-bit dynamic ripple bench: DML Type A, KSA tied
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
VKA CKA 0 PWL( 0 0 2.000n 0 2.020n {vdd} 5.000n {vdd} 5.020n 0 6.000n 0 6.020n {vdd} 9.000n {vdd}
+ 9.020n 0 10.000n 0 10.020n {vdd} 13.000n {vdd} 13.020n 0 14.000n 0 14.020n {vdd} 17.000n {vdd}
+ 17.020n 0 18.000n 0 18.020n {vdd} 21.000n {vdd} 21.020n 0 22.000n 0 22.020n {vdd} 25.000n {vdd}
+ 25.020n 0 26.000n 0 26.020n {vdd} 29.000n {vdd} 29.020n 0 30.000n 0 30.020n {vdd} 33.000n {vdd}
+ 33.020n 0 34.000n 0 34.020n {vdd} 37.000n {vdd} 37.020n 0 38.000n 0 38.020n {vdd} 41.000n {vdd}
+ 41.020n 0 42.000n 0 42.020n {vdd} 45.000n {vdd} 45.020n 0 46.000n 0 46.020n {vdd} 49.000n {vdd}
+ 49.020n 0 50.000n 0 50.020n {vdd} 53.000n {vdd} 53.020n 0 54.000n 0 54.020n {vdd} 57.000n {vdd}
+ 57.020n 0 58.000n 0 58.020n {vdd} 61.000n {vdd} 61.020n 0 62.000n 0 62.020n {vdd} 65.000n {vdd}
+ 65.020n 0 66.000n 0 66.020n {vdd} 69.000n {vdd} 69.020n 0 70.000n 0 70.020n {vdd} 73.000n {vdd}
+ 73.020n 0 74.000n 0 74.020n {vdd} 77.000n {vdd} 77.020n 0 78.000n 0 78.020n {vdd} 81.000n {vdd}
+ 81.020n 0 82.000n 0 82.020n {vdd} 85.000n {vdd} 85.020n 0 86.000n 0 86.020n {vdd} 89.000n {vdd}
+ 89.020n 0 90.000n 0 90.020n {vdd} 93.000n {vdd} 93.020n 0 94.000n 0 94.020n {vdd} 97.000n {vdd}
+ 97.020n 0 98.000n 0 98.020n {vdd} 101.000n {vdd} 101.020n 0 102.000n 0 102.020n {vdd} 105.000n {vdd}
+ 105.020n 0 106.000n 0 106.020n {vdd} 109.000n {vdd} 109.020n 0 110.000n 0 110.020n {vdd} 113.000n {vdd}
+ 113.020n 0 114.000n 0 114.020n {vdd} 117.000n {vdd} 117.020n 0 118.000n 0 118.020n {vdd} 121.000n {vdd}
+ 121.020n 0 122.000n 0 122.020n {vdd} 125.000n {vdd} 125.020n 0 126.000n 0 126.020n {vdd} 129.000n {vdd}
+ 129.020n 0 130.000n 0 130.020n {vdd} 133.000n {vdd} 133.020n 0 134.000n 0 134.020n {vdd} 137.000n {vdd}
+ 137.020n 0 138.000n 0 138.020n {vdd} 141.000n {vdd} 141.020n 0 142.000n 0 142.020n {vdd} 145.000n {vdd}
+ 145.020n 0 146.000n 0 146.020n {vdd} 149.000n {vdd} 149.020n 0 150.000n 0 150.020n {vdd} 153.000n {vdd}
+ 153.020n 0 154.000n 0 154.020n {vdd} 157.000n {vdd} 157.020n 0 158.000n 0 158.020n {vdd} 161.000n {vdd}
+ 161.020n 0 162.000n 0 162.020n {vdd} 165.000n {vdd} 165.020n 0 166.000n 0 166.020n {vdd} 169.000n {vdd}
+ 169.020n 0 170.000n 0 170.020n {vdd} 173.000n {vdd} 173.020n 0 174.000n 0 174.020n {vdd} 177.000n {vdd}
+ 177.020n 0 178.000n 0 178.020n {vdd} 181.000n {vdd} 181.020n 0 182.000n 0 182.020n {vdd} 185.000n {vdd}
+ 185.020n 0 186.000n 0 186.020n {vdd} 189.000n {vdd} 189.020n 0 190.000n 0 190.020n {vdd} 193.000n {vdd}
+ 193.020n 0 194.000n 0 194.020n {vdd} 197.000n {vdd} 197.020n 0 199.000n 0 199.020n {vdd} )

* Place the conditioned array on its own supply and clock drivers
VDD_conditioned VDD_conditioned 0 {vdd}
VCK_conditioned VCK_conditioned 0 {vdd}
XKA_conditioned conditioned_KA CKA VCK_conditioned VSS sg13g2_buf_4
VGT_conditioned VGT_conditioned 0 {vdd}
XCI_conditioned conditioned_CI RCI conditioned_KA VCK_conditioned VSS sg13g2_and2_1
XGconditioned_A0 conditioned_A0 RA0 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B0 conditioned_B0 RB0 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A1 conditioned_A1 RA1 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B1 conditioned_B1 RB1 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A2 conditioned_A2 RA2 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B2 conditioned_B2 RB2 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A3 conditioned_A3 RA3 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B3 conditioned_B3 RB3 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A4 conditioned_A4 RA4 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B4 conditioned_B4 RB4 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A5 conditioned_A5 RA5 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B5 conditioned_B5 RB5 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A6 conditioned_A6 RA6 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B6 conditioned_B6 RB6 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_A7 conditioned_A7 RA7 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
XGconditioned_B7 conditioned_B7 RB7 conditioned_KA VGT_conditioned VSS sg13g2_and2_1
Xconditioned conditioned_A0 conditioned_A1 conditioned_A2 conditioned_A3 conditioned_A4 conditioned_A5 conditioned_A6 conditioned_A7 conditioned_B0 conditioned_B1 conditioned_B2 conditioned_B3 conditioned_B4 conditioned_B5 conditioned_B6 conditioned_B7 conditioned_CI conditioned_S0 conditioned_S1 conditioned_S2 conditioned_S3 conditioned_S4 conditioned_S5 conditioned_S6 conditioned_S7 conditioned_CO conditioned_KA conditioned_KA VDD_conditioned VSS icc_add8_dmla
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
XKA_held held_KA CKA VCK_held VSS sg13g2_buf_4
XCI_held held_CI RCI held_KA VCK_held VSS sg13g2_and2_1
Xheld RA0 RA1 RA2 RA3 RA4 RA5 RA6 RA7 RB0 RB1 RB2 RB3 RB4 RB5 RB6 RB7 held_CI held_S0 held_S1 held_S2 held_S3 held_S4 held_S5 held_S6 held_S7 held_CO held_KA held_KA VDD_held VSS icc_add8_dmla
CLheld_S0 held_S0 0 5f
CLheld_S1 held_S1 0 5f
CLheld_S2 held_S2 0 5f
CLheld_S3 held_S3 0 5f
CLheld_S4 held_S4 0 5f
CLheld_S5 held_S5 0 5f
CLheld_S6 held_S6 0 5f
CLheld_S7 held_S7 0 5f
CLheld_CO held_CO 0 5f

.tran 1p 259.100n 0 0.010n

.control
  set num_threads = 1
  run
  set wr_singlescale
  set wr_vecnames
  option numdgt = 9
  wrdata add8.data v(conditioned_KA) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned) v(held_KA) v(held_CI) v(xheld.C1) v(xheld.C2) v(xheld.C3) v(xheld.C4) v(xheld.C5) v(xheld.C6) v(xheld.C7) v(held_S0) v(held_S1) v(held_S2) v(held_S3) v(held_S4) v(held_S5) v(held_S6) v(held_S7) v(held_CO) i(VDD_held) i(VCK_held)
.endc
.end
