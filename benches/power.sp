* RevTenCell power bench: whole macro, writes and reads alternating
* Background checkerboard, with column address 1 of every bit at 0 in all rows. Figure power_uw
* (macro supply only) with the energy of each kind of access by block.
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
.include generated/power.inc

* MEASURES
* Power = VDD x average macro supply current over four accesses (write, read, write, read: one
* access every 40 ns). power_cb_uw: word (5,0) on the checkerboard background (about half the
* cells of a written column hold the opposite data); power_opp_uw: writes into all-opposite
* columns (the disturb current of column-half-selected cells, design review D3).
* power_uw is the larger of the two.
.meas tran icb AVG i(Vsup) FROM={t_acc0} TO={t_acc4}
.meas tran iopp AVG i(Vsup) FROM={t_acc4} TO={t_acc8}
.meas tran power_cb_uw PARAM='-1e6*vdd*icb'
.meas tran power_opp_uw PARAM='-1e6*vdd*iopp'
.meas tran power_uw PARAM='max(power_cb_uw,power_opp_uw)'
* Energy of each 40 ns access, in pJ, for the macro and for each block from its own ammeter:
* writes on the checkerboard (accesses 0, 2), writes into all-opposite columns (4, 6) and reads
* (1, 3, 5, 7, mean). A block's idle current in the access counts as its own.
.meas tran q0 INTEG i(Vsup) FROM={t_acc0} TO={t_acc1}
.meas tran q0_array INTEG i(Vam_array) FROM={t_acc0} TO={t_acc1}
.meas tran q0_predec INTEG i(Vam_predec) FROM={t_acc0} TO={t_acc1}
.meas tran q0_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc0} TO={t_acc1}
.meas tran q0_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc0} TO={t_acc1}
.meas tran q0_colpre INTEG i(Vam_colpre) FROM={t_acc0} TO={t_acc1}
.meas tran q0_coldrv INTEG i(Vam_coldrv) FROM={t_acc0} TO={t_acc1}
.meas tran q0_colmux INTEG i(Vam_colmux) FROM={t_acc0} TO={t_acc1}
.meas tran q0_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc0} TO={t_acc1}
.meas tran q0_sa INTEG i(Vam_sa) FROM={t_acc0} TO={t_acc1}
.meas tran q1 INTEG i(Vsup) FROM={t_acc1} TO={t_acc2}
.meas tran q1_array INTEG i(Vam_array) FROM={t_acc1} TO={t_acc2}
.meas tran q1_predec INTEG i(Vam_predec) FROM={t_acc1} TO={t_acc2}
.meas tran q1_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc1} TO={t_acc2}
.meas tran q1_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc1} TO={t_acc2}
.meas tran q1_colpre INTEG i(Vam_colpre) FROM={t_acc1} TO={t_acc2}
.meas tran q1_coldrv INTEG i(Vam_coldrv) FROM={t_acc1} TO={t_acc2}
.meas tran q1_colmux INTEG i(Vam_colmux) FROM={t_acc1} TO={t_acc2}
.meas tran q1_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc1} TO={t_acc2}
.meas tran q1_sa INTEG i(Vam_sa) FROM={t_acc1} TO={t_acc2}
.meas tran q2 INTEG i(Vsup) FROM={t_acc2} TO={t_acc3}
.meas tran q2_array INTEG i(Vam_array) FROM={t_acc2} TO={t_acc3}
.meas tran q2_predec INTEG i(Vam_predec) FROM={t_acc2} TO={t_acc3}
.meas tran q2_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc2} TO={t_acc3}
.meas tran q2_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc2} TO={t_acc3}
.meas tran q2_colpre INTEG i(Vam_colpre) FROM={t_acc2} TO={t_acc3}
.meas tran q2_coldrv INTEG i(Vam_coldrv) FROM={t_acc2} TO={t_acc3}
.meas tran q2_colmux INTEG i(Vam_colmux) FROM={t_acc2} TO={t_acc3}
.meas tran q2_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc2} TO={t_acc3}
.meas tran q2_sa INTEG i(Vam_sa) FROM={t_acc2} TO={t_acc3}
.meas tran q3 INTEG i(Vsup) FROM={t_acc3} TO={t_acc4}
.meas tran q3_array INTEG i(Vam_array) FROM={t_acc3} TO={t_acc4}
.meas tran q3_predec INTEG i(Vam_predec) FROM={t_acc3} TO={t_acc4}
.meas tran q3_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc3} TO={t_acc4}
.meas tran q3_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc3} TO={t_acc4}
.meas tran q3_colpre INTEG i(Vam_colpre) FROM={t_acc3} TO={t_acc4}
.meas tran q3_coldrv INTEG i(Vam_coldrv) FROM={t_acc3} TO={t_acc4}
.meas tran q3_colmux INTEG i(Vam_colmux) FROM={t_acc3} TO={t_acc4}
.meas tran q3_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc3} TO={t_acc4}
.meas tran q3_sa INTEG i(Vam_sa) FROM={t_acc3} TO={t_acc4}
.meas tran q4 INTEG i(Vsup) FROM={t_acc4} TO={t_acc5}
.meas tran q4_array INTEG i(Vam_array) FROM={t_acc4} TO={t_acc5}
.meas tran q4_predec INTEG i(Vam_predec) FROM={t_acc4} TO={t_acc5}
.meas tran q4_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc4} TO={t_acc5}
.meas tran q4_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc4} TO={t_acc5}
.meas tran q4_colpre INTEG i(Vam_colpre) FROM={t_acc4} TO={t_acc5}
.meas tran q4_coldrv INTEG i(Vam_coldrv) FROM={t_acc4} TO={t_acc5}
.meas tran q4_colmux INTEG i(Vam_colmux) FROM={t_acc4} TO={t_acc5}
.meas tran q4_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc4} TO={t_acc5}
.meas tran q4_sa INTEG i(Vam_sa) FROM={t_acc4} TO={t_acc5}
.meas tran q5 INTEG i(Vsup) FROM={t_acc5} TO={t_acc6}
.meas tran q5_array INTEG i(Vam_array) FROM={t_acc5} TO={t_acc6}
.meas tran q5_predec INTEG i(Vam_predec) FROM={t_acc5} TO={t_acc6}
.meas tran q5_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc5} TO={t_acc6}
.meas tran q5_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc5} TO={t_acc6}
.meas tran q5_colpre INTEG i(Vam_colpre) FROM={t_acc5} TO={t_acc6}
.meas tran q5_coldrv INTEG i(Vam_coldrv) FROM={t_acc5} TO={t_acc6}
.meas tran q5_colmux INTEG i(Vam_colmux) FROM={t_acc5} TO={t_acc6}
.meas tran q5_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc5} TO={t_acc6}
.meas tran q5_sa INTEG i(Vam_sa) FROM={t_acc5} TO={t_acc6}
.meas tran q6 INTEG i(Vsup) FROM={t_acc6} TO={t_acc7}
.meas tran q6_array INTEG i(Vam_array) FROM={t_acc6} TO={t_acc7}
.meas tran q6_predec INTEG i(Vam_predec) FROM={t_acc6} TO={t_acc7}
.meas tran q6_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc6} TO={t_acc7}
.meas tran q6_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc6} TO={t_acc7}
.meas tran q6_colpre INTEG i(Vam_colpre) FROM={t_acc6} TO={t_acc7}
.meas tran q6_coldrv INTEG i(Vam_coldrv) FROM={t_acc6} TO={t_acc7}
.meas tran q6_colmux INTEG i(Vam_colmux) FROM={t_acc6} TO={t_acc7}
.meas tran q6_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc6} TO={t_acc7}
.meas tran q6_sa INTEG i(Vam_sa) FROM={t_acc6} TO={t_acc7}
.meas tran q7 INTEG i(Vsup) FROM={t_acc7} TO={t_acc8}
.meas tran q7_array INTEG i(Vam_array) FROM={t_acc7} TO={t_acc8}
.meas tran q7_predec INTEG i(Vam_predec) FROM={t_acc7} TO={t_acc8}
.meas tran q7_rowdrv INTEG i(Vam_rowdrv) FROM={t_acc7} TO={t_acc8}
.meas tran q7_sg13g2_inv_2 INTEG i(Vam_sg13g2_inv_2) FROM={t_acc7} TO={t_acc8}
.meas tran q7_colpre INTEG i(Vam_colpre) FROM={t_acc7} TO={t_acc8}
.meas tran q7_coldrv INTEG i(Vam_coldrv) FROM={t_acc7} TO={t_acc8}
.meas tran q7_colmux INTEG i(Vam_colmux) FROM={t_acc7} TO={t_acc8}
.meas tran q7_wrdrv INTEG i(Vam_wrdrv) FROM={t_acc7} TO={t_acc8}
.meas tran q7_sa INTEG i(Vam_sa) FROM={t_acc7} TO={t_acc8}
.meas tran e_wcb_pj PARAM='-1e12*vdd*(q0+q2)/2'
.meas tran e_wopp_pj PARAM='-1e12*vdd*(q4+q6)/2'
.meas tran e_read_pj PARAM='-1e12*vdd*(q1+q3+q5+q7)/4'
.meas tran e_wcb_rowdec_pj PARAM='1e12*vdd*(q0_rowdrv+q0_predec+q0_sg13g2_inv_2+q2_rowdrv+q2_predec+q2_sg13g2_inv_2)/2'
.meas tran e_wopp_rowdec_pj PARAM='1e12*vdd*(q4_rowdrv+q4_predec+q4_sg13g2_inv_2+q6_rowdrv+q6_predec+q6_sg13g2_inv_2)/2'
.meas tran e_read_rowdec_pj PARAM='1e12*vdd*(q1_rowdrv+q1_predec+q1_sg13g2_inv_2+q3_rowdrv+q3_predec+q3_sg13g2_inv_2+q5_rowdrv+q5_predec+q5_sg13g2_inv_2+q7_rowdrv+q7_predec+q7_sg13g2_inv_2)/4'
.meas tran e_wcb_coldrv_pj PARAM='1e12*vdd*(q0_coldrv+q2_coldrv)/2'
.meas tran e_wopp_coldrv_pj PARAM='1e12*vdd*(q4_coldrv+q6_coldrv)/2'
.meas tran e_read_coldrv_pj PARAM='1e12*vdd*(q1_coldrv+q3_coldrv+q5_coldrv+q7_coldrv)/4'
.meas tran e_wcb_colpre_pj PARAM='1e12*vdd*(q0_colpre+q0_colmux+q2_colpre+q2_colmux)/2'
.meas tran e_wopp_colpre_pj PARAM='1e12*vdd*(q4_colpre+q4_colmux+q6_colpre+q6_colmux)/2'
.meas tran e_read_colpre_pj PARAM='1e12*vdd*(q1_colpre+q1_colmux+q3_colpre+q3_colmux+q5_colpre+q5_colmux+q7_colpre+q7_colmux)/4'
.meas tran e_wcb_wrdrv_pj PARAM='1e12*vdd*(q0_wrdrv+q2_wrdrv)/2'
.meas tran e_wopp_wrdrv_pj PARAM='1e12*vdd*(q4_wrdrv+q6_wrdrv)/2'
.meas tran e_read_wrdrv_pj PARAM='1e12*vdd*(q1_wrdrv+q3_wrdrv+q5_wrdrv+q7_wrdrv)/4'
.meas tran e_wcb_sa_pj PARAM='1e12*vdd*(q0_sa+q2_sa)/2'
.meas tran e_wopp_sa_pj PARAM='1e12*vdd*(q4_sa+q6_sa)/2'
.meas tran e_read_sa_pj PARAM='1e12*vdd*(q1_sa+q3_sa+q5_sa+q7_sa)/4'
.meas tran e_wcb_array_pj PARAM='1e12*vdd*(q0_array+q2_array)/2'
.meas tran e_wopp_array_pj PARAM='1e12*vdd*(q4_array+q6_array)/2'
.meas tran e_read_array_pj PARAM='1e12*vdd*(q1_array+q3_array+q5_array+q7_array)/4'
* The array's share of a write, split (revmeas/energy.py, printed by the scorer): e_wcb_hsel_cells_pj
* and e_wopp_hsel_cells_pj are the column-half-selected cells of the written columns: the charge each
* written column's cells send into its grounded assist line over the CSL pulse (a 0 V ammeter Vln_*
* between the array and the column driver), less the written cell's share (what the line carries
* above the half-selected cells' steady current before the written cell has flipped), times VDD.
* e_wcb_write_cells_pj and e_wopp_write_cells_pj are the array's supply energy over the write less
* that over the read after it (leakage, word line) less the half-selected cells': the written cells'
* flip, their current into the line before it, and CSL's coupling into the cells. e_*_line_pj is the
* grounded lines' whole charge times VDD. Each is the mean of the two writes of its kind.
* Every access's blocks against the macro's supply: must stay near zero.
.meas tran e_residual_pj PARAM='-1e12*vdd*(q0+q1+q2+q3+q4+q5+q6+q7)-1e12*vdd*(q0_array+q0_predec+q0_rowdrv+q0_sg13g2_inv_2+q0_colpre+q0_coldrv+q0_colmux+q0_wrdrv+q0_sa+q1_array+q1_predec+q1_rowdrv+q1_sg13g2_inv_2+q1_colpre+q1_coldrv+q1_colmux+q1_wrdrv+q1_sa+q2_array+q2_predec+q2_rowdrv+q2_sg13g2_inv_2+q2_colpre+q2_coldrv+q2_colmux+q2_wrdrv+q2_sa+q3_array+q3_predec+q3_rowdrv+q3_sg13g2_inv_2+q3_colpre+q3_coldrv+q3_colmux+q3_wrdrv+q3_sa+q4_array+q4_predec+q4_rowdrv+q4_sg13g2_inv_2+q4_colpre+q4_coldrv+q4_colmux+q4_wrdrv+q4_sa+q5_array+q5_predec+q5_rowdrv+q5_sg13g2_inv_2+q5_colpre+q5_coldrv+q5_colmux+q5_wrdrv+q5_sa+q6_array+q6_predec+q6_rowdrv+q6_sg13g2_inv_2+q6_colpre+q6_coldrv+q6_colmux+q6_wrdrv+q6_sa+q7_array+q7_predec+q7_rowdrv+q7_sg13g2_inv_2+q7_colpre+q7_coldrv+q7_colmux+q7_wrdrv+q7_sa)'

* ANALYSIS
* No KLU here: with the ammeters in series with VDD its gmin stepping stalls (leak bench).
.tran 5n {t_stop} 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
* Raw time points of the array's supply, the written columns' assist lines and their CSL, before
* linearize: the write energy split below is taken from them.
wrdata power_lines.dat $energy
linearize $samples
wrdata power.dat $samples
quit
.endc
.end
