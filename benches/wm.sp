* RevTenCell wm bench: write margin with the column assist on, by a slow word-line sweep
* WL is swept over 50 ns because the flip lags the static fold: at tt the margin reads 235 mV with a
* 20 ns sweep and 250 mV with 50 ns. The lag makes the figure smaller.
* CSL rises 5 ns before WL leaves ground, so a cell flipped by CSL and the assist alone fails the sample.
.include slice.inc
.param dat=1

Vsup vdd 0 {vdd}
* bench drivers' own supply
Vio vio 0 {vdd}

xs bl blb wl pd pch_n s d ae csle dl dlb csl vssl vssr vt vdd 0 mslice

* Controls through kit buffers, in the macro's write order: precharge off, column selected, data,
* AE, then CSLE. The bitlines are driven by the column's own write driver through the column mux.
Vs_pch s_pch 0 pwl(0 0 0.2n 0 0.35n {vdd})
xdr_pch pch_n s_pch vio 0 sg13g2_buf_2
Vs_s   s_s   0 {vdd}
xdr_s  s  s_s  vio 0 sg13g2_buf_2
Vs_d   s_d   0 {vdd*dat}
xdr_d  d  s_d  vio 0 sg13g2_buf_2
Vs_ae  s_ae  0 pwl(0 0 0.5n 0 0.65n {vdd})
xdr_ae ae s_ae vio 0 sg13g2_buf_2
Vs_cs  s_cs  0 pwl(0 0 1n 0 1.15n {vdd})
xdr_cs csle s_cs vio 0 sg13g2_buf_2
Vs_pd  s_pd  0 {vdd}
xdr_pd pd s_pd vio 0 sg13g2_buf_2
* the swept word line
Vwl wl 0 pwl(0 0 6n 0 56n {vdd})

.ic v(xs.xdut.l)={vdd*(1-dat)} v(xs.xdut.h)={vdd*dat} v(xs.xc1.l)={vdd*(1-dat)} v(xs.xc1.h)={vdd*dat}
+ v(xs.xc2.l)={vdd*(1-dat)} v(xs.xc2.h)={vdd*dat} v(xs.xc3.l)={vdd*(1-dat)} v(xs.xc3.h)={vdd*dat}
+ v(xs.xc4.l)={vdd*(1-dat)} v(xs.xc4.h)={vdd*dat} v(xs.xc5.l)={vdd*(1-dat)} v(xs.xc5.h)={vdd*dat}
+ v(xs.xc6.l)={vdd*(1-dat)} v(xs.xc6.h)={vdd*dat} v(xs.xc7.l)={vdd*(1-dat)} v(xs.xc7.h)={vdd*dat}
+ v(xs.xc8.l)={vdd*(1-dat)} v(xs.xc8.h)={vdd*dat} v(xs.xc9.l)={vdd*(1-dat)} v(xs.xc9.h)={vdd*dat}
+ v(xs.xc10.l)={vdd*(1-dat)} v(xs.xc10.h)={vdd*dat} v(xs.xc11.l)={vdd*(1-dat)} v(xs.xc11.h)={vdd*dat}
+ v(xs.xc12.l)={vdd*(1-dat)} v(xs.xc12.h)={vdd*dat} v(xs.xc13.l)={vdd*(1-dat)} v(xs.xc13.h)={vdd*dat}
+ v(xs.xc14.l)={vdd*(1-dat)} v(xs.xc14.h)={vdd*dat} v(xs.xc15.l)={vdd*(1-dat)} v(xs.xc15.h)={vdd*dat}
+ v(xs.xm1.l)={vdd*(1-dat)} v(xs.xm1.h)={vdd*dat} v(xs.xm2.l)={vdd*(1-dat)} v(xs.xm2.h)={vdd*dat}
+ v(xs.xm3.l)={vdd*(1-dat)} v(xs.xm3.h)={vdd*dat} v(xs.xu1.l)={vdd*(1-dat)} v(xs.xu1.h)={vdd*dat}
+ v(xs.xu2.l)={vdd*(1-dat)} v(xs.xu2.h)={vdd*dat} v(xs.xu3.l)={vdd*(1-dat)} v(xs.xu3.h)={vdd*dat}
+ v(xs.xu4.l)={vdd*(1-dat)} v(xs.xu4.h)={vdd*dat} v(xs.xu5.l)={vdd*(1-dat)} v(xs.xu5.h)={vdd*dat}
+ v(xs.xu6.l)={vdd*(1-dat)} v(xs.xu6.h)={vdd*dat} v(xs.xu7.l)={vdd*(1-dat)} v(xs.xu7.h)={vdd*dat}
+ v(xs.xu8.l)={vdd*(1-dat)} v(xs.xu8.h)={vdd*dat} v(xs.xu9.l)={vdd*(1-dat)} v(xs.xu9.h)={vdd*dat}
+ v(xs.xu10.l)={vdd*(1-dat)} v(xs.xu10.h)={vdd*dat} v(xs.xu11.l)={vdd*(1-dat)} v(xs.xu11.h)={vdd*dat}
+ v(xs.xu12.l)={vdd*(1-dat)} v(xs.xu12.h)={vdd*dat}

* Trapezoidal integration and gmin 1e-11 S (10 pA at 1 V, far below any cell current), because gear
* stops some samples with 'timestep too small' on node L at the flip (doc/design-notes.md).
.option gmin=1e-11 method=trap

.options klu
.control
set wr_singlescale
set wr_vecnames
tran 50p 56n 0 200p
wrdata wm_d1.dat v(wl) v(xs.xdut.l) v(xs.xdut.h) v(vdd) v(bl) v(blb)
alterparam dat=0
reset
tran 50p 56n 0 200p
wrdata wm_d0.dat v(wl) v(xs.xdut.l) v(xs.xdut.h) v(vdd) v(bl) v(blb)
.endc
.end
