* Eight-bit dynamic ripple bench: shortest period of the DML Type B array
* Written by benches/add8_dynamic.tcl from tests/cases/add8_vectors.txt; run make benches.

.param scale=1
VDRV VDRV 0 {vdd}
VSS VSS 0 0

* Drive the raw inputs
VA0 DRA0 0 PWL( 0 {vdd} {5.000n*scale+250p} {vdd} {5.000n*scale+270p} 0 {9.000n*scale+250p} 0
+ {9.000n*scale+270p} {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {49.000n*scale+250p} {vdd} {49.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {57.000n*scale+250p} {vdd} {57.000n*scale+270p} 0 {65.000n*scale+250p} 0
+ {65.000n*scale+270p} {vdd} {69.000n*scale+250p} {vdd} {69.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {113.000n*scale+250p} 0
+ {113.000n*scale+270p} {vdd} {129.000n*scale+250p} {vdd} {129.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {145.000n*scale+250p} {vdd} {145.000n*scale+270p} 0 {153.000n*scale+250p} 0
+ {153.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {185.000n*scale+250p} 0
+ {185.000n*scale+270p} {vdd} {189.000n*scale+250p} {vdd} {189.000n*scale+270p} 0 )
XDA0 RA0 DRA0 VDRV VSS sg13g2_inv_1
VB0 DRB0 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {41.000n*scale+250p} {vdd} {41.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {61.000n*scale+250p} {vdd} {61.000n*scale+270p} 0 {65.000n*scale+250p} 0
+ {65.000n*scale+270p} {vdd} {73.000n*scale+250p} {vdd} {73.000n*scale+270p} 0 {89.000n*scale+250p} 0
+ {89.000n*scale+270p} {vdd} {93.000n*scale+250p} {vdd} {93.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {125.000n*scale+250p} 0
+ {125.000n*scale+270p} {vdd} {137.000n*scale+250p} {vdd} {137.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 {157.000n*scale+250p} 0
+ {157.000n*scale+270p} {vdd} {161.000n*scale+250p} {vdd} {161.000n*scale+270p} 0 {165.000n*scale+250p} 0
+ {165.000n*scale+270p} {vdd} {173.000n*scale+250p} {vdd} {173.000n*scale+270p} 0 {181.000n*scale+250p} 0
+ {181.000n*scale+270p} {vdd} {185.000n*scale+250p} {vdd} {185.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} )
XDB0 RB0 DRB0 VDRV VSS sg13g2_inv_1
VA1 DRA1 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {41.000n*scale+250p} 0
+ {41.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {69.000n*scale+250p} {vdd} {69.000n*scale+270p} 0 {77.000n*scale+250p} 0
+ {77.000n*scale+270p} {vdd} {89.000n*scale+250p} {vdd} {89.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {125.000n*scale+250p} 0
+ {125.000n*scale+270p} {vdd} {137.000n*scale+250p} {vdd} {137.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {149.000n*scale+250p} {vdd} {149.000n*scale+270p} 0 {161.000n*scale+250p} 0
+ {161.000n*scale+270p} {vdd} {169.000n*scale+250p} {vdd} {169.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {177.000n*scale+250p} {vdd} {177.000n*scale+270p} 0 {181.000n*scale+250p} 0
+ {181.000n*scale+270p} {vdd} {185.000n*scale+250p} {vdd} {185.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} {193.000n*scale+250p} {vdd} {193.000n*scale+270p} 0 )
XDA1 RA1 DRA1 VDRV VSS sg13g2_inv_1
VB1 DRB1 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {57.000n*scale+250p} {vdd} {57.000n*scale+270p} 0 {61.000n*scale+250p} 0
+ {61.000n*scale+270p} {vdd} {69.000n*scale+250p} {vdd} {69.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {77.000n*scale+250p} {vdd} {77.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {121.000n*scale+250p} {vdd} {121.000n*scale+270p} 0 {125.000n*scale+250p} 0
+ {125.000n*scale+270p} {vdd} {129.000n*scale+250p} {vdd} {129.000n*scale+270p} 0 {133.000n*scale+250p} 0
+ {133.000n*scale+270p} {vdd} {137.000n*scale+250p} {vdd} {137.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {145.000n*scale+250p} {vdd} {145.000n*scale+270p} 0 {169.000n*scale+250p} 0
+ {169.000n*scale+270p} {vdd} {173.000n*scale+250p} {vdd} {173.000n*scale+270p} 0 {177.000n*scale+250p} 0
+ {177.000n*scale+270p} {vdd} {181.000n*scale+250p} {vdd} {181.000n*scale+270p} 0 {185.000n*scale+250p} 0
+ {185.000n*scale+270p} {vdd} )
XDB1 RB1 DRB1 VDRV VSS sg13g2_inv_1
VA2 DRA2 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {57.000n*scale+250p} {vdd} {57.000n*scale+270p} 0 {61.000n*scale+250p} 0
+ {61.000n*scale+270p} {vdd} {65.000n*scale+250p} {vdd} {65.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {77.000n*scale+250p} {vdd} {77.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {105.000n*scale+250p} {vdd} {105.000n*scale+270p} 0 {109.000n*scale+250p} 0
+ {109.000n*scale+270p} {vdd} {113.000n*scale+250p} {vdd} {113.000n*scale+270p} 0 {117.000n*scale+250p} 0
+ {117.000n*scale+270p} {vdd} {121.000n*scale+250p} {vdd} {121.000n*scale+270p} 0 {137.000n*scale+250p} 0
+ {137.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {177.000n*scale+250p} 0
+ {177.000n*scale+270p} {vdd} )
XDA2 RA2 DRA2 VDRV VSS sg13g2_inv_1
VB2 DRB2 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {65.000n*scale+250p} {vdd} {65.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {81.000n*scale+250p} {vdd} {81.000n*scale+270p} 0 {85.000n*scale+250p} 0
+ {85.000n*scale+270p} {vdd} {93.000n*scale+250p} {vdd} {93.000n*scale+270p} 0 {101.000n*scale+250p} 0
+ {101.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {125.000n*scale+250p} {vdd} {125.000n*scale+270p} 0 {129.000n*scale+250p} 0
+ {129.000n*scale+270p} {vdd} {133.000n*scale+250p} {vdd} {133.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {149.000n*scale+250p} {vdd} {149.000n*scale+270p} 0 {153.000n*scale+250p} 0
+ {153.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {169.000n*scale+250p} 0
+ {169.000n*scale+270p} {vdd} {173.000n*scale+250p} {vdd} {173.000n*scale+270p} 0 {177.000n*scale+250p} 0
+ {177.000n*scale+270p} {vdd} {181.000n*scale+250p} {vdd} {181.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} )
XDB2 RB2 DRB2 VDRV VSS sg13g2_inv_1
VA3 DRA3 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {41.000n*scale+250p} 0
+ {41.000n*scale+270p} {vdd} {61.000n*scale+250p} {vdd} {61.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {77.000n*scale+250p} {vdd} {77.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {117.000n*scale+250p} 0
+ {117.000n*scale+270p} {vdd} {129.000n*scale+250p} {vdd} {129.000n*scale+270p} 0 {137.000n*scale+250p} 0
+ {137.000n*scale+270p} {vdd} {145.000n*scale+250p} {vdd} {145.000n*scale+270p} 0 {149.000n*scale+250p} 0
+ {149.000n*scale+270p} {vdd} {157.000n*scale+250p} {vdd} {157.000n*scale+270p} 0 {161.000n*scale+250p} 0
+ {161.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {169.000n*scale+250p} 0
+ {169.000n*scale+270p} {vdd} {185.000n*scale+250p} {vdd} {185.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} )
XDA3 RA3 DRA3 VDRV VSS sg13g2_inv_1
VB3 DRB3 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {53.000n*scale+250p} {vdd} {53.000n*scale+270p} 0 {65.000n*scale+250p} 0
+ {65.000n*scale+270p} {vdd} {73.000n*scale+250p} {vdd} {73.000n*scale+270p} 0 {77.000n*scale+250p} 0
+ {77.000n*scale+270p} {vdd} {81.000n*scale+250p} {vdd} {81.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {129.000n*scale+250p} {vdd} {129.000n*scale+270p} 0 {133.000n*scale+250p} 0
+ {133.000n*scale+270p} {vdd} {141.000n*scale+250p} {vdd} {141.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {181.000n*scale+250p} {vdd} {181.000n*scale+270p} 0 {185.000n*scale+250p} 0
+ {185.000n*scale+270p} {vdd} {189.000n*scale+250p} {vdd} {189.000n*scale+270p} 0 )
XDB3 RB3 DRB3 VDRV VSS sg13g2_inv_1
VA4 DRA4 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {53.000n*scale+250p} {vdd} {53.000n*scale+270p} 0 {57.000n*scale+250p} 0
+ {57.000n*scale+270p} {vdd} {69.000n*scale+250p} {vdd} {69.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {97.000n*scale+250p} {vdd} {97.000n*scale+270p} 0 {101.000n*scale+250p} 0
+ {101.000n*scale+270p} {vdd} {113.000n*scale+250p} {vdd} {113.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {129.000n*scale+250p} {vdd} {129.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {145.000n*scale+250p} {vdd} {145.000n*scale+270p} 0 {149.000n*scale+250p} 0
+ {149.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 {161.000n*scale+250p} 0
+ {161.000n*scale+270p} {vdd} {169.000n*scale+250p} {vdd} {169.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {181.000n*scale+250p} {vdd} {181.000n*scale+270p} 0 {193.000n*scale+250p} 0
+ {193.000n*scale+270p} {vdd} )
XDA4 RA4 DRA4 VDRV VSS sg13g2_inv_1
VB4 DRB4 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {61.000n*scale+250p} {vdd} {61.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {97.000n*scale+250p} {vdd} {97.000n*scale+270p} 0 {101.000n*scale+250p} 0
+ {101.000n*scale+270p} {vdd} {113.000n*scale+250p} {vdd} {113.000n*scale+270p} 0 {133.000n*scale+250p} 0
+ {133.000n*scale+270p} {vdd} {149.000n*scale+250p} {vdd} {149.000n*scale+270p} 0 {153.000n*scale+250p} 0
+ {153.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {169.000n*scale+250p} 0
+ {169.000n*scale+270p} {vdd} {193.000n*scale+250p} {vdd} {193.000n*scale+270p} 0 )
XDB4 RB4 DRB4 VDRV VSS sg13g2_inv_1
VA5 DRA5 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {69.000n*scale+250p} {vdd} {69.000n*scale+270p} 0 {77.000n*scale+250p} 0
+ {77.000n*scale+270p} {vdd} {89.000n*scale+250p} {vdd} {89.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {113.000n*scale+250p} 0
+ {113.000n*scale+270p} {vdd} {121.000n*scale+250p} {vdd} {121.000n*scale+270p} 0 {125.000n*scale+250p} 0
+ {125.000n*scale+270p} {vdd} {137.000n*scale+250p} {vdd} {137.000n*scale+270p} 0 {145.000n*scale+250p} 0
+ {145.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 {157.000n*scale+250p} 0
+ {157.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {177.000n*scale+250p} {vdd} {177.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} {193.000n*scale+250p} {vdd} {193.000n*scale+270p} 0 )
XDA5 RA5 DRA5 VDRV VSS sg13g2_inv_1
VB5 DRB5 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {37.000n*scale+250p} 0
+ {37.000n*scale+270p} {vdd} {45.000n*scale+250p} {vdd} {45.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {61.000n*scale+250p} {vdd} {61.000n*scale+270p} 0 {69.000n*scale+250p} 0
+ {69.000n*scale+270p} {vdd} {73.000n*scale+250p} {vdd} {73.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {89.000n*scale+250p} 0
+ {89.000n*scale+270p} {vdd} {97.000n*scale+250p} {vdd} {97.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {109.000n*scale+250p} {vdd} {109.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {141.000n*scale+250p} {vdd} {141.000n*scale+270p} 0 {149.000n*scale+250p} 0
+ {149.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 {165.000n*scale+250p} 0
+ {165.000n*scale+270p} {vdd} {169.000n*scale+250p} {vdd} {169.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {177.000n*scale+250p} {vdd} {177.000n*scale+270p} 0 {185.000n*scale+250p} 0
+ {185.000n*scale+270p} {vdd} {189.000n*scale+250p} {vdd} {189.000n*scale+270p} 0 )
XDB5 RB5 DRB5 VDRV VSS sg13g2_inv_1
VA6 DRA6 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {57.000n*scale+250p} {vdd} {57.000n*scale+270p} 0 {65.000n*scale+250p} 0
+ {65.000n*scale+270p} {vdd} {77.000n*scale+250p} {vdd} {77.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {89.000n*scale+250p} {vdd} {89.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {113.000n*scale+250p} 0
+ {113.000n*scale+270p} {vdd} {117.000n*scale+250p} {vdd} {117.000n*scale+270p} 0 {129.000n*scale+250p} 0
+ {129.000n*scale+270p} {vdd} {133.000n*scale+250p} {vdd} {133.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {149.000n*scale+250p} {vdd} {149.000n*scale+270p} 0 {153.000n*scale+250p} 0
+ {153.000n*scale+270p} {vdd} {157.000n*scale+250p} {vdd} {157.000n*scale+270p} 0 {161.000n*scale+250p} 0
+ {161.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {177.000n*scale+250p} {vdd} {177.000n*scale+270p} 0 {181.000n*scale+250p} 0
+ {181.000n*scale+270p} {vdd} {193.000n*scale+250p} {vdd} {193.000n*scale+270p} 0 )
XDA6 RA6 DRA6 VDRV VSS sg13g2_inv_1
VB6 DRB6 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {61.000n*scale+250p} {vdd} {61.000n*scale+270p} 0 {77.000n*scale+250p} 0
+ {77.000n*scale+270p} {vdd} {81.000n*scale+250p} {vdd} {81.000n*scale+270p} 0 {85.000n*scale+250p} 0
+ {85.000n*scale+270p} {vdd} {89.000n*scale+250p} {vdd} {89.000n*scale+270p} 0 {93.000n*scale+250p} 0
+ {93.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {109.000n*scale+250p} 0
+ {109.000n*scale+270p} {vdd} {117.000n*scale+250p} {vdd} {117.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {137.000n*scale+250p} {vdd} {137.000n*scale+270p} 0 {149.000n*scale+250p} 0
+ {149.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 {161.000n*scale+250p} 0
+ {161.000n*scale+270p} {vdd} {165.000n*scale+250p} {vdd} {165.000n*scale+270p} 0 {173.000n*scale+250p} 0
+ {173.000n*scale+270p} {vdd} {177.000n*scale+250p} {vdd} {177.000n*scale+270p} 0 {181.000n*scale+250p} 0
+ {181.000n*scale+270p} {vdd} {193.000n*scale+250p} {vdd} {193.000n*scale+270p} 0 )
XDB6 RB6 DRB6 VDRV VSS sg13g2_inv_1
VA7 DRA7 0 PWL( 0 {vdd} {13.000n*scale+250p} {vdd} {13.000n*scale+270p} 0 {25.000n*scale+250p} 0
+ {25.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {45.000n*scale+250p} 0
+ {45.000n*scale+270p} {vdd} {49.000n*scale+250p} {vdd} {49.000n*scale+270p} 0 {53.000n*scale+250p} 0
+ {53.000n*scale+270p} {vdd} {81.000n*scale+250p} {vdd} {81.000n*scale+270p} 0 {85.000n*scale+250p} 0
+ {85.000n*scale+270p} {vdd} {93.000n*scale+250p} {vdd} {93.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {101.000n*scale+250p} {vdd} {101.000n*scale+270p} 0 {105.000n*scale+250p} 0
+ {105.000n*scale+270p} {vdd} {125.000n*scale+250p} {vdd} {125.000n*scale+270p} 0 {129.000n*scale+250p} 0
+ {129.000n*scale+270p} {vdd} {133.000n*scale+250p} {vdd} {133.000n*scale+270p} 0 {141.000n*scale+250p} 0
+ {141.000n*scale+270p} {vdd} {145.000n*scale+250p} {vdd} {145.000n*scale+270p} 0 {149.000n*scale+250p} 0
+ {149.000n*scale+270p} {vdd} {157.000n*scale+250p} {vdd} {157.000n*scale+270p} 0 {165.000n*scale+250p} 0
+ {165.000n*scale+270p} {vdd} {185.000n*scale+250p} {vdd} {185.000n*scale+270p} 0 {189.000n*scale+250p} 0
+ {189.000n*scale+270p} {vdd} )
XDA7 RA7 DRA7 VDRV VSS sg13g2_inv_1
VB7 DRB7 0 PWL( 0 {vdd} {25.000n*scale+250p} {vdd} {25.000n*scale+270p} 0 {49.000n*scale+250p} 0
+ {49.000n*scale+270p} {vdd} {53.000n*scale+250p} {vdd} {53.000n*scale+270p} 0 {73.000n*scale+250p} 0
+ {73.000n*scale+270p} {vdd} {77.000n*scale+250p} {vdd} {77.000n*scale+270p} 0 {81.000n*scale+250p} 0
+ {81.000n*scale+270p} {vdd} {85.000n*scale+250p} {vdd} {85.000n*scale+270p} 0 {101.000n*scale+250p} 0
+ {101.000n*scale+270p} {vdd} {105.000n*scale+250p} {vdd} {105.000n*scale+270p} 0 {109.000n*scale+250p} 0
+ {109.000n*scale+270p} {vdd} {113.000n*scale+250p} {vdd} {113.000n*scale+270p} 0 {117.000n*scale+250p} 0
+ {117.000n*scale+270p} {vdd} {125.000n*scale+250p} {vdd} {125.000n*scale+270p} 0 {137.000n*scale+250p} 0
+ {137.000n*scale+270p} {vdd} {149.000n*scale+250p} {vdd} {149.000n*scale+270p} 0 {157.000n*scale+250p} 0
+ {157.000n*scale+270p} {vdd} {161.000n*scale+250p} {vdd} {161.000n*scale+270p} 0 {165.000n*scale+250p} 0
+ {165.000n*scale+270p} {vdd} {169.000n*scale+250p} {vdd} {169.000n*scale+270p} 0 {177.000n*scale+250p} 0
+ {177.000n*scale+270p} {vdd} {185.000n*scale+250p} {vdd} {185.000n*scale+270p} 0 )
XDB7 RB7 DRB7 VDRV VSS sg13g2_inv_1
VCI DRCI 0 PWL( 0 {vdd} {17.000n*scale+250p} {vdd} {17.000n*scale+270p} 0 {21.000n*scale+250p} 0
+ {21.000n*scale+270p} {vdd} {29.000n*scale+250p} {vdd} {29.000n*scale+270p} 0 {33.000n*scale+250p} 0
+ {33.000n*scale+270p} {vdd} {37.000n*scale+250p} {vdd} {37.000n*scale+270p} 0 {41.000n*scale+250p} 0
+ {41.000n*scale+270p} {vdd} {57.000n*scale+250p} {vdd} {57.000n*scale+270p} 0 {61.000n*scale+250p} 0
+ {61.000n*scale+270p} {vdd} {65.000n*scale+250p} {vdd} {65.000n*scale+270p} 0 {69.000n*scale+250p} 0
+ {69.000n*scale+270p} {vdd} {81.000n*scale+250p} {vdd} {81.000n*scale+270p} 0 {89.000n*scale+250p} 0
+ {89.000n*scale+270p} {vdd} {93.000n*scale+250p} {vdd} {93.000n*scale+270p} 0 {97.000n*scale+250p} 0
+ {97.000n*scale+270p} {vdd} {105.000n*scale+250p} {vdd} {105.000n*scale+270p} 0 {109.000n*scale+250p} 0
+ {109.000n*scale+270p} {vdd} {113.000n*scale+250p} {vdd} {113.000n*scale+270p} 0 {121.000n*scale+250p} 0
+ {121.000n*scale+270p} {vdd} {125.000n*scale+250p} {vdd} {125.000n*scale+270p} 0 {129.000n*scale+250p} 0
+ {129.000n*scale+270p} {vdd} {133.000n*scale+250p} {vdd} {133.000n*scale+270p} 0 {137.000n*scale+250p} 0
+ {137.000n*scale+270p} {vdd} {141.000n*scale+250p} {vdd} {141.000n*scale+270p} 0 {145.000n*scale+250p} 0
+ {145.000n*scale+270p} {vdd} {153.000n*scale+250p} {vdd} {153.000n*scale+270p} 0 )
XDCI RCI DRCI VDRV VSS sg13g2_inv_1

* Drive the raw clock
VKB CKB 0 PWL( 0 {vdd} {2.000n*scale} {vdd} {2.000n*scale+20p} 0 {5.000n*scale} 0 {5.000n*scale+20p} {vdd}
+ {6.000n*scale} {vdd} {6.000n*scale+20p} 0 {9.000n*scale} 0 {9.000n*scale+20p} {vdd} {10.000n*scale} {vdd}
+ {10.000n*scale+20p} 0 {13.000n*scale} 0 {13.000n*scale+20p} {vdd} {14.000n*scale} {vdd} {14.000n*scale+20p} 0
+ {17.000n*scale} 0 {17.000n*scale+20p} {vdd} {18.000n*scale} {vdd} {18.000n*scale+20p} 0 {21.000n*scale} 0
+ {21.000n*scale+20p} {vdd} {22.000n*scale} {vdd} {22.000n*scale+20p} 0 {25.000n*scale} 0 {25.000n*scale+20p} {vdd}
+ {26.000n*scale} {vdd} {26.000n*scale+20p} 0 {29.000n*scale} 0 {29.000n*scale+20p} {vdd} {30.000n*scale} {vdd}
+ {30.000n*scale+20p} 0 {33.000n*scale} 0 {33.000n*scale+20p} {vdd} {34.000n*scale} {vdd} {34.000n*scale+20p} 0
+ {37.000n*scale} 0 {37.000n*scale+20p} {vdd} {38.000n*scale} {vdd} {38.000n*scale+20p} 0 {41.000n*scale} 0
+ {41.000n*scale+20p} {vdd} {42.000n*scale} {vdd} {42.000n*scale+20p} 0 {45.000n*scale} 0 {45.000n*scale+20p} {vdd}
+ {46.000n*scale} {vdd} {46.000n*scale+20p} 0 {49.000n*scale} 0 {49.000n*scale+20p} {vdd} {50.000n*scale} {vdd}
+ {50.000n*scale+20p} 0 {53.000n*scale} 0 {53.000n*scale+20p} {vdd} {54.000n*scale} {vdd} {54.000n*scale+20p} 0
+ {57.000n*scale} 0 {57.000n*scale+20p} {vdd} {58.000n*scale} {vdd} {58.000n*scale+20p} 0 {61.000n*scale} 0
+ {61.000n*scale+20p} {vdd} {62.000n*scale} {vdd} {62.000n*scale+20p} 0 {65.000n*scale} 0 {65.000n*scale+20p} {vdd}
+ {66.000n*scale} {vdd} {66.000n*scale+20p} 0 {69.000n*scale} 0 {69.000n*scale+20p} {vdd} {70.000n*scale} {vdd}
+ {70.000n*scale+20p} 0 {73.000n*scale} 0 {73.000n*scale+20p} {vdd} {74.000n*scale} {vdd} {74.000n*scale+20p} 0
+ {77.000n*scale} 0 {77.000n*scale+20p} {vdd} {78.000n*scale} {vdd} {78.000n*scale+20p} 0 {81.000n*scale} 0
+ {81.000n*scale+20p} {vdd} {82.000n*scale} {vdd} {82.000n*scale+20p} 0 {85.000n*scale} 0 {85.000n*scale+20p} {vdd}
+ {86.000n*scale} {vdd} {86.000n*scale+20p} 0 {89.000n*scale} 0 {89.000n*scale+20p} {vdd} {90.000n*scale} {vdd}
+ {90.000n*scale+20p} 0 {93.000n*scale} 0 {93.000n*scale+20p} {vdd} {94.000n*scale} {vdd} {94.000n*scale+20p} 0
+ {97.000n*scale} 0 {97.000n*scale+20p} {vdd} {98.000n*scale} {vdd} {98.000n*scale+20p} 0 {101.000n*scale} 0
+ {101.000n*scale+20p} {vdd} {102.000n*scale} {vdd} {102.000n*scale+20p} 0 {105.000n*scale} 0
+ {105.000n*scale+20p} {vdd} {106.000n*scale} {vdd} {106.000n*scale+20p} 0 {109.000n*scale} 0
+ {109.000n*scale+20p} {vdd} {110.000n*scale} {vdd} {110.000n*scale+20p} 0 {113.000n*scale} 0
+ {113.000n*scale+20p} {vdd} {114.000n*scale} {vdd} {114.000n*scale+20p} 0 {117.000n*scale} 0
+ {117.000n*scale+20p} {vdd} {118.000n*scale} {vdd} {118.000n*scale+20p} 0 {121.000n*scale} 0
+ {121.000n*scale+20p} {vdd} {122.000n*scale} {vdd} {122.000n*scale+20p} 0 {125.000n*scale} 0
+ {125.000n*scale+20p} {vdd} {126.000n*scale} {vdd} {126.000n*scale+20p} 0 {129.000n*scale} 0
+ {129.000n*scale+20p} {vdd} {130.000n*scale} {vdd} {130.000n*scale+20p} 0 {133.000n*scale} 0
+ {133.000n*scale+20p} {vdd} {134.000n*scale} {vdd} {134.000n*scale+20p} 0 {137.000n*scale} 0
+ {137.000n*scale+20p} {vdd} {138.000n*scale} {vdd} {138.000n*scale+20p} 0 {141.000n*scale} 0
+ {141.000n*scale+20p} {vdd} {142.000n*scale} {vdd} {142.000n*scale+20p} 0 {145.000n*scale} 0
+ {145.000n*scale+20p} {vdd} {146.000n*scale} {vdd} {146.000n*scale+20p} 0 {149.000n*scale} 0
+ {149.000n*scale+20p} {vdd} {150.000n*scale} {vdd} {150.000n*scale+20p} 0 {153.000n*scale} 0
+ {153.000n*scale+20p} {vdd} {154.000n*scale} {vdd} {154.000n*scale+20p} 0 {157.000n*scale} 0
+ {157.000n*scale+20p} {vdd} {158.000n*scale} {vdd} {158.000n*scale+20p} 0 {161.000n*scale} 0
+ {161.000n*scale+20p} {vdd} {162.000n*scale} {vdd} {162.000n*scale+20p} 0 {165.000n*scale} 0
+ {165.000n*scale+20p} {vdd} {166.000n*scale} {vdd} {166.000n*scale+20p} 0 {169.000n*scale} 0
+ {169.000n*scale+20p} {vdd} {170.000n*scale} {vdd} {170.000n*scale+20p} 0 {173.000n*scale} 0
+ {173.000n*scale+20p} {vdd} {174.000n*scale} {vdd} {174.000n*scale+20p} 0 {177.000n*scale} 0
+ {177.000n*scale+20p} {vdd} {178.000n*scale} {vdd} {178.000n*scale+20p} 0 {181.000n*scale} 0
+ {181.000n*scale+20p} {vdd} {182.000n*scale} {vdd} {182.000n*scale+20p} 0 {185.000n*scale} 0
+ {185.000n*scale+20p} {vdd} {186.000n*scale} {vdd} {186.000n*scale+20p} 0 {189.000n*scale} 0
+ {189.000n*scale+20p} {vdd} {190.000n*scale} {vdd} {190.000n*scale+20p} 0 {193.000n*scale} 0
+ {193.000n*scale+20p} {vdd} {194.000n*scale} {vdd} {194.000n*scale+20p} 0 )

* Place the conditioned array on its own supply and clock drivers
VDD_conditioned VDD_conditioned 0 {vdd}
VCK_conditioned VCK_conditioned 0 {vdd}
XKB_conditioned conditioned_KB CKB VCK_conditioned VSS sg13g2_buf_4
VGT_conditioned VGT_conditioned 0 {vdd}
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
Xconditioned conditioned_A0 conditioned_A1 conditioned_A2 conditioned_A3 conditioned_A4 conditioned_A5 conditioned_A6 conditioned_A7 conditioned_B0 conditioned_B1 conditioned_B2 conditioned_B3 conditioned_B4 conditioned_B5 conditioned_B6 conditioned_B7 conditioned_CI conditioned_S0 conditioned_S1 conditioned_S2 conditioned_S3 conditioned_S4 conditioned_S5 conditioned_S6 conditioned_S7 conditioned_CO conditioned_KB conditioned_KB VDD_conditioned VSS icc_add8_dmlb
CLconditioned_S0 conditioned_S0 0 5f
CLconditioned_S1 conditioned_S1 0 5f
CLconditioned_S2 conditioned_S2 0 5f
CLconditioned_S3 conditioned_S3 0 5f
CLconditioned_S4 conditioned_S4 0 5f
CLconditioned_S5 conditioned_S5 0 5f
CLconditioned_S6 conditioned_S6 0 5f
CLconditioned_S7 conditioned_S7 0 5f
CLconditioned_CO conditioned_CO 0 5f

.control
  set num_threads = 1
  set wr_singlescale
  set wr_vecnames
  option numdgt = 9
  alterparam scale=1.0
  reset
  tran 1p 197.1000n 0 0.010n
  wrdata add8_s1000.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
  alterparam scale=0.75
  reset
  tran 1p 147.8500n 0 0.010n
  wrdata add8_s0750.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
  alterparam scale=0.625
  reset
  tran 1p 123.2250n 0 0.010n
  wrdata add8_s0625.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
  alterparam scale=0.5
  reset
  tran 1p 98.6000n 0 0.010n
  wrdata add8_s0500.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
  alterparam scale=0.375
  reset
  tran 1p 73.9750n 0 0.010n
  wrdata add8_s0375.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
  alterparam scale=0.25
  reset
  tran 1p 49.3500n 0 0.010n
  wrdata add8_s0250.data v(conditioned_KB) v(conditioned_CI) v(xconditioned.C1) v(xconditioned.C2) v(xconditioned.C3) v(xconditioned.C4) v(xconditioned.C5) v(xconditioned.C6) v(xconditioned.C7) v(conditioned_S0) v(conditioned_S1) v(conditioned_S2) v(conditioned_S3) v(conditioned_S4) v(conditioned_S5) v(conditioned_S6) v(conditioned_S7) v(conditioned_CO) i(VDD_conditioned) i(VCK_conditioned) i(VGT_conditioned)
.endc
.end
