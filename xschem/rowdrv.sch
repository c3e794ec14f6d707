v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row driver, one per row: WL = PA*PB*WLE by a static NAND3 and an inverter; tail driver PD = VDD in every
mode (D12: no enable port; a standby mode is later work). WL load: 16 cells (32 gates 0.4/0.13 um) + ~10 fF wire.
Budget: WLE 50% to WL 50% <= 1.0 ns at ss 0.9 V -40 C.} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=PA}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=PB}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=WLE}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=WL}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=PD}
C {iopin.sym} -400 -540 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSS}
T {NAND3(PA,PB,WLE) -> WN. PMOS 0.3 um (only WN's rise, WL's fall, is not timed);
NMOS 0.6 um in series, WLE nearest the output as the late input. Small: WLE fans out to 16 of these} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PA}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 320 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=WN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l9 lab=WLE}
C {lab_pin.sym} 620 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l12 lab=WN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l13 lab=WLE}
C {lab_pin.sym} 20 -310 0 1 {name=l14 lab=WN}
C {lab_pin.sym} 20 -280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l16 lab=NW1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l17 lab=PA}
C {lab_pin.sym} 20 -210 0 1 {name=l18 lab=NW1}
C {lab_pin.sym} 20 -180 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l20 lab=NW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 20 -110 0 1 {name=l22 lab=NW2}
C {lab_pin.sym} 20 -80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l24 lab=VSS}
T {WL inverter. MP4 2.5/0.2 um: ~45 fF of WL rises in a few hundred ps at ss 0.9 V -40 C, well inside the 1 ns budget,
so one stage after the NAND3 is enough. MP4 is off in hold: at 0.2 um it leaks a quarter of the 0.13 um device
(8.5 -> 2.5 nA a row at ff 1.32 V 85 C, leak bench) for the same drive at ss. MN4 0.8 um: holds WL low against the bitline and CSL coupling} 900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP4 l=0.2u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l25 lab=WN}
C {lab_pin.sym} 920 -430 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 920 -400 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -370 0 1 {name=l28 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=l29 lab=WN}
C {lab_pin.sym} 920 -310 0 1 {name=l30 lab=WL}
C {lab_pin.sym} 920 -280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=VSS}
T {Tail driver: a tie-high of the kit's form, so that no gate is tied straight to a rail. MN5 (diode) keeps T1 low,
MP5 lifts T2, MN6 pulls T3 low, MP6 holds PD at VDD. All minimum except MP6, 0.5 um: PD only holds one
rowtail gate (8 um, ~15 fF) against coupling from VT when the row's cells flip} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=T1}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=T1}
C {lab_pin.sym} 20 200 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l37 lab=T1}
C {lab_pin.sym} 320 170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 320 200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 230 0 1 {name=l40 lab=T2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=T2}
C {lab_pin.sym} 620 170 0 1 {name=l42 lab=T3}
C {lab_pin.sym} 620 200 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 200 0 0 {name=l45 lab=T3}
C {lab_pin.sym} 920 170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 920 200 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 230 0 1 {name=l48 lab=PD}
