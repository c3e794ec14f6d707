* colmux block bench: on resistance of one selected branch at the low bitline, as in a write
Vdd vdd 0 {vdd}
* column 0 selected (S0 high, S0_N low), the other three off
Vs0 s0 0 {vdd}
Vs0n s0n 0 0
Vs1 s1 0 0
Vs1n s1n 0 {vdd}
Vs2 s2 0 0
Vs2n s2n 0 {vdd}
Vs3 s3 0 0
Vs3n s3n 0 {vdd}
* DL held at ground, as by the write driver's pull-down (ideal here, so the figure is the branch's
* own); the unselected bitlines and the DLB side parked at VDD
Vdl dl 0 0
Vdlb dlb 0 {vdd}
Vbl1 bl1 0 {vdd}
Vbl2 bl2 0 {vdd}
Vbl3 bl3 0 {vdd}
Vblb0 blb0 0 0
Vblb1 blb1 0 {vdd}
Vblb2 blb2 0 {vdd}
Vblb3 blb3 0 {vdd}
* the written cell's current into BL0, swept about its value at the flip (about 10 uA)
Ibl 0 bl0 dc 10u
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 s0 s1 s2 s3 s0n s1n s2n s3n dl dlb vdd 0 colmux
.dc Ibl 5u 15u 5u
.meas dc v5 find v(bl0) at=5u
.meas dc v15 find v(bl0) at=15u
* slope between 5 and 15 uA; a bitline that does not rise with the current prints 1e9
.meas dc r_on_ohm param='v15 > v5 ? (v15 - v5) / 10u : 1e9'
.end
