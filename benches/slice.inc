* Margin slice of RevTenCell: the cell under test in its real column and row
.subckt mslice BL BLB WL PD PCH_N S D AE CSLE DL DLB CSL VSSL VSSR VT VDD VSS
* ---- the cell under test and its column's periphery
* The periphery's RET inputs are tied low: the slices run inside an access.
xdut BL BLB WL CSL VSSL VSSR VT VDD VSS bitcell
xpre BL BLB PCH_N VDD colpre
xdrv S D AE CSLE CSL VSSL VSSR VDD VSS VSS coldrv
* ---- write path: column mux (the other three inputs are unselected columns) and write driver
xsn S_N S VDD VSS sg13g2_inv_2
xmux BL ubl ubl ubl BLB ublb ublb ublb S VSS VSS VSS S_N VDD VDD VDD DL DLB VDD VSS colmux
xwr D AE PCH_N DL DLB VDD VSS VSS wrdrv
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
xm1 mbl mblb WL mcsl mvssl mvssr VT VDD VSS bitcell
xm2 mbl mblb WL mcsl mvssl mvssr VT VDD VSS bitcell
xm3 mbl mblb WL mcsl mvssl mvssr VT VDD VSS bitcell
xmpre mbl mblb PCH_N VDD colpre
xmdrv S D AE CSLE mcsl mvssl mvssr VDD VSS VSS coldrv
xmmux mbl ubl ubl ubl mblb ublb ublb ublb S VSS VSS VSS S_N VDD VDD VDD mdl mdlb VDD VSS colmux
xmwr D AE PCH_N mdl mdlb VDD VSS VSS wrdrv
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
xudrv VSS D AE CSLE ucsl uvssl uvssr VDD VSS VSS coldrv
* ---- line loads of the drawn array
* Per line from the extracted array (Magic, capacitance only): BL and BLB 13.9 fF, CSL 15.4, VSSL 13.2,
* VSSR 21.3, WL 22.5 (row 0) to 26.4 fF (row 8, taken here), VT 21.5, PD 1.2. The couplings between
* lines that move apart in a write are kept, and the rest goes to ground (neighbour lines are idle).
cbl_vssr   BL   VSSR 5.4f
cblb_vssl  BLB  VSSL 5.4f
ccsl_bl    CSL  BL   1.8f
ccsl_blb   CSL  BLB  1.8f
cwl_vt     WL   VT   3.7f
cbl   BL   VSS 6.7f
cblb  BLB  VSS 6.7f
ccsl  CSL  VSS 11.8f
cvssl VSSL VSS 7.8f
cvssr VSSR VSS 15.9f
cwl   WL   VSS 22.7f
cvt   VT   VSS 17.8f
cpd   PD   VSS 1.2f
* word-mates' column and the unselected columns, one column's lines each
cmbl_vssr  mbl  mvssr 5.4f
cmblb_vssl mblb mvssl 5.4f
cmcsl_bl   mcsl mbl   1.8f
cmcsl_blb  mcsl mblb  1.8f
cmbl   mbl   VSS 6.7f
cmblb  mblb  VSS 6.7f
cmcsl  mcsl  VSS 11.8f
cmvssl mvssl VSS 7.8f
cmvssr mvssr VSS 15.9f
cubl_vssr  ubl  uvssr 5.4f
cublb_vssl ublb uvssl 5.4f
cucsl_bl   ucsl ubl   1.8f
cucsl_blb  ucsl ublb  1.8f
cubl   ubl   VSS 6.7f
cublb  ublb  VSS 6.7f
cucsl  ucsl  VSS 11.8f
cuvssl uvssl VSS 7.8f
cuvssr uvssr VSS 15.9f
* data lines and column selects, as in the bit slice and the macro
cs    S    VSS 18.3f
csn   S_N  VSS 18.3f
cdl   DL   VSS 7f
cdlb  DLB  VSS 7f
cmdl  mdl  VSS 7f
cmdlb mdlb VSS 7f
.ends mslice
