* RevTenCell hsel bench: column half-select margin and hold after a read
* The butterfly is ramped in a transient, not a DC sweep, because an operating point loses the .ic
* states of the other cells of the column.
.include slice.inc
.param dat=1 rl=1 rh=1e15 force=0 ramp=0 tread=0

Vsup vdd 0 {vdd}
* bench drivers' own supply
Vio vio 0 {vdd}

xs bl blb wl pd pch_n s d ae csle dl dlb csl vssl vssr vt vdd 0 mslice

* Precharge off before AE, as in the macro, so the write driver holds the bitlines (with WL = 0 the
* cell sees them only through the wiring).
Vs_pch s_pch 0 pwl(0 {vdd*(1-tread)} 0.3n {vdd*(1-tread)} 0.45n {vdd})
xdr_pch pch_n s_pch vio 0 sg13g2_buf_2
Vs_s   s_s   0 {vdd}
xdr_s  s  s_s  vio 0 sg13g2_buf_2
Vs_d   s_d   0 {vdd*dat}
xdr_d  d  s_d  vio 0 sg13g2_buf_2
Vs_pd  s_pd  0 {vdd}
xdr_pd pd s_pd vio 0 sg13g2_buf_2
* Part 1 (tread = 0): AE and CSLE high from the start, WL low. Part 2 (tread = 1): a read, then the
* macro's write order.
Vs_ae  s_ae  0 pwl(0 {vdd*(1-tread)} 0.5n {vdd*(1-tread)} 0.65n {vdd})
xdr_ae ae s_ae vio 0 sg13g2_buf_2
Vs_cs  s_cs  0 pwl(0 {vdd*(1-tread)} 1.5n {vdd*(1-tread)} 1.65n {vdd})
xdr_cs csle s_cs vio 0 sg13g2_buf_2
Vs_wl  s_wl  0 pwl(0 {vdd*tread} 0.2n {vdd*tread} 0.35n 0)
xdr_wl wl s_wl vio 0 sg13g2_buf_4

* Loop breakers (part 1 only: in part 2 both sides are left through 1e15 ohm)
Vfl fl 0 pwl(0 0 0.5n 0 30.5n {vdd})
Rfl fl xs.xdut.l {rl}
Vfh fh 0 pwl(0 0 0.5n 0 30.5n {vdd})
Rfh fh xs.xdut.h {rh}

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

* Gear held to order 2 with a tighter truncation check (trtol 1), and gmin 1e-11 S (10 pA at 1 V, far
* below any cell current), because the defaults stop some samples with 'timestep too small' on node L
* at the flip (doc/design-notes.md).
.option gmin=1e-11 maxord=2 trtol=1

.options klu
.control
set wr_singlescale
set wr_vecnames
* ---- part 1: butterflies, dat = 1 then 0
alterparam dat=1
alterparam rl=1
alterparam rh=1e15
reset
tran 50p 30.5n 0 300p
wrdata hsel_l_d1.dat v(xs.xdut.l) v(xs.xdut.h)
alterparam rl=1e15
alterparam rh=1
reset
tran 50p 30.5n 0 300p
wrdata hsel_h_d1.dat v(xs.xdut.h) v(xs.xdut.l)
alterparam dat=0
alterparam rl=1
alterparam rh=1e15
reset
tran 50p 30.5n 0 300p
wrdata hsel_l_d0.dat v(xs.xdut.l) v(xs.xdut.h)
alterparam rl=1e15
alterparam rh=1
reset
tran 50p 30.5n 0 300p
wrdata hsel_h_d0.dat v(xs.xdut.h) v(xs.xdut.l)
* ---- part 2: CSL rising on a cell fresh from a read, dat = 1 then 0
alterparam tread=1
alterparam rl=1e15
alterparam rh=1e15
alterparam dat=1
reset
tran 20p 6.5n 0 100p
wrdata hsel_t_d1.dat v(csl) v(xs.xdut.l) v(xs.xdut.h) v(vdd)
alterparam dat=0
reset
tran 20p 6.5n 0 100p
wrdata hsel_t_d0.dat v(csl) v(xs.xdut.l) v(xs.xdut.h) v(vdd)
.endc
.end
