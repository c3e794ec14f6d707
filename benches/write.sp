* RevTenCell write bench: whole macro, a word that flips all four bits
* Background checkerboard with word (8,1) = 0000: write 1111, write 0000, read back. Figure
* t_write_ns; revmeas.pattern also scores the array map after each access (write.expect.json).
.include ../spice/revtencell.spice

* SUPPLIES
* The macro's supply carries the macro alone; the drivers and loads have their own.
Vsup vdd 0 {vdd}
Vio vio 0 {vdd}

* MACRO AND OUTPUT LOADS
xdut vdd 0 a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 q3 q2 q1 q0 pch_n wle csle ae sae ret revtencell
xql0 qb0 q0 vio 0 sg13g2_inv_1
xql1 qb1 q1 vio 0 sg13g2_inv_1
xql2 qb2 q2 vio 0 sg13g2_inv_1
xql3 qb3 q3 vio 0 sg13g2_inv_1

* DRIVERS, INITIAL MAP, SAMPLED NODES
.include generated/write.inc

* MEASURES
* t_write = (node crossing 90% of VDD rising) - (later of WL and CSL 50% rise), worst bit of both
* writes. A cell that never flips has no crossing and fails the figure. The first
* write wakes the macro from retention (the operating point's settled state).
* Also printed: the peak rise of the grounded assist line of the written
* columns and of the row's tail node VT while CSL is high.
.meas tran twl0 WHEN v(xdut.wl8)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran tcsl0_0 WHEN v(xdut.csl1)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran tn0_0 WHEN v(xdut.xarr.xr8c1_l)='0.9*vdd' RISE=1 TD={t_acc0}
.meas tran tw0_0 PARAM='tn0_0-max(twl0,tcsl0_0)'
.meas tran ln0_0 MAX v(xdut.vssr1) FROM={t_acc0+2*slot} TO={t_acc0+3*slot}
.meas tran tcsl0_1 WHEN v(xdut.csl5)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran tn0_1 WHEN v(xdut.xarr.xr8c5_l)='0.9*vdd' RISE=1 TD={t_acc0}
.meas tran tw0_1 PARAM='tn0_1-max(twl0,tcsl0_1)'
.meas tran ln0_1 MAX v(xdut.vssr5) FROM={t_acc0+2*slot} TO={t_acc0+3*slot}
.meas tran tcsl0_2 WHEN v(xdut.csl9)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran tn0_2 WHEN v(xdut.xarr.xr8c9_l)='0.9*vdd' RISE=1 TD={t_acc0}
.meas tran tw0_2 PARAM='tn0_2-max(twl0,tcsl0_2)'
.meas tran ln0_2 MAX v(xdut.vssr9) FROM={t_acc0+2*slot} TO={t_acc0+3*slot}
.meas tran tcsl0_3 WHEN v(xdut.csl13)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran tn0_3 WHEN v(xdut.xarr.xr8c13_l)='0.9*vdd' RISE=1 TD={t_acc0}
.meas tran tw0_3 PARAM='tn0_3-max(twl0,tcsl0_3)'
.meas tran ln0_3 MAX v(xdut.vssr13) FROM={t_acc0+2*slot} TO={t_acc0+3*slot}
.meas tran vt0 MAX v(xdut.xarr.vt8) FROM={t_acc0+2*slot} TO={t_acc0+3*slot}
.meas tran twl1 WHEN v(xdut.wl8)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran tcsl1_0 WHEN v(xdut.csl1)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran tn1_0 WHEN v(xdut.xarr.xr8c1_h)='0.9*vdd' RISE=1 TD={t_acc1}
.meas tran tw1_0 PARAM='tn1_0-max(twl1,tcsl1_0)'
.meas tran ln1_0 MAX v(xdut.vssl1) FROM={t_acc1+2*slot} TO={t_acc1+3*slot}
.meas tran tcsl1_1 WHEN v(xdut.csl5)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran tn1_1 WHEN v(xdut.xarr.xr8c5_h)='0.9*vdd' RISE=1 TD={t_acc1}
.meas tran tw1_1 PARAM='tn1_1-max(twl1,tcsl1_1)'
.meas tran ln1_1 MAX v(xdut.vssl5) FROM={t_acc1+2*slot} TO={t_acc1+3*slot}
.meas tran tcsl1_2 WHEN v(xdut.csl9)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran tn1_2 WHEN v(xdut.xarr.xr8c9_h)='0.9*vdd' RISE=1 TD={t_acc1}
.meas tran tw1_2 PARAM='tn1_2-max(twl1,tcsl1_2)'
.meas tran ln1_2 MAX v(xdut.vssl9) FROM={t_acc1+2*slot} TO={t_acc1+3*slot}
.meas tran tcsl1_3 WHEN v(xdut.csl13)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran tn1_3 WHEN v(xdut.xarr.xr8c13_h)='0.9*vdd' RISE=1 TD={t_acc1}
.meas tran tw1_3 PARAM='tn1_3-max(twl1,tcsl1_3)'
.meas tran ln1_3 MAX v(xdut.vssl13) FROM={t_acc1+2*slot} TO={t_acc1+3*slot}
.meas tran vt1 MAX v(xdut.xarr.vt8) FROM={t_acc1+2*slot} TO={t_acc1+3*slot}
* Assist before CSL (D44): the raised line of each written column (VSSL for a 1, VSSR for a 0)
* at VDD - 10 mV to that column's CSL at 10%, rising; positive when the line is up before CSL
* rises. Figure t_assist_csl_ns, the least of the eight; a line that never gets up fails it.
.meas tran tup0_0 WHEN v(xdut.vssl1)='vdd-0.01' RISE=1 TD={t_acc0}
.meas tran tcs100_0 WHEN v(xdut.csl1)='0.1*vdd' RISE=1 TD={t_acc0}
.meas tran as0_0 PARAM='tcs100_0-tup0_0'
.meas tran tup0_1 WHEN v(xdut.vssl5)='vdd-0.01' RISE=1 TD={t_acc0}
.meas tran tcs100_1 WHEN v(xdut.csl5)='0.1*vdd' RISE=1 TD={t_acc0}
.meas tran as0_1 PARAM='tcs100_1-tup0_1'
.meas tran tup0_2 WHEN v(xdut.vssl9)='vdd-0.01' RISE=1 TD={t_acc0}
.meas tran tcs100_2 WHEN v(xdut.csl9)='0.1*vdd' RISE=1 TD={t_acc0}
.meas tran as0_2 PARAM='tcs100_2-tup0_2'
.meas tran tup0_3 WHEN v(xdut.vssl13)='vdd-0.01' RISE=1 TD={t_acc0}
.meas tran tcs100_3 WHEN v(xdut.csl13)='0.1*vdd' RISE=1 TD={t_acc0}
.meas tran as0_3 PARAM='tcs100_3-tup0_3'
.meas tran tup1_0 WHEN v(xdut.vssr1)='vdd-0.01' RISE=1 TD={t_acc1}
.meas tran tcs101_0 WHEN v(xdut.csl1)='0.1*vdd' RISE=1 TD={t_acc1}
.meas tran as1_0 PARAM='tcs101_0-tup1_0'
.meas tran tup1_1 WHEN v(xdut.vssr5)='vdd-0.01' RISE=1 TD={t_acc1}
.meas tran tcs101_1 WHEN v(xdut.csl5)='0.1*vdd' RISE=1 TD={t_acc1}
.meas tran as1_1 PARAM='tcs101_1-tup1_1'
.meas tran tup1_2 WHEN v(xdut.vssr9)='vdd-0.01' RISE=1 TD={t_acc1}
.meas tran tcs101_2 WHEN v(xdut.csl9)='0.1*vdd' RISE=1 TD={t_acc1}
.meas tran as1_2 PARAM='tcs101_2-tup1_2'
.meas tran tup1_3 WHEN v(xdut.vssr13)='vdd-0.01' RISE=1 TD={t_acc1}
.meas tran tcs101_3 WHEN v(xdut.csl13)='0.1*vdd' RISE=1 TD={t_acc1}
.meas tran as1_3 PARAM='tcs101_3-tup1_3'
.meas tran t_assist_csl_ns PARAM='1e9*min(min(min(min(min(min(min(as0_0,as0_1),as0_2),as0_3),as1_0),as1_1),as1_2),as1_3)'
.meas tran t_write_ns PARAM='1e9*max(max(max(max(max(max(max(tw0_0,tw0_1),tw0_2),tw0_3),tw1_0),tw1_1),tw1_2),tw1_3)'
.meas tran line_rise_mv PARAM='1e3*max(max(max(max(max(max(max(ln0_0,ln0_1),ln0_2),ln0_3),ln1_0),ln1_1),ln1_2),ln1_3)'
.meas tran vt_rise_mv PARAM='1e3*max(vt0,vt1)'

* ANALYSIS
* 1 pA/V from every node to ground: at ss -40 C the floating retention nodes (bitlines, DL/DLB,
* gated rails) carry femtoamperes and the operating point was not found without it. It pulls
* those nodes towards ground, a harder start for the wake access, and is negligible elsewhere.
.options rshunt=1e12
* KLU is about twice as fast on this 10,000-node matrix. tstep 5 ns sets the grid of linearize.
.options klu
.tran 5n {t_stop} 0 0.2n

.control
* The operating point must be a DC solution (the settled retention state): optran off.
optran 1 1 1 0 1n 0
run
linearize $samples
set wr_singlescale
set wr_vecnames
wrdata write.dat $samples
quit
.endc
.end
