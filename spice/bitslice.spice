* RevTenCell bit slice: the periphery of one word bit and its four columns
.subckt bitslice BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 CSL0 CSL1 CSL2 CSL3
+ VSSL0 VSSL1 VSSL2 VSSL3 VSSR0 VSSR1 VSSR2 VSSR3 S0 S1 S2 S3 S0_N S1_N S2_N S3_N
+ D Q PCH_N AE CSLE SAE VDD VSS RET
xp0 BL0 BLB0 PCH_N VDD colpre
xp1 BL1 BLB1 PCH_N VDD colpre
xp2 BL2 BLB2 PCH_N VDD colpre
xp3 BL3 BLB3 PCH_N VDD colpre
xd0 S0 D AE CSLE CSL0 VSSL0 VSSR0 VDD VSS RET coldrv
xd1 S1 D AE CSLE CSL1 VSSL1 VSSR1 VDD VSS RET coldrv
xd2 S2 D AE CSLE CSL2 VSSL2 VSSR2 VDD VSS RET coldrv
xd3 S3 D AE CSLE CSL3 VSSL3 VSSR3 VDD VSS RET coldrv
xm BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 S0 S1 S2 S3 S0_N S1_N S2_N S3_N DL DLB VDD VSS colmux
xw D AE PCH_N DL DLB VDD VSS RET wrdrv
xs DL DLB SAE Q VDD VSS RET sa
* WIRE LOADS
* The drawn leaves carry the slice's lines: colmux the DL/DLB buses across the four columns, wrdrv
* DL/DLB down through it, colpre, coldrv and wrdrv PCH_N, AE, CSLE and RET across their columns.
* SAE crosses the slice outside every leaf: 17.6 um at 0.26 fF/um (the drawn bitline's 13.9 fF over
* 16 rows of 3.37 um), so the macro's line is four of these.
csae  SAE   VSS 4.6f
.ends bitslice
