* RevTenCell sa_offset bench: input-referred offset of one sense amplifier behind its column load
* SAE is high for one slot and low for one slot, the shortest reset that the macro gives.
* Each bitline is fed through 1 kohm, because through 5 kohm the kick-back of the input pair broke
* the ramp's monotonic order.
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
xdut dl dlb sae q vdd 0 0 sa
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
