* RevTenCell rsnm bench: read static noise margin of one cell in its real column and row
* The loop is broken at L, then at H, through 1 ohm; the free side sees 1e15 ohm (a few fA).
.include slice.inc

Vsup vdd 0 {vdd}
* bench drivers' own supply
Vio vio 0 {vdd}

xs bl blb wl pd pch_n s d ae csle dl dlb csl vssl vssr vt vdd 0 mslice

* Port drivers: static levels through kit buffers on the bench supply (WL with a buf_4, as the row
* driver's last stage carries 16 cells and the wire).
Vs_wl  s_wl  0 {vdd}
xdr_wl wl s_wl vio 0 sg13g2_buf_4
Vs_pd  s_pd  0 {vdd}
xdr_pd pd s_pd vio 0 sg13g2_buf_2
Vs_pch s_pch 0 0
xdr_pch pch_n s_pch vio 0 sg13g2_buf_2
Vs_s   s_s   0 {vdd}
xdr_s  s  s_s  vio 0 sg13g2_buf_2
Vs_d   s_d   0 0
xdr_d  d  s_d  vio 0 sg13g2_buf_2
Vs_ae  s_ae  0 0
xdr_ae ae s_ae vio 0 sg13g2_buf_2
Vs_cs  s_cs  0 0
xdr_cs csle s_cs vio 0 sg13g2_buf_2

* Loop breakers on the cell under test
Vfl fl 0 0
Rfl fl xs.xdut.l 1
Vfh fh 0 0
Rfh fh xs.xdut.h 1e15

.nodeset v(xs.xc1.l)=0 v(xs.xc1.h)={vdd} v(xs.xc2.l)=0 v(xs.xc2.h)={vdd} v(xs.xc3.l)=0 v(xs.xc3.h)={vdd}
+ v(xs.xc4.l)=0 v(xs.xc4.h)={vdd} v(xs.xc5.l)=0 v(xs.xc5.h)={vdd} v(xs.xc6.l)=0 v(xs.xc6.h)={vdd}
+ v(xs.xc7.l)=0 v(xs.xc7.h)={vdd} v(xs.xc8.l)=0 v(xs.xc8.h)={vdd} v(xs.xc9.l)=0 v(xs.xc9.h)={vdd}
+ v(xs.xc10.l)=0 v(xs.xc10.h)={vdd} v(xs.xc11.l)=0 v(xs.xc11.h)={vdd} v(xs.xc12.l)=0 v(xs.xc12.h)={vdd}
+ v(xs.xc13.l)=0 v(xs.xc13.h)={vdd} v(xs.xc14.l)=0 v(xs.xc14.h)={vdd} v(xs.xc15.l)=0 v(xs.xc15.h)={vdd}
+ v(xs.xm1.l)=0 v(xs.xm1.h)={vdd} v(xs.xm2.l)=0 v(xs.xm2.h)={vdd} v(xs.xm3.l)=0 v(xs.xm3.h)={vdd}
+ v(xs.xu1.l)=0 v(xs.xu1.h)={vdd} v(xs.xu2.l)=0 v(xs.xu2.h)={vdd} v(xs.xu3.l)=0 v(xs.xu3.h)={vdd}
+ v(xs.xu4.l)=0 v(xs.xu4.h)={vdd} v(xs.xu5.l)=0 v(xs.xu5.h)={vdd} v(xs.xu6.l)=0 v(xs.xu6.h)={vdd}
+ v(xs.xu7.l)=0 v(xs.xu7.h)={vdd} v(xs.xu8.l)=0 v(xs.xu8.h)={vdd} v(xs.xu9.l)=0 v(xs.xu9.h)={vdd}
+ v(xs.xu10.l)=0 v(xs.xu10.h)={vdd} v(xs.xu11.l)=0 v(xs.xu11.h)={vdd} v(xs.xu12.l)=0 v(xs.xu12.h)={vdd}

.options klu
.control
set wr_singlescale
set wr_vecnames
op
let vv = v(vdd)
set vmax = "$&vv"
* read bias as applied (a wrong bias shows here)
let b_wl = v(wl)
let b_csl = v(csl)
let b_vt = v(vt)
echo "rsnm_bias_wl_v = $&b_wl"
echo "rsnm_bias_csl_v = $&b_csl"
echo "rsnm_bias_vt_v = $&b_vt"
* curve A: force L, H responds
dc vfl 0 $vmax 10m
wrdata vtc_l.dat v(xs.xdut.l) v(xs.xdut.h)
* curve B: force H, L responds
alter rfl 1e15
alter rfh 1
dc vfh 0 $vmax 10m
wrdata vtc_h.dat v(xs.xdut.h) v(xs.xdut.l)
.endc
.end
