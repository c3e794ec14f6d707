* Retention block bench: gated rails restored after RET falls, outputs held through entry and exit
Vdd vdd 0 {vdd}
Vdrv vddd 0 {vdd}
* Retention from the operating point, RET falls at 2 ns (slot 0), rises again at 12 ns (entry)
Vret retin 0 pwl(0 {vdd} 2n {vdd} 2.15n 0 12n 0 12.15n {vdd})
xbret ret retin vddd 0 sg13g2_buf_4
* address 00 held: Y0 of the predecoder rises once its rail is back
xa1 a1 0 vddd 0 sg13g2_buf_2
xa0 a0 0 vddd 0 sg13g2_buf_2
xdh dh vddd vddd 0 sg13g2_buf_2

* DEVICES UNDER TEST
xpd a1 a0 vdd y0 y1 y2 y3 vdd 0 ret predec
* column drivers on Y0 (selected) and Y1, D = 1, AE and CSLE low
xcs y0 dh 0 0 csls vssls vssrs vdd 0 ret coldrv
xcu y1 dh 0 0 cslu vsslu vssru vdd 0 ret coldrv
* sense amplifier holding Q = 1 and write driver idle, on floating DL/DLB (SAE, AE low, PCH_N high)
xsa dl dlb 0 q vdd 0 ret sa
xwd dh 0 vdd dl dlb vdd 0 ret wrdrv
xql qb q vdd 0 sg13g2_inv_1
cdl dl 0 30f
cdlb dlb 0 30f
.ic v(q)={vdd} v(xsa.qb)=0 v(dl)=0.3 v(dlb)=0.3
* Column drivers in retention, a guess for the operating point (a hint only, not a constraint).
.nodeset v(xcs.vddv)=0 v(xcs.ln)=0 v(xcs.rn)=0 v(xcs.kl)={vdd} v(xcs.kr)={vdd} v(xcs.cn)={vdd}
.nodeset v(xcu.vddv)=0 v(xcu.ln)=0 v(xcu.rn)=0 v(xcu.kl)={vdd} v(xcu.kr)={vdd} v(xcu.cn)={vdd}

* LOADS
* S lines: 4 bit slices of coldrv inputs and colmux gates, about 50 fF with wire
cy0 y0 0 50f
cy1 y1 0 50f
cy2 y2 0 50f
cy3 y3 0 50f
* CSL and line wires of the drawn array
ccsls csls 0 15f
ccslu cslu 0 15f
cvls vssls 0 13f
cvrs vssrs 0 21f
cvlu vsslu 0 13f
cvru vssru 0 21f

* A 1 pA/V shunt on every node, as in the read and write decks: at -40 C the floating nodes of the
* retention state carry femtoamperes and the operating point is not found without it.
.options rshunt=1e12
.tran 5p 20n 0 25p
* each gated rail's shortfall below VDD where slot 1 (WLE, AE) starts, 5 ns after RET falls
.meas tran tret when v(ret)='0.5*vdd' fall=1
.meas tran vpd FIND v(xpd.vddv) AT=7n
.meas tran vcs FIND v(xcs.vddv) AT=7n
.meas tran vcu FIND v(xcu.vddv) AT=7n
.meas tran vsa FIND v(xsa.vddv) AT=7n
.meas tran vwd FIND v(xwd.vddv) AT=7n
.meas tran rail_short_mv param='1e3*(vdd-min(min(min(vpd,vcs),vcu),min(vsa,vwd)))'
* the selected S must be up within the slot as well
.meas tran ty0 when v(y0)='0.9*vdd' rise=1
.meas tran t_select_ns param='(ty0-tret)*1e9'
* RET 50% fall to the last gated rail back at VDD - 10 mV (the wake time at the pins, with t_select_ns
* and blk_colpre's t_wake_ns). The lowest rail is forced to VDD at 11 ns, before RET rises again, so
* that a rail that never returns gives a late time (about 8.7 ns) rather than no measure, which would
* leave the other figures of this bench unmeasured.
Brails rails 0 V=min(min(min(v(xpd.vddv),v(xcs.vddv)),v(xcu.vddv)),min(v(xsa.vddv),v(xwd.vddv)))
Bup railup 0 V=time > 11e-9 ? {vdd} : v(rails)
.meas tran tup when v(railup)='vdd-0.01' rise=last
.meas tran t_rail_ns param='(tup-tret)*1e9'
* CSL and the lines through entry and exit (mV above ground, worst)
.meas tran csl_s max v(csls) from=0 to=20n
.meas tran csl_u max v(cslu) from=0 to=20n
.meas tran ls max v(vssls) from=0 to=20n
.meas tran rs max v(vssrs) from=0 to=20n
.meas tran lu max v(vsslu) from=0 to=20n
.meas tran ru max v(vssru) from=0 to=20n
* the sense amplifier's SET/RST and the write driver's pull-down gates, which must stay low for Q and DL/DLB
.meas tran set max v(xsa.set) from=0 to=20n
.meas tran rst max v(xsa.rst) from=0 to=20n
.meas tran ga max v(xwd.ga) from=0 to=20n
.meas tran gb max v(xwd.gb) from=0 to=20n
.meas tran qmin min v(q) from=0 to=20n
.meas tran held_max_mv param='1e3*max(max(max(max(csl_s,csl_u),max(ls,rs)),max(lu,ru)),max(max(set,rst),max(ga,gb)))'
.end
