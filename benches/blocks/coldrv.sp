* coldrv block bench: CSL drive, line pull-up and grounded-line rise under the column's disturb load
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Vae aein 0 pwl(0 0 5n 0 5.15n {vdd} 20n {vdd} 20.15n 0)
Vcsle cslein 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0)
Vwl wlin 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0)
* bitlines: the write drivers' levels (low side pulled from slot 1 to slot 3)
Vlo loin 0 pwl(0 {vdd} 5n {vdd} 5.15n 0 20n 0 20.15n {vdd})
xbae ae aein vddd 0 sg13g2_buf_2
xbcs csle cslein vddd 0 sg13g2_buf_2
xbwl wl0 wlin vddd 0 sg13g2_buf_4
xblo lo loin vddd 0 sg13g2_buf_4
xbla_bl bla lo vddd 0 sg13g2_buf_4
xblb_blb blbb lo vddd 0 sg13g2_buf_4
* S and D are held for the access: inputs from kit cells at their levels

xsh s1 vddd vddd 0 sg13g2_buf_2
xsl s0 0 vddd 0 sg13g2_buf_2
xd1 d1 vddd vddd 0 sg13g2_buf_2
xd0 d0 0 vddd 0 sg13g2_buf_2
* the devices under test
xa s1 d1 ae csle csla vssla vssra vdd 0 0 coldrv
xb s1 d0 ae csle cslb vsslb vssrb vdd 0 0 coldrv
xu s0 d1 ae csle cslu vsslu vssru vdd 0 0 coldrv
* column A: BL = 0, BLB = VDD (write 1); column B: BL = VDD, BLB = 0 (write 0)
xca bla vdd wl0 csla vssla vssra vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vdd 0 col16
xcb vdd blbb wl0 cslb vsslb vssrb vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vdd 0 col16
* row tails of the 16 rows, PD at VDD
xt0 vt0 vdd 0 rowtail
xt1 vt1 vdd 0 rowtail
xt2 vt2 vdd 0 rowtail
xt3 vt3 vdd 0 rowtail
xt4 vt4 vdd 0 rowtail
xt5 vt5 vdd 0 rowtail
xt6 vt6 vdd 0 rowtail
xt7 vt7 vdd 0 rowtail
xt8 vt8 vdd 0 rowtail
xt9 vt9 vdd 0 rowtail
xt10 vt10 vdd 0 rowtail
xt11 vt11 vdd 0 rowtail
xt12 vt12 vdd 0 rowtail
xt13 vt13 vdd 0 rowtail
xt14 vt14 vdd 0 rowtail
xt15 vt15 vdd 0 rowtail
* wire estimates: 10 fF on each line and on CSL; the unselected driver's lines the same
cwa1 csla 0 10f
cwa2 vssla 0 10f
cwa3 vssra 0 10f
cwb1 cslb 0 10f
cwb2 vsslb 0 10f
cwb3 vssrb 0 10f
cwu1 cslu 0 40f
cwu2 vsslu 0 15f
cwu3 vssru 0 15f
cwbl1 bla 0 10f
cwbl2 blbb 0 10f
* WL0 carries the other 14 cells of the row (28 gates, ~25 fF) and wire
cwl wl0 0 35f

* one column of 16 cells; row 0 is written, rows 1-15 have WL = 0
.subckt col16 bl blb wl0 csl vssl vssr vt0 vt1 vt2 vt3 vt4 vt5 vt6 vt7 vt8 vt9 vt10 vt11 vt12 vt13 vt14 vt15 vdd vss
x0 bl blb wl0 csl vssl vssr vt0 vdd vss bitcell
x1 bl blb vss csl vssl vssr vt1 vdd vss bitcell
x2 bl blb vss csl vssl vssr vt2 vdd vss bitcell
x3 bl blb vss csl vssl vssr vt3 vdd vss bitcell
x4 bl blb vss csl vssl vssr vt4 vdd vss bitcell
x5 bl blb vss csl vssl vssr vt5 vdd vss bitcell
x6 bl blb vss csl vssl vssr vt6 vdd vss bitcell
x7 bl blb vss csl vssl vssr vt7 vdd vss bitcell
x8 bl blb vss csl vssl vssr vt8 vdd vss bitcell
x9 bl blb vss csl vssl vssr vt9 vdd vss bitcell
x10 bl blb vss csl vssl vssr vt10 vdd vss bitcell
x11 bl blb vss csl vssl vssr vt11 vdd vss bitcell
x12 bl blb vss csl vssl vssr vt12 vdd vss bitcell
x13 bl blb vss csl vssl vssr vt13 vdd vss bitcell
x14 bl blb vss csl vssl vssr vt14 vdd vss bitcell
x15 bl blb vss csl vssl vssr vt15 vdd vss bitcell
.ends

