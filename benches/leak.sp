* RevTenCell hold-leakage bench: whole macro in retention
* Background checkerboard. Figure leak_na_per_bit with the blocks' parts; all 256 bits are checked
* at the end (revmeas.pattern with leak.expect.json: hold_upsets).
.include ../spice/revtencell.spice

* SUPPLIES
* The macro's supply carries the macro alone; the drivers and loads have their own.
Vsup vdd 0 {vdd}
Vio vio 0 {vdd}

* OUTPUT LOADS
xql0 qb0 q0 vio 0 sg13g2_inv_1
xql1 qb1 q1 vio 0 sg13g2_inv_1
xql2 qb2 q2 vio 0 sg13g2_inv_1
xql3 qb3 q3 vio 0 sg13g2_inv_1

* MACRO WITH ITS BLOCKS' AMMETERS, DRIVERS, INITIAL MAP, SAMPLED NODES
.include generated/leak.inc

* MEASURES
.save all i(Vam_array) i(Vam_predec) i(Vam_rowdrv) i(Vam_sg13g2_inv_2) i(Vam_colpre) i(Vam_coldrv) i(Vam_colmux) i(Vam_wrdrv) i(Vam_sa)
* Retention: PCH_N and RET high, every enable low (the sequencer's idle state). The transient starts
* from the operating point, where the floating bitlines sit at their DC level (a transient of this
* length does not reach it). Average macro supply current over the last 50 ns, per bit.
.meas tran ivdd AVG i(Vsup) FROM={t_stop-50n} TO={t_stop}
.meas tran leak_na_per_bit PARAM='-1e9*ivdd/256'
.meas tran leak_total_na PARAM='-1e9*ivdd'
* Blocks, in nA over all copies, from their own ammeters. colpre carries the bitline share of the
* cells' leakage (MN5/MN6) and array the core share (MP1/MP2); the residual is what reaches VDD
* around the ammeters and must stay near zero.
.meas tran i_array AVG i(Vam_array) FROM={t_stop-50n} TO={t_stop}
.meas tran i_predec AVG i(Vam_predec) FROM={t_stop-50n} TO={t_stop}
.meas tran i_rowdrv AVG i(Vam_rowdrv) FROM={t_stop-50n} TO={t_stop}
.meas tran i_sg13g2_inv_2 AVG i(Vam_sg13g2_inv_2) FROM={t_stop-50n} TO={t_stop}
.meas tran i_colpre AVG i(Vam_colpre) FROM={t_stop-50n} TO={t_stop}
.meas tran i_coldrv AVG i(Vam_coldrv) FROM={t_stop-50n} TO={t_stop}
.meas tran i_colmux AVG i(Vam_colmux) FROM={t_stop-50n} TO={t_stop}
.meas tran i_wrdrv AVG i(Vam_wrdrv) FROM={t_stop-50n} TO={t_stop}
.meas tran i_sa AVG i(Vam_sa) FROM={t_stop-50n} TO={t_stop}
.meas tran leak_rowdec_na PARAM='1e9*(i_rowdrv+i_predec+i_sg13g2_inv_2)'
.meas tran leak_coldrv_na PARAM='1e9*(i_coldrv)'
.meas tran leak_colpre_na PARAM='1e9*(i_colpre+i_colmux)'
.meas tran leak_wrdrv_na PARAM='1e9*(i_wrdrv)'
.meas tran leak_sa_na PARAM='1e9*(i_sa)'
.meas tran leak_array_na PARAM='1e9*(i_array)'
.meas tran leak_rowdrv_na PARAM='1e9*i_rowdrv'
.meas tran leak_predec_na PARAM='1e9*i_predec'
.meas tran leak_sninv_na PARAM='1e9*i_sg13g2_inv_2'
.meas tran leak_colmux_na PARAM='1e9*i_colmux'
.meas tran leak_blocks_na PARAM='1e9*(i_array+i_predec+i_rowdrv+i_sg13g2_inv_2+i_colpre+i_coldrv+i_colmux+i_wrdrv+i_sa)'
.meas tran leak_residual_na PARAM='leak_total_na-leak_blocks_na'
* Drift of the floating lines over the run, which is near zero when the start is the DC level
.meas tran bl_start FIND v(xdut.bl0) AT=0
.meas tran bl_end FIND v(xdut.bl0) AT={t_stop}
.meas tran dl_start FIND v(xdut.xb0.dl) AT=0
.meas tran dl_end FIND v(xdut.xb0.dl) AT={t_stop}
.meas tran bl_drift_mv PARAM='1e3*max(abs(bl_end-bl_start),abs(dl_end-dl_start))'

* ANALYSIS
* No KLU here: with the ammeters in series with VDD its gmin stepping did not finish in
* 400 s, where the default solver runs the whole bench in about 75 s.
.tran 5n {t_stop} 0 1n

.control
* The operating point must be a DC solution: optran off, so a point that Newton, gmin and source
* stepping do not find stops the run instead of coming from a transient.
optran 1 1 1 0 1n 0
run
linearize $samples
set wr_singlescale
set wr_vecnames
wrdata leak.dat $samples
quit
.endc
.end
