* RevTenCell read bench: whole macro, timed read-1 and read-0
* Background checkerboard with word (15,3) = 0000 and (0,3) = 1111. Figures t_access_ns and
* split_mv; revmeas.pattern also scores the array map after each read (read.expect.json).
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
.include generated/read.inc

* MEASURES
* Access 0 reads the complement of access 1, so Q must move in access 1.
* Access 0: timed read-0 of row 15 from retention (bitlines at their settled level, gated rails
* down, Q = 1 from the operating point); access 1: timed read-1 of row 0; access 2: timed read-0
* of row 15. Read access = WL 50% rise
* to Q 50% (the later of the four bits); split = DL - DLB for a 1, DLB - DL for a 0, at SAE 50%
* rise (the smaller of the eight). A read that returns the held Q finds no edge and fails.
.meas tran ta0_0 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc0} TARG v(q0) VAL='0.5*vdd' FALL=1 TD={t_acc0}
.meas tran dl0_0 FIND v(xdut.xb0.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran dlb0_0 FIND v(xdut.xb0.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran sp0_0 PARAM='dlb0_0-dl0_0'
.meas tran ta0_1 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc0} TARG v(q1) VAL='0.5*vdd' FALL=1 TD={t_acc0}
.meas tran dl0_1 FIND v(xdut.xb1.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran dlb0_1 FIND v(xdut.xb1.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran sp0_1 PARAM='dlb0_1-dl0_1'
.meas tran ta0_2 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc0} TARG v(q2) VAL='0.5*vdd' FALL=1 TD={t_acc0}
.meas tran dl0_2 FIND v(xdut.xb2.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran dlb0_2 FIND v(xdut.xb2.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran sp0_2 PARAM='dlb0_2-dl0_2'
.meas tran ta0_3 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc0} TARG v(q3) VAL='0.5*vdd' FALL=1 TD={t_acc0}
.meas tran dl0_3 FIND v(xdut.xb3.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran dlb0_3 FIND v(xdut.xb3.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc0}
.meas tran sp0_3 PARAM='dlb0_3-dl0_3'
.meas tran ta1_0 TRIG v(xdut.wl0) VAL='0.5*vdd' RISE=1 TD={t_acc1} TARG v(q0) VAL='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dl1_0 FIND v(xdut.xb0.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dlb1_0 FIND v(xdut.xb0.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran sp1_0 PARAM='dl1_0-dlb1_0'
.meas tran ta1_1 TRIG v(xdut.wl0) VAL='0.5*vdd' RISE=1 TD={t_acc1} TARG v(q1) VAL='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dl1_1 FIND v(xdut.xb1.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dlb1_1 FIND v(xdut.xb1.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran sp1_1 PARAM='dl1_1-dlb1_1'
.meas tran ta1_2 TRIG v(xdut.wl0) VAL='0.5*vdd' RISE=1 TD={t_acc1} TARG v(q2) VAL='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dl1_2 FIND v(xdut.xb2.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dlb1_2 FIND v(xdut.xb2.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran sp1_2 PARAM='dl1_2-dlb1_2'
.meas tran ta1_3 TRIG v(xdut.wl0) VAL='0.5*vdd' RISE=1 TD={t_acc1} TARG v(q3) VAL='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dl1_3 FIND v(xdut.xb3.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran dlb1_3 FIND v(xdut.xb3.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc1}
.meas tran sp1_3 PARAM='dl1_3-dlb1_3'
.meas tran ta2_0 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc2} TARG v(q0) VAL='0.5*vdd' FALL=1 TD={t_acc2}
.meas tran dl2_0 FIND v(xdut.xb0.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran dlb2_0 FIND v(xdut.xb0.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran sp2_0 PARAM='dlb2_0-dl2_0'
.meas tran ta2_1 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc2} TARG v(q1) VAL='0.5*vdd' FALL=1 TD={t_acc2}
.meas tran dl2_1 FIND v(xdut.xb1.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran dlb2_1 FIND v(xdut.xb1.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran sp2_1 PARAM='dlb2_1-dl2_1'
.meas tran ta2_2 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc2} TARG v(q2) VAL='0.5*vdd' FALL=1 TD={t_acc2}
.meas tran dl2_2 FIND v(xdut.xb2.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran dlb2_2 FIND v(xdut.xb2.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran sp2_2 PARAM='dlb2_2-dl2_2'
.meas tran ta2_3 TRIG v(xdut.wl15) VAL='0.5*vdd' RISE=1 TD={t_acc2} TARG v(q3) VAL='0.5*vdd' FALL=1 TD={t_acc2}
.meas tran dl2_3 FIND v(xdut.xb3.dl) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran dlb2_3 FIND v(xdut.xb3.dlb) WHEN v(sae)='0.5*vdd' RISE=1 TD={t_acc2}
.meas tran sp2_3 PARAM='dlb2_3-dl2_3'
.meas tran t_access_ns PARAM='1e9*max(max(max(max(max(max(max(max(max(max(max(ta0_0,ta0_1),ta0_2),ta0_3),ta1_0),ta1_1),ta1_2),ta1_3),ta2_0),ta2_1),ta2_2),ta2_3)'
.meas tran split_mv PARAM='1e3*min(min(min(min(min(min(min(min(min(min(min(sp0_0,sp0_1),sp0_2),sp0_3),sp1_0),sp1_1),sp1_2),sp1_3),sp2_0),sp2_1),sp2_2),sp2_3)'
.meas tran t_access_wake_ns PARAM='1e9*max(max(max(ta0_0,ta0_1),ta0_2),ta0_3)'
* WL 50% to a 50 mV split of bit 0 in the read-1 (five times the 10 mV offset-sigma target).
* The split is taken between the lines, because DL sits about 20 mV above VDD after the precharge.
Bsplit split0 0 V=v(xdut.xb0.dl)-v(xdut.xb0.dlb)
.meas tran t_split50 TRIG v(xdut.wl0) VAL='0.5*vdd' RISE=1 TD={t_acc1} TARG v(split0) VAL=0.05 RISE=1 TD={t_acc1}
.meas tran t_split50_ns PARAM='1e9*t_split50'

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
set wr_singlescale
set wr_vecnames

* WAVEFORMS FOR THE DATASHEET
wrdata read_wave.dat v(wle) v(xdut.wl0) v(xdut.xb0.dl) v(xdut.xb0.dlb) v(sae) v(q0)

* SAMPLES FOR THE SCORER
linearize $samples
wrdata read.dat $samples
quit
.endc
.end
