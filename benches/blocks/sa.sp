* sa block bench: SAE to Q with a 50 mV split both ways, and the value Q holds
.options klu
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}

* SPLIT SOURCES AND COLUMN LOAD
* A and C pull BL, B pulls BLB
Vsdl sdl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.05} 8.5n {vdd-0.05} 8.7n {vdd}
+ 21n {vdd} 21.5n {vdd-0.05} 28.5n {vdd-0.05} 28.7n {vdd})
Vsdlb sdlb 0 pwl(0 {vdd} 11n {vdd} 11.5n {vdd-0.05} 18.5n {vdd-0.05} 18.7n {vdd})
Rsbl sdl bl 5k
Cbl bl 0 25f
Rsblb sdlb blb 5k
Cblb blb 0 25f
xmux bl vdd vdd vdd blb vdd vdd vdd vdd 0 0 0 0 vdd vdd vdd dl dlb vdd 0 colmux
Cdl dl 0 8f
Cdlb dlb 0 8f

* SAE STROBES
* rise at 3, 13, 23 ns; fall at 8, 18, 28 ns
Vsae saein 0 pwl(0 0 3n 0 3.15n {vdd} 8n {vdd} 8.15n 0 13n 0 13.15n {vdd} 18n {vdd} 18.15n 0
+ 23n 0 23.15n {vdd} 28n {vdd} 28.15n 0)
xbsae sae saein vddd 0 sg13g2_buf_2
Csae sae 0 5f

* AMPLIFIER AND ITS OUTPUT LOAD
xdut dl dlb sae q vdd 0 0 sa
xload qn q vddd 0 sg13g2_inv_1
Cq q 0 3f
.ic v(xdut.qb)=0 v(q)={vdd}
.tran 5p 31n 0 25p

* DELAYS
* SAE 50% at the sense amplifier's pin to Q crossing 50%. Crossings, not edges, so that a Q of the
* wrong sign still gives a time and the run stands; q_wrong below judges the sign.
.meas tran t_a trig v(sae) val='0.5*vdd' rise=1 targ v(q) val='0.5*vdd' cross=1
.meas tran t_b trig v(sae) val='0.5*vdd' rise=1 td=10n targ v(q) val='0.5*vdd' cross=1 td=10n
.meas tran t_c trig v(sae) val='0.5*vdd' rise=1 td=20n targ v(q) val='0.5*vdd' cross=1 td=20n
.meas tran t_sae_q_rise_ns param='t_b*1e9'
.meas tran t_sae_q_fall_ns param='t_c*1e9'
.meas tran t_sae_q_ns param='max(t_b,t_c)*1e9'

* VALUES
* Q at the end of each strobe and just before the next: expected 0, 0, 1, 1, 0, 0
.meas tran qa1 find v(q) at=7.9n
.meas tran qa2 find v(q) at=12.9n
.meas tran qb1 find v(q) at=17.9n
.meas tran qb2 find v(q) at=22.9n
.meas tran qc1 find v(q) at=27.9n
.meas tran qc2 find v(q) at=30.9n
.meas tran q_wrong param='(qa1>0.2*vdd)+(qa2>0.2*vdd)+(qb1<0.8*vdd)+(qb2<0.8*vdd)+(qc1>0.2*vdd)+(qc2>0.2*vdd)'

* split at the sense amplifier's pins at each SAE rise (signed by the expected data, mV)
.meas tran dlb_b find par('v(dl)-v(dlb)') when v(sae)='0.5*vdd' rise=2
.meas tran dl_c find par('v(dl)-v(dlb)') when v(sae)='0.5*vdd' rise=3
.meas tran split_b_mv param='dlb_b*1e3'
.meas tran split_c_mv param='-1e3*dl_c'
.end
