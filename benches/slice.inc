* Margin slice of RevTenCell: the cell under test in its real column and row
* Wire loads are estimates at 16 cells of about 2.5 um pitch (bitline, CSL, VSSL, VSSR, WL 10 fF, VT 5 fF).
.subckt mslice BL BLB WL PD PCH_N S D AE CSLE MBL MBLB CSL VSSL VSSR VT VDD VSS
* ---- the cell under test and its column's periphery
xdut BL BLB WL CSL VSSL VSSR VT VDD VSS bitcell
xpre BL BLB PCH_N VDD colpre
xdrv S D AE CSLE CSL VSSL VSSR VDD VSS coldrv
* ---- row tail of the DUT's row
xtail VT PD VSS rowtail
* ---- 15 more cells of the DUT's column, rows c1..c15 (WL = 0), each row with its own tail
xc1  BL BLB VSS CSL VSSL VSSR vtc1  VDD VSS bitcell
xc2  BL BLB VSS CSL VSSL VSSR vtc2  VDD VSS bitcell
xc3  BL BLB VSS CSL VSSL VSSR vtc3  VDD VSS bitcell
xc4  BL BLB VSS CSL VSSL VSSR vtc4  VDD VSS bitcell
xc5  BL BLB VSS CSL VSSL VSSR vtc5  VDD VSS bitcell
xc6  BL BLB VSS CSL VSSL VSSR vtc6  VDD VSS bitcell
xc7  BL BLB VSS CSL VSSL VSSR vtc7  VDD VSS bitcell
xc8  BL BLB VSS CSL VSSL VSSR vtc8  VDD VSS bitcell
xc9  BL BLB VSS CSL VSSL VSSR vtc9  VDD VSS bitcell
xc10 BL BLB VSS CSL VSSL VSSR vtc10 VDD VSS bitcell
xc11 BL BLB VSS CSL VSSL VSSR vtc11 VDD VSS bitcell
xc12 BL BLB VSS CSL VSSL VSSR vtc12 VDD VSS bitcell
xc13 BL BLB VSS CSL VSSL VSSR vtc13 VDD VSS bitcell
xc14 BL BLB VSS CSL VSSL VSSR vtc14 VDD VSS bitcell
xc15 BL BLB VSS CSL VSSL VSSR vtc15 VDD VSS bitcell
xtc1  vtc1  PD VSS rowtail
xtc2  vtc2  PD VSS rowtail
xtc3  vtc3  PD VSS rowtail
xtc4  vtc4  PD VSS rowtail
xtc5  vtc5  PD VSS rowtail
xtc6  vtc6  PD VSS rowtail
xtc7  vtc7  PD VSS rowtail
xtc8  vtc8  PD VSS rowtail
xtc9  vtc9  PD VSS rowtail
xtc10 vtc10 PD VSS rowtail
xtc11 vtc11 PD VSS rowtail
xtc12 vtc12 PD VSS rowtail
xtc13 vtc13 PD VSS rowtail
xtc14 vtc14 PD VSS rowtail
xtc15 vtc15 PD VSS rowtail
* ---- three word-mates in the DUT's row (other bits of the word), their columns' periphery
xm1 MBL MBLB WL mcsl mvssl mvssr VT VDD VSS bitcell
xm2 MBL MBLB WL mcsl mvssl mvssr VT VDD VSS bitcell
xm3 MBL MBLB WL mcsl mvssl mvssr VT VDD VSS bitcell
xmpre MBL MBLB PCH_N VDD colpre
xmdrv S D AE CSLE mcsl mvssl mvssr VDD VSS coldrv
* ---- twelve cells of unselected columns in the DUT's row (S = 0)
xu1  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu2  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu3  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu4  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu5  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu6  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu7  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu8  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu9  ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu10 ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu11 ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xu12 ubl ublb WL ucsl uvssl uvssr VT VDD VSS bitcell
xupre ubl ublb PCH_N VDD colpre
xudrv VSS D AE CSLE ucsl uvssl uvssr VDD VSS coldrv
* ---- estimated wire loads
cbl   BL   VSS 10f
cblb  BLB  VSS 10f
ccsl  CSL  VSS 10f
cvssl VSSL VSS 10f
cvssr VSSR VSS 10f
cwl   WL   VSS 10f
cvt   VT   VSS 5f
cmbl  MBL  VSS 10f
cmblb MBLB VSS 10f
.ends mslice
