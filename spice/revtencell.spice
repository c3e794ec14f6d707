* RevTenCell top: 64 words of 4 bits, four-way bit-interleaved (column p = 4*b + A[1:0], row A[5:2])
.include rowdec.spice
.include bitslice.spice
.subckt revtencell VDD VSS A5 A4 A3 A2 A1 A0 D3 D2 D1 D0 Q3 Q2 Q1 Q0 PCH_N WLE CSLE AE SAE RET
* The array's supply pins come first (see scripts/gen_array.py: a long instance line in ngspice).
xarr VDD VSS BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15
+ CSL0 CSL1 CSL2 CSL3 CSL4 CSL5 CSL6 CSL7 CSL8 CSL9 CSL10 CSL11 CSL12 CSL13 CSL14 CSL15
+ VSSL0 VSSL1 VSSL2 VSSL3 VSSL4 VSSL5 VSSL6 VSSL7 VSSL8 VSSL9 VSSL10 VSSL11 VSSL12 VSSL13 VSSL14 VSSL15
+ VSSR0 VSSR1 VSSR2 VSSR3 VSSR4 VSSR5 VSSR6 VSSR7 VSSR8 VSSR9 VSSR10 VSSR11 VSSR12 VSSR13 VSSR14 VSSR15
+ array
xrd A5 A4 A3 A2 WLE
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 PD9 PD10 PD11 PD12 PD13 PD14 PD15 VDD VSS RET rowdec
* Column predecoder, always enabled: S_c = (A[1:0] == c). Its complements for the column mux's PMOS
* come from kit inverters (sg13g2_inv_2: each S_N drives four colmux PMOS gate pairs).
xpc A1 A0 VDD S0 S1 S2 S3 VDD VSS RET predec
xsn0 S0_N S0 VDD VSS sg13g2_inv_2
xsn1 S1_N S1 VDD VSS sg13g2_inv_2
xsn2 S2_N S2 VDD VSS sg13g2_inv_2
xsn3 S3_N S3 VDD VSS sg13g2_inv_2
* Word bit b: columns 4b .. 4b+3.
xb0 BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CSL0 CSL1 CSL2 CSL3 VSSL0 VSSL1 VSSL2 VSSL3 VSSR0 VSSR1 VSSR2 VSSR3
+ S0 S1 S2 S3 S0_N S1_N S2_N S3_N D0 Q0 PCH_N AE CSLE SAE VDD VSS RET bitslice
xb1 BL4 BL5 BL6 BL7 BLB4 BLB5 BLB6 BLB7 CSL4 CSL5 CSL6 CSL7 VSSL4 VSSL5 VSSL6 VSSL7 VSSR4 VSSR5 VSSR6 VSSR7
+ S0 S1 S2 S3 S0_N S1_N S2_N S3_N D1 Q1 PCH_N AE CSLE SAE VDD VSS RET bitslice
xb2 BL8 BL9 BL10 BL11 BLB8 BLB9 BLB10 BLB11 CSL8 CSL9 CSL10 CSL11 VSSL8 VSSL9 VSSL10 VSSL11 VSSR8 VSSR9 VSSR10 VSSR11
+ S0 S1 S2 S3 S0_N S1_N S2_N S3_N D2 Q2 PCH_N AE CSLE SAE VDD VSS RET bitslice
xb3 BL12 BL13 BL14 BL15 BLB12 BLB13 BLB14 BLB15 CSL12 CSL13 CSL14 CSL15 VSSL12 VSSL13 VSSL14 VSSL15 VSSR12 VSSR13 VSSR14 VSSR15
+ S0 S1 S2 S3 S0_N S1_N S2_N S3_N D3 Q3 PCH_N AE CSLE SAE VDD VSS RET bitslice
* WIRE LOADS
* None: S and S_N cross the four bit slices inside the drawn column muxes (and each column driver
* carries its own S), so the extraction holds them.
.ends revtencell
