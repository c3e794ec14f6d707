* rowdrv block bench: WLE to WL on a real row, PD held in every slot and the row tail under a write
* The write is driven by ideal sources through kit buffers, stronger than colmux and wrdrv, so the
* flip and its VT bump are faster than in the macro.
.options klu
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Vwle wlein 0 pwl(0 0 5n 0 5.15n {vdd} 10n {vdd} 10.15n 0 25n 0 25.15n {vdd} 30n {vdd} 30.15n 0
+ 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0)
Vpb pbin 0 pwl(0 {vdd} 20n {vdd} 20.15n 0 40n 0 40.15n {vdd})
xbw wle wlein vddd 0 sg13g2_buf_4
xbpa pa vddd vddd 0 sg13g2_buf_2
xbpb pb pbin vddd 0 sg13g2_buf_2
xdut pa pb wle wl pd vdd 0 rowdrv
* the 15 other row drivers on WLE, deselected; their WL carry 45 fF each
xo1 pa 0 wle wo1 pdo vdd 0 rowdrv
xo2 pa 0 wle wo2 pdo vdd 0 rowdrv
xo3 pa 0 wle wo3 pdo vdd 0 rowdrv
xo4 pa 0 wle wo4 pdo vdd 0 rowdrv
xo5 pa 0 wle wo5 pdo vdd 0 rowdrv
xo6 pa 0 wle wo6 pdo vdd 0 rowdrv
xo7 pa 0 wle wo7 pdo vdd 0 rowdrv
xo8 pa 0 wle wo8 pdo vdd 0 rowdrv
xo9 pa 0 wle wo9 pdo vdd 0 rowdrv
xo10 pa 0 wle wo10 pdo vdd 0 rowdrv
xo11 pa 0 wle wo11 pdo vdd 0 rowdrv
xo12 pa 0 wle wo12 pdo vdd 0 rowdrv
xo13 pa 0 wle wo13 pdo vdd 0 rowdrv
xo14 pa 0 wle wo14 pdo vdd 0 rowdrv
xo15 pa 0 wle wo15 pdo vdd 0 rowdrv
cpdo pdo 0 200f

* WRITE OF ONE WORD (access 3)
Vae aein 0 pwl(0 0 45n 0 45.15n {vdd} 60n {vdd} 60.15n 0)
Vcs csin 0 pwl(0 0 50n 0 50.15n {vdd} 55n {vdd} 55.15n 0)
xbae aen aein vddd 0 sg13g2_inv_1
xbcs csl csin vddd 0 sg13g2_buf_2
xbvl vssl aein vddd 0 sg13g2_buf_2
xbw0 bw0 aen vddd 0 sg13g2_buf_2
xbw4 bw4 aen vddd 0 sg13g2_buf_2
xbw8 bw8 aen vddd 0 sg13g2_buf_2
xbw12 bw12 aen vddd 0 sg13g2_buf_2
cbw0 bw0 0 25f
cbw4 bw4 0 25f
cbw8 bw8 0 25f
cbw12 bw12 0 25f
ccsl csl 0 10f
cvssl vssl 0 10f

* the row: 16 cells, alternating data; the other 12 keep CSL = 0, lines grounded and bitlines at VDD
xc0 bw0 vdd wl csl vssl 0 vt vdd 0 bitcell
xc1 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc2 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc3 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc4 bw4 vdd wl csl vssl 0 vt vdd 0 bitcell
xc5 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc6 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc7 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc8 bw8 vdd wl csl vssl 0 vt vdd 0 bitcell
xc9 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc10 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc11 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc12 bw12 vdd wl csl vssl 0 vt vdd 0 bitcell
xc13 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc14 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xc15 vdd vdd wl 0 0 0 vt vdd 0 bitcell
xt vt pd 0 rowtail
cwl wl 0 10f
.ic v(xc0.l)=0 v(xc1.l)={vdd} v(xc2.l)=0 v(xc3.l)={vdd} v(xc4.l)=0 v(xc5.l)={vdd} v(xc6.l)=0 v(xc7.l)={vdd}
+ v(xc8.l)=0 v(xc9.l)={vdd} v(xc10.l)=0 v(xc11.l)={vdd} v(xc12.l)=0 v(xc13.l)={vdd} v(xc14.l)=0 v(xc15.l)={vdd}
.tran 5p 62n 0 25p
* WLE 50% (at the DUT pin) to WL 50%, rise and fall
.meas tran twr trig v(wle) val='0.5*vdd' rise=1 targ v(wl) val='0.5*vdd' rise=1
.meas tran twf trig v(wle) val='0.5*vdd' fall=1 targ v(wl) val='0.5*vdd' fall=1
.meas tran twe trig v(wl) val='0.1*vdd' rise=1 targ v(wl) val='0.9*vdd' rise=1
.meas tran t_wle_wl_ns param='twr*1e9'
.meas tran t_wle_wl_fall_ns param='twf*1e9'
.meas tran t_wl_edge_ns param='twe*1e9'
* deselected row: WL stays low through the second WLE pulse (mV)
.meas tran wl_unsel_max_mv_raw max v(wl) from=21n to=39n
.meas tran wl_unsel_max_mv param='wl_unsel_max_mv_raw*1e3'
* PD at VDD in every slot of the three accesses
.meas tran pd_min_v min v(pd) from=0.5n to=62n
.meas tran pd_droop_mv param='(vdd-pd_min_v)*1e3'

* ROW TAIL UNDER THE WRITE
* VT's rise and PD's move either way while the four cells flip (slots 1-3 of access 3, mV)
.meas tran vt_max_v max v(vt) from=45n to=62n
.meas tran vt_write_mv param='vt_max_v*1e3'
.meas tran pd_write_max_v max v(pd) from=45n to=62n
.meas tran pd_write_min_v min v(pd) from=45n to=62n
.meas tran pd_write_bump_mv param='max(pd_write_max_v-vdd,vdd-pd_write_min_v)*1e3'
* the written cells that did not flip (L below 90% of VDD at the end of slot 3): a write that
* never happens leaves VT quiet, so the VT figure counts only with this at 0
.meas tran l0 find v(xc0.l) at=59.9n
.meas tran l4 find v(xc4.l) at=59.9n
.meas tran l8 find v(xc8.l) at=59.9n
.meas tran l12 find v(xc12.l) at=59.9n
.meas tran write_missed param='(l0<0.9*vdd)+(l4<0.9*vdd)+(l8<0.9*vdd)+(l12<0.9*vdd)'
.end
