* RevTenCell pattern bench: whole macro driven by the access sequencer, rows 0, 7, 8, 15
* Background rows are read before their columns are written, so the Y nodes left by a read meet the
* later writes.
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

* STIMULUS, SEQUENCER, DRIVERS, INITIAL MAP, SAMPLED NODES
.include generated/pattern.inc

* ANALYSIS
* KLU solves the 10,000-node matrix about twice as fast as the default solver. tstep 5 ns sets the
* grid of linearize below. The 2.5 ns maximum step stays below d_cosim's output delay (4.8 ns), so
* that no sequencer output falls behind an accepted step.
* The deck keeps the sign-off's reltol (1e-4) and loosens trtol to 14 (7 elsewhere), with far fewer
* time points. With the leaves extracted, reltol 3e-4 (taken in the third release) stopped 5 of the
* 11 runs with 'timestep too small' at a background cell's floating Y node, and so did 3e-4 with
* trtol 7; 1e-4 with trtol 14 passed the same runs. The hold margin on the raw time points moved by
* under 2 mV between trtol 14 and 7 at fs 0.9 V and ff 1.32 V (doc/design-notes.md). rshunt of
* 1 pA/V, as in the read and write decks, keeps floating nodes tied.
.options klu
.options rshunt=1e12
.tran 5n {t_stop} 0 2.5n

.control
* With any XSPICE device ngspice sets trtol to xtrtol, 1 unless set: that doubled the time points.
set xtrtol=14
save $samples v(pch_n) v(wle) v(csle) v(ae) v(sae) v(a0) v(d0)
run
rusage tranpoints traniter trantime
set wr_singlescale
set wr_vecnames

* HOLD MARGIN ON THE RAW TIME POINTS
* The smallest |L - H| over the cells not being accessed at every point the simulator took, so that a
* dip between two points of the 5 ns grid below is seen. An accessed cell carries 10 V more while its
* word's access runs.
let hold_raw = 10 + 0 * time
let cell = 1
foreach node_l $hold_l
  let gap = abs($node_l - $hold_h[$&cell]) + 10 * $hold_mask[$&cell]
  let hold_raw = hold_raw + (gap - hold_raw) * (gap lt hold_raw)
  let cell = cell + 1
end
wrdata pattern_hold.dat hold_raw

* WAVEFORMS FOR THE DATASHEET
wrdata pattern_wave.dat v(pch_n) v(wle) v(csle) v(ae) v(sae) v(a0) v(d0) v(q0)

* SAMPLES FOR THE SCORER
* Resampled on the 5 ns grid, every slot's middle.
linearize $samples
wrdata pattern.dat $samples
quit
.endc
.end
