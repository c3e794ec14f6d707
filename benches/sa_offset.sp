* sa_offset bench: input-referred offset of one sense amplifier behind its column load, one sample
* The input difference d = V(DL) - V(DLB) ramps from -40 mV to +40 mV and back over 80 strobes
* (2 mV a strobe). revmeas.offset (post script) takes the d at which the decision changes on each
* ramp and prints their mean (offset_mv, signed) and their difference (hyst_mv).
*
* Every strobe is a read's: SAE high for one whole 5 ns slot, then low for one slot. The macro gives
* at least seven slots of reset between reads, so one slot is the harder case for the reset and
* equalizers, and it keeps the run short. Q must hold a logic level at the end of the slot and again
* before the next strobe, so a decision still open after a slot fails the sample.
*
* Inputs as in a read: the higher line stays at VDD, the other sits |d| below it. Load: the colmux
* (column 0 selected, the other three pairs parked at VDD as when precharged), 25 fF on each
* selected bitline and 8 fF on DL/DLB. Each bitline is fed from its ramp source through 1 kohm,
* because the input pair draws its channel charge from the lines at every strobe and through 5 kohm
* that kick-back broke the ramp's monotonic order. d is read at the sense amplifier's pins at SAE's
* rise.
.options klu
.param tslot=5n nstr=40 dmax=40m t0=2n tstr='2*tslot'
.param t1='t0+nstr*tstr' t2='t0+2*nstr*tstr' tm1='(t0+t1)/2' tm2='(t1+t2)/2'
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}

* RAMP SOURCES AND COLUMN LOAD
Vsdl sdl 0 pwl(0 {vdd-dmax} {t0} {vdd-dmax} {tm1} {vdd} {t1} {vdd} {tm2} {vdd} {t2} {vdd-dmax})
Vsdlb sdlb 0 pwl(0 {vdd} {t0} {vdd} {tm1} {vdd} {t1} {vdd-dmax} {tm2} {vdd} {t2} {vdd})
Rsbl sdl bl 1k
Cbl bl 0 25f
Rsblb sdlb blb 1k
Cblb blb 0 25f
xmux bl vdd vdd vdd blb vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl dlb vdd 0 colmux
Cdl dl 0 8f
Cdlb dlb 0 8f

* SAE, ONE SLOT HIGH AND ONE LOW
Vsae saein 0 pulse(0 {vdd} {t0+0.25*tstr} 150p 150p {tslot-150p} {tstr})
xbsae sae saein vddd 0 sg13g2_buf_2
Csae sae 0 5f

* AMPLIFIER AND ITS OUTPUT LOAD
xdut dl dlb sae q vdd 0 sa
xload qn q vddd 0 sg13g2_inv_1
Cq q 0 3f

* The output latch starts opposite to the first decision, so the first strobe must flip it.
.ic v(xdut.qb)=0 v(q)={vdd}
.tran 200p {t2+0.2*tstr}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sa_offset.dat v(dl) v(dlb) v(sae) v(q) v(vdd)
.endc
.end
