* sa block bench: SAE to Q delay with a 50 mV split both ways, and the value Q takes each way
* DL/DLB: each from a PWL source through a bitline model: 5 kohm of source impedance, 25 fF of
* bitline (16 cells' access drains and wire), 2 kohm for one colmux transmission gate and 8 fF on
* the DL node (four gates' junctions, the write driver and wire), plus the sense amplifier's input.
* The lines idle at VDD (precharged); before each strobe one of them falls by 50 mV in 0.5 ns.
* SAE: PWL with 150 ps edges through a kit buffer from its own supply; 5 fF of wire on SAE.
* Q: one kit inverter (the next stage) and 3 fF of wire.
* Three reads: A (DL low, Q = 0, the complement read: Q is set to 1 by .ic so it must fall),
* B (DLB low, Q rises: timed), C (DL low, Q falls: timed). Q is checked at the end of each strobe
* and again just before the next one (held by the output latch while SAE = 0).
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
* split sources: A and C pull DL, B pulls DLB
Vsdl sdl 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd-0.05} 6.5n {vdd-0.05} 6.7n {vdd}
+ 15n {vdd} 15.5n {vdd-0.05} 20.5n {vdd-0.05} 20.7n {vdd})
Vsdlb sdlb 0 pwl(0 {vdd} 8n {vdd} 8.5n {vdd-0.05} 13.5n {vdd-0.05} 13.7n {vdd})
Rsbl sdl bl 5k
Cbl bl 0 25f
Rmux bl dl 2k
Cdl dl 0 8f
Rsblb sdlb blb 5k
Cblb blb 0 25f
Rmuxb blb dlb 2k
Cdlb dlb 0 8f
* SAE strobes: rise at 3, 10, 17 ns; fall at 6, 13, 20 ns
Vsae saein 0 pwl(0 0 3n 0 3.15n {vdd} 6n {vdd} 6.15n 0 10n 0 10.15n {vdd} 13n {vdd} 13.15n 0
+ 17n 0 17.15n {vdd} 20n {vdd} 20.15n 0)
xbsae sae saein vddd 0 sg13g2_buf_2
Csae sae 0 5f
xdut dl dlb sae q vdd 0 sa
xload qn q vddd 0 sg13g2_inv_1
Cq q 0 3f
.ic v(xdut.qb)=0 v(q)={vdd}
.tran 5p 22n
* delays, SAE 50% at the sense amplifier's pin to Q 50%
.meas tran t_a trig v(sae) val='0.5*vdd' rise=1 targ v(q) val='0.5*vdd' fall=1
.meas tran t_b trig v(sae) val='0.5*vdd' rise=1 td=9n targ v(q) val='0.5*vdd' rise=1 td=9n
.meas tran t_c trig v(sae) val='0.5*vdd' rise=1 td=16n targ v(q) val='0.5*vdd' fall=1 td=16n
.meas tran t_sae_q_rise_ns param='t_b*1e9'
.meas tran t_sae_q_fall_ns param='t_c*1e9'
.meas tran t_sae_q_ns param='max(t_b,t_c)*1e9'
* Q at the end of each strobe and just before the next: expected 0, 0, 1, 1, 0, 0
.meas tran qa1 find v(q) at=5.9n
.meas tran qa2 find v(q) at=9.9n
.meas tran qb1 find v(q) at=12.9n
.meas tran qb2 find v(q) at=16.9n
.meas tran qc1 find v(q) at=19.9n
.meas tran qc2 find v(q) at=21.9n
.meas tran q_wrong param='(qa1>0.2*vdd)+(qa2>0.2*vdd)+(qb1<0.8*vdd)+(qb2<0.8*vdd)+(qc1>0.2*vdd)+(qc2>0.2*vdd)'
* split at the sense amplifier's pins at each SAE rise (signed by the expected data, mV)
.meas tran dla find par('v(dl)-v(dlb)') when v(sae)='0.5*vdd' rise=1
.meas tran dlb_b find par('v(dl)-v(dlb)') when v(sae)='0.5*vdd' rise=2
.meas tran split_b_mv param='dlb_b*1e3'
.meas tran split_c_mv param='-1e3*dla'
.end
