* colpre block bench: bitline recovery after a full-swing write and from 0 V after retention
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Vpch pchin 0 pwl(0 {vdd} 1n {vdd} 1.15n 0)
xbuf pch_n pchin vddd 0 sg13g2_buf_2
xdut bl blb pch_n vdd colpre
* PCH_N load: the other 15 colpre of the slice (their lines parked at VDD)
xp1 vdd vdd pch_n vdd colpre
xp2 vdd vdd pch_n vdd colpre
xp3 vdd vdd pch_n vdd colpre
xp4 vdd vdd pch_n vdd colpre
xp5 vdd vdd pch_n vdd colpre
xp6 vdd vdd pch_n vdd colpre
xp7 vdd vdd pch_n vdd colpre
xp8 vdd vdd pch_n vdd colpre
xp9 vdd vdd pch_n vdd colpre
xp10 vdd vdd pch_n vdd colpre
xp11 vdd vdd pch_n vdd colpre
xp12 vdd vdd pch_n vdd colpre
xp13 vdd vdd pch_n vdd colpre
xp14 vdd vdd pch_n vdd colpre
xp15 vdd vdd pch_n vdd colpre
* the column: 16 cells with WL = 0, CSL = 0, lines grounded, row tails on
xc0 bl blb 0 0 0 0 vt vdd 0 bitcell
xc1 bl blb 0 0 0 0 vt vdd 0 bitcell
xc2 bl blb 0 0 0 0 vt vdd 0 bitcell
xc3 bl blb 0 0 0 0 vt vdd 0 bitcell
xc4 bl blb 0 0 0 0 vt vdd 0 bitcell
xc5 bl blb 0 0 0 0 vt vdd 0 bitcell
xc6 bl blb 0 0 0 0 vt vdd 0 bitcell
xc7 bl blb 0 0 0 0 vt vdd 0 bitcell
xc8 bl blb 0 0 0 0 vt vdd 0 bitcell
xc9 bl blb 0 0 0 0 vt vdd 0 bitcell
xc10 bl blb 0 0 0 0 vt vdd 0 bitcell
xc11 bl blb 0 0 0 0 vt vdd 0 bitcell
xc12 bl blb 0 0 0 0 vt vdd 0 bitcell
xc13 bl blb 0 0 0 0 vt vdd 0 bitcell
xc14 bl blb 0 0 0 0 vt vdd 0 bitcell
xc15 bl blb 0 0 0 0 vt vdd 0 bitcell
xt vt vdd 0 rowtail
* colmux on each line: one deselected transmission gate (S = 0, S_N = VDD)
xmux bl vdd vdd vdd blb vdd vdd vdd 0 0 0 0 vdd vdd vdd vdd dl dlb vdd 0 colmux
cdl dl 0 5f
cdlb dlb 0 5f
* wire estimate
cwbl bl 0 10f
cwblb blb 0 10f
.ic v(bl)=0 v(blb)={vdd} v(dl)={vdd} v(dlb)={vdd}
+ v(xc0.l)=0 v(xc1.l)={vdd} v(xc2.l)=0 v(xc3.l)={vdd} v(xc4.l)=0 v(xc5.l)={vdd} v(xc6.l)=0 v(xc7.l)={vdd}
+ v(xc8.l)=0 v(xc9.l)={vdd} v(xc10.l)=0 v(xc11.l)={vdd} v(xc12.l)=0 v(xc13.l)={vdd} v(xc14.l)=0 v(xc15.l)={vdd}
* WAKE COLUMN
* Bitlines and DL/DLB float in retention and settle between 0 V and VDD, so the column is precharged
* here from 0 V (power-up), the hardest start. Its colmux gate is selected, so the same three devices
* also charge DL/DLB, and the wire is the drawn array's 14 fF.
xwp blw blbw pch_n vdd colpre
xw0 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw1 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw2 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw3 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw4 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw5 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw6 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw7 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw8 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw9 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw10 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw11 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw12 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw13 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw14 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xw15 blw blbw 0 0 0 0 vtw vdd 0 bitcell
xwt vtw vdd 0 rowtail
xwm blw vdd vdd vdd blbw vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dlw dlbw vdd 0 colmux
cdlw dlw 0 5f
cdlbw dlbw 0 5f
cwblw blw 0 14f
cwblbw blbw 0 14f
.ic v(blw)=0 v(blbw)=0 v(dlw)=0 v(dlbw)=0
.ic v(xw0.l)=0 v(xw1.l)={vdd} v(xw2.l)=0 v(xw3.l)={vdd} v(xw4.l)=0 v(xw5.l)={vdd} v(xw6.l)=0 v(xw7.l)={vdd} v(xw8.l)=0 v(xw9.l)={vdd} v(xw10.l)=0 v(xw11.l)={vdd} v(xw12.l)=0 v(xw13.l)={vdd} v(xw14.l)=0 v(xw15.l)={vdd}

.tran 5p 18n 0 25p
* PCH_N 50% fall to each line's last crossing of VDD - 10 mV
.meas tran tpch when v(pch_n)='0.5*vdd' fall=1
.meas tran tbl when v(bl)='vdd-0.01' rise=last
.meas tran tblb when v(blb)='vdd-0.01' rise=last
.meas tran t_pre_ns param='(max(tbl,tblb)-tpch)*1e9'
* droop left at the end of the 15 ns window (mV below VDD, worst line)
.meas tran blend find v(bl) at=16n
.meas tran blbend find v(blb) at=16n
.meas tran pre_end_droop_mv param='(vdd-min(blend,blbend))*1e3'
* wake: PCH_N 50% fall to the last crossing of VDD - 10 mV on either line of the wake column
.meas tran twbl when v(blw)='vdd-0.01' rise=last
.meas tran twblb when v(blbw)='vdd-0.01' rise=last
.meas tran t_wake_ns param='(max(twbl,twblb)-tpch)*1e9'
.end
