* wrdrv block bench: bitline pull-down through the colmux, the write it makes, precharge and high impedance under a read
.options klu
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Vpch pchin 0 pwl(0 0 5n 0 5.15n {vdd} 20n {vdd} 20.15n 0 45n 0 45.15n {vdd} 60n {vdd} 60.15n 0
+ 85n 0 85.15n {vdd})
Vae aein 0 pwl(0 0 5n 0 5.15n {vdd} 20n {vdd} 20.15n 0 45n 0 45.15n {vdd} 60n {vdd} 60.15n 0)
Vwl wlin 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0
+ 85n 0 85.15n {vdd} 90n {vdd} 90.15n 0)
Vcs csin 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0)
Vd din 0 pwl(0 {vdd} 40n {vdd} 40.15n 0)
xbpch pch_n pchin vddd 0 sg13g2_buf_4
xbae ae aein vddd 0 sg13g2_buf_2
xbcs csle csin vddd 0 sg13g2_buf_2
xbwl wl0 wlin vddd 0 sg13g2_buf_4
xbd d din vddd 0 sg13g2_buf_2
* column selects: column 0 (predecoder output and its inverter)
xs0 s0 vddd vddd 0 sg13g2_buf_2
xs0n s0_n s0 vddd 0 sg13g2_inv_1
xs1 s1 0 vddd 0 sg13g2_buf_2
xs1n s1_n s1 vddd 0 sg13g2_inv_1
* the driver's DL/DLB pins through 0 V sources that measure its current
xdut d ae pch_n dlw dlbw vdd 0 0 wrdrv
Vidl dl dlw 0
Vidlb dlb dlbw 0
xmux bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 s0 s1 s1 s1 s0_n s1_n s1_n s1_n dl dlb vdd 0 colmux
* DL/DLB: sense amp input and wire, estimated
cdl dl 0 10f
cdlb dlb 0 10f
xp0 bl0 blb0 pch_n vdd colpre
xp1 bl1 blb1 pch_n vdd colpre
xp2 bl2 blb2 pch_n vdd colpre
xp3 bl3 blb3 pch_n vdd colpre
xcd s0 d ae csle csl0 vssl0 vssr0 vdd 0 0 coldrv
* column 0: 16 cells, row 0 written; each row's tail
xc0 bl0 blb0 wl0 csl0 vssl0 vssr0 vt0 vdd 0 bitcell
xc1 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc2 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc3 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc4 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc5 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc6 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc7 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc8 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc9 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc10 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc11 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc12 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc13 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc14 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xc15 bl0 blb0 0 csl0 vssl0 vssr0 vt1 vdd 0 bitcell
xt0 vt0 vdd 0 rowtail
xt1 vt1 vdd 0 rowtail
* wire estimates
cwbl0 bl0 0 10f
cwblb0 blb0 0 10f
cwbl1 bl1 0 25f
cwblb1 blb1 0 25f
cwbl2 bl2 0 25f
cwblb2 blb2 0 25f
cwbl3 bl3 0 25f
cwblb3 blb3 0 25f
cwl wl0 0 40f
ccsl csl0 0 10f
cl0 vssl0 0 10f
cr0 vssr0 0 10f
.ic v(xc0.l)=0 v(xc1.l)=0 v(xc2.l)=0 v(xc3.l)=0 v(xc4.l)=0 v(xc5.l)=0 v(xc6.l)=0 v(xc7.l)=0
+ v(xc8.l)=0 v(xc9.l)=0 v(xc10.l)=0 v(xc11.l)=0 v(xc12.l)=0 v(xc13.l)=0 v(xc14.l)=0 v(xc15.l)=0
.tran 5p 100n 0 25p
* AE 50% at the driver pin to the selected bitline at 10% of VDD: BL0 (write 1), then BLB0 (write 0)
.meas tran tae1 when v(ae)='0.5*vdd' rise=1
.meas tran tae2 when v(ae)='0.5*vdd' rise=2
.meas tran tbl when v(bl0)='0.1*vdd' fall=1
.meas tran tblb when v(blb0)='0.1*vdd' fall=1
.meas tran t_dl_ns param='max(tbl-tae1,tblb-tae2)*1e9'
* the bitline's level at the end of the write slot (WL high, cell current against the driver), mV, worst
.meas tran blw find v(bl0) at=14.9n
.meas tran blbw find v(blb0) at=54.9n
.meas tran bl_low_mv param='max(blw,blbw)*1e3'
* the cell writes: WL 50% to its rising node at 90% (L in access 1, H in access 2), ns, worst
.meas tran twl1 when v(wl0)='0.5*vdd' rise=1
.meas tran twl2 when v(wl0)='0.5*vdd' rise=2
.meas tran tl when v(xc0.l)='0.9*vdd' rise=1
.meas tran th when v(xc0.h)='0.9*vdd' rise=1
.meas tran t_cell_write_ns param='max(tl-twl1,th-twl2)*1e9'
* D8: PCH_N 50% fall at the end of access 1 to DL and BL0 back at VDD - 10 mV
.meas tran tpf when v(pch_n)='0.5*vdd' fall=1
.meas tran tdlr when v(dl)='vdd-0.01' rise=1 from=20n
.meas tran tblr when v(bl0)='vdd-0.01' rise=1 from=20n
.meas tran t_dl_pre_ns param='(max(tdlr,tblr)-tpf)*1e9'

* HIGH IMPEDANCE UNDER A READ
* The read of 0 pulls BL0 and DL down in slot 1. Over slots 2 and 3 (the sense amplifier's), the
* bitlines float, and any mean current that the driver sinks or sources there moves the split
* (1 nA over a slot is 0.1 mV on the 45 fF of DL and bitline). The figure is the larger of the two
* pins (nA); it reads 1e6 when the read did not move DL by 100 mV, since then it proves nothing.
.meas tran dl_read find v(dl) at=90n
.meas tran dlb_read find v(dlb) at=90n
.meas tran read_split_mv param='(dlb_read-dl_read)*1e3'
.meas tran idl_hiz avg i(vidl) from=90.5n to=100n
.meas tran idlb_hiz avg i(vidlb) from=90.5n to=100n
.meas tran hiz_current_na param='read_split_mv > 100 ? max(abs(idl_hiz),abs(idlb_hiz))*1e9 : 1e6'
.end