* column A holds 0 everywhere (row 0 is written to 1), column B holds 1 everywhere (row 0 written to 0)
.ic v(xca.x0.l)=0 v(xca.x1.l)=0 v(xca.x2.l)=0 v(xca.x3.l)=0 v(xca.x4.l)=0 v(xca.x5.l)=0 v(xca.x6.l)=0 v(xca.x7.l)=0
+ v(xca.x8.l)=0 v(xca.x9.l)=0 v(xca.x10.l)=0 v(xca.x11.l)=0 v(xca.x12.l)=0 v(xca.x13.l)=0 v(xca.x14.l)=0 v(xca.x15.l)=0
+ v(xcb.x0.l)={vdd} v(xcb.x1.l)={vdd} v(xcb.x2.l)={vdd} v(xcb.x3.l)={vdd} v(xcb.x4.l)={vdd} v(xcb.x5.l)={vdd}
+ v(xcb.x6.l)={vdd} v(xcb.x7.l)={vdd} v(xcb.x8.l)={vdd} v(xcb.x9.l)={vdd} v(xcb.x10.l)={vdd} v(xcb.x11.l)={vdd}
+ v(xcb.x12.l)={vdd} v(xcb.x13.l)={vdd} v(xcb.x14.l)={vdd} v(xcb.x15.l)={vdd}
.tran 5p 25n 0 25p

* the written cells must flip (else the load was never applied): these measures feed chk_flip
.meas tran tfa when v(xca.x0.l)='0.9*vdd' rise=1
.meas tran tfb when v(xcb.x0.l)='0.1*vdd' fall=1
.meas tran chk_flip param='tfa*0+tfb*0'
* grounded-line rise during the access (AE high, CSL high within it), worst of the two columns
.meas tran risea max v(vssra) from=5n to=21n
.meas tran riseb max v(vsslb) from=5n to=21n
.meas tran dca find v(vssra) at=14.5n
.meas tran line_rise_dc_mv param='dca*1e3'
.meas tran line_rise_mv param='max(risea,riseb)*1e3+chk_flip'
* raised-line time: AE 50% at the drivers' pin to the line at VDD - 10 mV, worst of the two
.meas tran tae when v(ae)='0.5*vdd' rise=1
.meas tran tupa when v(vssla)='vdd-0.01' rise=1
.meas tran tupb when v(vssrb)='vdd-0.01' rise=1
.meas tran t_line_up_ns param='(max(tupa,tupb)-tae)*1e9'
* line fall at the end of the access: AE 50% fall to the line below 10% of VDD
.meas tran taef when v(ae)='0.5*vdd' fall=1
.meas tran tdna when v(vssla)='0.1*vdd' fall=1
.meas tran tdnb when v(vssrb)='0.1*vdd' fall=1
.meas tran t_line_down_ns param='(max(tdna,tdnb)-taef)*1e9'
* CSL: CSLE 50% to CSL 50%, rise and fall, and the CSL 10-90% rise time
.meas tran tcr trig v(csle) val='0.5*vdd' rise=1 targ v(csla) val='0.5*vdd' rise=1
.meas tran tcf trig v(csle) val='0.5*vdd' fall=1 targ v(csla) val='0.5*vdd' fall=1
.meas tran t_csl_ns param='max(tcr,tcf)*1e9'
.meas tran tce trig v(csla) val='0.1*vdd' rise=1 targ v(csla) val='0.9*vdd' rise=1
.meas tran t_csl_edge_ns param='tce*1e9'
* unselected driver: its CSL and lines stay at ground (mV, worst)
.meas tran u1 max v(cslu) from=0 to=25n
.meas tran u2 max v(vsslu) from=0 to=25n
.meas tran u3 max v(vssru) from=0 to=25n
.meas tran unsel_max_mv param='max(u1,max(u2,u3))*1e3'
* column-half-selected cells must not flip: one per column (they are identical without mismatch);
* its 1-node at the end, counted if below VDD/2, and its lowest value while CSL is high
.meas tran ha find v(xca.x1.h) at=24n
.meas tran hb find v(xcb.x15.l) at=24n
.meas tran hsel_flips param='(ha < 0.5*vdd ? 1 : 0) + (hb < 0.5*vdd ? 1 : 0)'
.meas tran hmina min v(xca.x8.h) from=10n to=24n
.meas tran hminb min v(xcb.x8.l) from=10n to=24n
.meas tran hsel_node_min_mv param='min(hmina,hminb)*1e3'
.end
