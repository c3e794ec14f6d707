* predec block bench: decode of all input states and address-to-output delay
* The checks below are typed out by scripts/gen_predec_bench.sh (generated).
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
Va0 a0in 0 pwl(0 0 4n 0 4.15n {vdd} 8n {vdd} 8.15n 0 12n 0 12.15n {vdd} 16n {vdd} 16.15n 0 20n 0 20.15n {vdd} 24n {vdd} 24.15n 0 28n 0 28.15n {vdd})
Va1 a1in 0 pwl(0 0 8n 0 8.15n {vdd} 16n {vdd} 16.15n 0 24n 0 24.15n {vdd})
Ven enin 0 pwl(0 {vdd} 16n {vdd} 16.15n 0)
xba0 a0 a0in vddd 0 sg13g2_buf_2
xba1 a1 a1in vddd 0 sg13g2_buf_2
xben en enin vddd 0 sg13g2_buf_2
xdut a1 a0 en y0 y1 y2 y3 vdd 0 0 predec
* S_N inverters of the 4 bit slices
xi00 y0n0 y0 vdd 0 sg13g2_inv_1
xi01 y1n0 y1 vdd 0 sg13g2_inv_1
xi02 y2n0 y2 vdd 0 sg13g2_inv_1
xi03 y3n0 y3 vdd 0 sg13g2_inv_1
xi10 y0n1 y0 vdd 0 sg13g2_inv_1
xi11 y1n1 y1 vdd 0 sg13g2_inv_1
xi12 y2n1 y2 vdd 0 sg13g2_inv_1
xi13 y3n1 y3 vdd 0 sg13g2_inv_1
xi20 y0n2 y0 vdd 0 sg13g2_inv_1
xi21 y1n2 y1 vdd 0 sg13g2_inv_1
xi22 y2n2 y2 vdd 0 sg13g2_inv_1
xi23 y3n2 y3 vdd 0 sg13g2_inv_1
xi30 y0n3 y0 vdd 0 sg13g2_inv_1
xi31 y1n3 y1 vdd 0 sg13g2_inv_1
xi32 y2n3 y2 vdd 0 sg13g2_inv_1
xi33 y3n3 y3 vdd 0 sg13g2_inv_1
* colmux of the 4 bit slices (bitlines and DL parked at VDD)
xm0 vdd vdd vdd vdd vdd vdd vdd vdd y0 y1 y2 y3 y0n0 y1n0 y2n0 y3n0 vdd vdd vdd 0 colmux
xm1 vdd vdd vdd vdd vdd vdd vdd vdd y0 y1 y2 y3 y0n1 y1n1 y2n1 y3n1 vdd vdd vdd 0 colmux
xm2 vdd vdd vdd vdd vdd vdd vdd vdd y0 y1 y2 y3 y0n2 y1n2 y2n2 y3n2 vdd vdd vdd 0 colmux
xm3 vdd vdd vdd vdd vdd vdd vdd vdd y0 y1 y2 y3 y0n3 y1n3 y2n3 y3n3 vdd vdd vdd 0 colmux
* coldrv S inputs of the 16 columns (D, AE, CSLE low; their outputs carry the line wire)
xc00 y0 0 0 0 c00 l00 r00 vdd 0 0 coldrv
xc01 y1 0 0 0 c01 l01 r01 vdd 0 0 coldrv
xc02 y2 0 0 0 c02 l02 r02 vdd 0 0 coldrv
xc03 y3 0 0 0 c03 l03 r03 vdd 0 0 coldrv
xc10 y0 0 0 0 c10 l10 r10 vdd 0 0 coldrv
xc11 y1 0 0 0 c11 l11 r11 vdd 0 0 coldrv
xc12 y2 0 0 0 c12 l12 r12 vdd 0 0 coldrv
xc13 y3 0 0 0 c13 l13 r13 vdd 0 0 coldrv
xc20 y0 0 0 0 c20 l20 r20 vdd 0 0 coldrv
xc21 y1 0 0 0 c21 l21 r21 vdd 0 0 coldrv
xc22 y2 0 0 0 c22 l22 r22 vdd 0 0 coldrv
xc23 y3 0 0 0 c23 l23 r23 vdd 0 0 coldrv
xc30 y0 0 0 0 c30 l30 r30 vdd 0 0 coldrv
xc31 y1 0 0 0 c31 l31 r31 vdd 0 0 coldrv
xc32 y2 0 0 0 c32 l32 r32 vdd 0 0 coldrv
xc33 y3 0 0 0 c33 l33 r33 vdd 0 0 coldrv
* select wire
cw0 y0 0 20f
cw1 y1 0 20f
cw2 y2 0 20f
cw3 y3 0 20f
.tran 5p 32n 0 25p
* address to output: A0 rise at 4 ns (Y1 rises, Y0 falls), EN fall at 16 ns (Y3 falls), ns, worst
.meas tran td1 trig v(a0) val='0.5*vdd' rise=1 targ v(y1) val='0.5*vdd' rise=1
.meas tran td2 trig v(a0) val='0.5*vdd' rise=1 targ v(y0) val='0.5*vdd' fall=1
.meas tran td3 trig v(en) val='0.5*vdd' fall=1 targ v(y3) val='0.5*vdd' fall=1
.meas tran t_dec_ns param='max(td1,max(td2,td3))*1e9'
* decode: every output at its expected level (above 90% or below 10% of VDD) at the end of each state
.meas tran y0s0 find v(y0) at=3.5n
.meas tran y1s0 find v(y1) at=3.5n
.meas tran y2s0 find v(y2) at=3.5n
.meas tran y3s0 find v(y3) at=3.5n
.meas tran y0s1 find v(y0) at=7.5n
.meas tran y1s1 find v(y1) at=7.5n
.meas tran y2s1 find v(y2) at=7.5n
.meas tran y3s1 find v(y3) at=7.5n
.meas tran y0s2 find v(y0) at=11.5n
.meas tran y1s2 find v(y1) at=11.5n
.meas tran y2s2 find v(y2) at=11.5n
.meas tran y3s2 find v(y3) at=11.5n
.meas tran y0s3 find v(y0) at=15.5n
.meas tran y1s3 find v(y1) at=15.5n
.meas tran y2s3 find v(y2) at=15.5n
.meas tran y3s3 find v(y3) at=15.5n
.meas tran y0s4 find v(y0) at=19.5n
.meas tran y1s4 find v(y1) at=19.5n
.meas tran y2s4 find v(y2) at=19.5n
.meas tran y3s4 find v(y3) at=19.5n
.meas tran y0s5 find v(y0) at=23.5n
.meas tran y1s5 find v(y1) at=23.5n
.meas tran y2s5 find v(y2) at=23.5n
.meas tran y3s5 find v(y3) at=23.5n
.meas tran y0s6 find v(y0) at=27.5n
.meas tran y1s6 find v(y1) at=27.5n
.meas tran y2s6 find v(y2) at=27.5n
.meas tran y3s6 find v(y3) at=27.5n
.meas tran y0s7 find v(y0) at=31.5n
.meas tran y1s7 find v(y1) at=31.5n
.meas tran y2s7 find v(y2) at=31.5n
.meas tran y3s7 find v(y3) at=31.5n
.meas tran decode_errors param='0+(y0s0 < 0.9*vdd ? 1 : 0)+(y1s0 > 0.1*vdd ? 1 : 0)+(y2s0 > 0.1*vdd ? 1 : 0)+(y3s0 > 0.1*vdd ? 1 : 0)+(y0s1 > 0.1*vdd ? 1 : 0)+(y1s1 < 0.9*vdd ? 1 : 0)+(y2s1 > 0.1*vdd ? 1 : 0)+(y3s1 > 0.1*vdd ? 1 : 0)+(y0s2 > 0.1*vdd ? 1 : 0)+(y1s2 > 0.1*vdd ? 1 : 0)+(y2s2 < 0.9*vdd ? 1 : 0)+(y3s2 > 0.1*vdd ? 1 : 0)+(y0s3 > 0.1*vdd ? 1 : 0)+(y1s3 > 0.1*vdd ? 1 : 0)+(y2s3 > 0.1*vdd ? 1 : 0)+(y3s3 < 0.9*vdd ? 1 : 0)+(y0s4 > 0.1*vdd ? 1 : 0)+(y1s4 > 0.1*vdd ? 1 : 0)+(y2s4 > 0.1*vdd ? 1 : 0)+(y3s4 > 0.1*vdd ? 1 : 0)+(y0s5 > 0.1*vdd ? 1 : 0)+(y1s5 > 0.1*vdd ? 1 : 0)+(y2s5 > 0.1*vdd ? 1 : 0)+(y3s5 > 0.1*vdd ? 1 : 0)+(y0s6 > 0.1*vdd ? 1 : 0)+(y1s6 > 0.1*vdd ? 1 : 0)+(y2s6 > 0.1*vdd ? 1 : 0)+(y3s6 > 0.1*vdd ? 1 : 0)+(y0s7 > 0.1*vdd ? 1 : 0)+(y1s7 > 0.1*vdd ? 1 : 0)+(y2s7 > 0.1*vdd ? 1 : 0)+(y3s7 > 0.1*vdd ? 1 : 0)'
.end
