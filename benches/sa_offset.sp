* sa_offset bench: input-referred offset of one sense amplifier behind its column load, one sample
* The input difference d = V(DL) - V(DLB) is ramped from -40 mV to +40 mV and back over 80 SAE
* strobes (2 mV a strobe); revmeas.offset (post script) takes the d at which the decision changes on
* each ramp and prints their mean (offset_mv, signed) and their difference (hyst_mv).
* Inputs as in a read: the higher line stays at VDD, the other sits |d| below it.
* Load: the colmux (column 0 selected, S0 = VDD, S0_N = 0; the other three pairs parked at VDD as
* when precharged), 25 fF on each selected bitline (16 cells' access drains and wire) and 8 fF on
* DL/DLB (write driver and wire). Each bitline is fed from its ramp source through 1 kohm: the
* input pair draws its channel charge from the lines at every strobe, and with 5 kohm the lines sat
* 6% of d away from the source, which broke the ramp's monotony at its first strobe. The kick-back
* of a strobe still lands on DL behind the colmux gate. d is taken at the sense amplifier's pins at
* SAE's rise.
.param tstr=2.5n nstr=40 dmax=40m t0=2n
.param t1='t0+nstr*tstr' t2='t0+2*nstr*tstr' tm1='(t0+t1)/2' tm2='(t1+t2)/2'
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Vsdl sdl 0 pwl(0 {vdd-dmax} {t0} {vdd-dmax} {tm1} {vdd} {t1} {vdd} {tm2} {vdd} {t2} {vdd-dmax})
Vsdlb sdlb 0 pwl(0 {vdd} {t0} {vdd} {tm1} {vdd} {t1} {vdd-dmax} {tm2} {vdd} {t2} {vdd})
Rsbl sdl bl 1k
Cbl bl 0 25f
Rsblb sdlb blb 1k
Cblb blb 0 25f
xmux bl vdd vdd vdd blb vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl dlb vdd 0 colmux
Cdl dl 0 8f
Cdlb dlb 0 8f
* SAE: one strobe a step, high for 60% of it, 150 ps edges, through a kit buffer
Vsae saein 0 pulse(0 {vdd} {t0+0.25*tstr} 150p 150p {0.6*tstr-150p} {tstr})
xbsae sae saein vddd 0 sg13g2_buf_2
Csae sae 0 5f
xdut dl dlb sae q vdd 0 sa
xload qn q vddd 0 sg13g2_inv_1
Cq q 0 3f
* the output latch starts opposite to the first decision, so that the first strobe must flip it
.ic v(xdut.qb)=0 v(q)={vdd}
.tran 200p {t2+0.2*tstr}
.control
set wr_singlescale
set wr_vecnames
run
wrdata sa_offset.dat v(dl) v(dlb) v(sae) v(q) v(vdd)
.endc
.end
