v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column driver, one per column: CSL = CSLE*S; VSSL = AE*S*D, VSSR = AE*S*(not D), each line otherwise
actively grounded by its output NMOS (never floating, no current-limited ground, D7).
Gates are static CMOS: NAND2 + inverter for CSL, NAND3 + inverter for each line.} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=S}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=D}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=AE}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=CSLE}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=CSL}
C {iopin.sym} -400 -540 0 0 {name=p6 lab=VSSL}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=VSSR}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=VSS}
C {iopin.sym} -400 -460 0 0 {name=p10 lab=RET}
T {NAND2(CSLE,S) -> CN. MP1/MP2 0.3 um, MN1/MN2 0.4 um (two in series): it drives only the CSL inverter (~3 fF)} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=CSLE}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=CN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l5 lab=S}
C {lab_pin.sym} 320 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l8 lab=CN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=CSLE}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=CN}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=NC1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=MN2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l13 lab=S}
C {lab_pin.sym} 20 -210 0 1 {name=l14 lab=NC1}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l16 lab=VSS}
T {CSL inverter. Load: 32 cell gates (MN3/MN4, 0.2/0.13 um, about 0.5 fF each) plus the drawn CSL wire (15.4 fF extracted), about 30 fF.
MP3 1.5/0.2 um gives a CSL rise of a few hundred ps at ss 0.9 V and leaks 1.5 nA in hold at ff 1.32 V 85 C (4.2 at 1/0.13 um); MN3 0.6 um, since the fall is a slot before AE falls (D2)} 600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=CN}
C {lab_pin.sym} 620 -430 0 1 {name=l18 lab=VDDV}
C {lab_pin.sym} 620 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l20 lab=CSL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -280 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l21 lab=CN}
C {lab_pin.sym} 620 -310 0 1 {name=l22 lab=CSL}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=VSS}
T {Data inverter D -> DN, minimum: it loads only one NAND3 input} 900 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l25 lab=D}
C {lab_pin.sym} 920 -430 0 1 {name=l26 lab=VDDV}
C {lab_pin.sym} 920 -400 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 920 -370 0 1 {name=l28 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=l29 lab=D}
C {lab_pin.sym} 920 -310 0 1 {name=l30 lab=DN}
C {lab_pin.sym} 920 -280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=VSS}
T {NAND3(AE,S,D) -> LN. PMOS 0.4 um: LN rising turns the big MN8 on within a few hundred ps;
NMOS 0.6 um (three in series): LN falling turns MP8 on, which has a whole slot (AE leads CSL/WL by 5 ns)} 0 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l33 lab=AE}
C {lab_pin.sym} 20 -30 0 1 {name=l34 lab=VDDV}
C {lab_pin.sym} 20 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l36 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l37 lab=S}
C {lab_pin.sym} 320 -30 0 1 {name=l38 lab=VDDV}
C {lab_pin.sym} 320 0 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l40 lab=LN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=D}
C {lab_pin.sym} 620 -30 0 1 {name=l42 lab=VDDV}
C {lab_pin.sym} 620 0 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l44 lab=LN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l45 lab=AE}
C {lab_pin.sym} 20 90 0 1 {name=l46 lab=LN}
C {lab_pin.sym} 20 120 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l48 lab=NL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l49 lab=S}
C {lab_pin.sym} 20 190 0 1 {name=l50 lab=NL1}
C {lab_pin.sym} 20 220 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l52 lab=NL2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l53 lab=D}
C {lab_pin.sym} 20 290 0 1 {name=l54 lab=NL2}
C {lab_pin.sym} 20 320 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l56 lab=VSS}
T {VSSL output inverter. MP8 1/0.25 um: raises ~15 fF of line (16 MN8 sources + ~10 fF wire) to VDD well inside a slot,
and the long channel cuts its hold leakage from 4.2 to 0.7 nA at ff 1.32 V 85 C (leak bench);
the raised line carries only the assist current of the written cell.
MN8 16 um in 16 fingers: the grounded line sinks the written cell plus 15 column-half-selected cells
(about 30 uA each through MN4-MN8 at ff 1.32 V 85 C, ~0.47 mA). 12 um gave 23.5 mV there, too close
to the 30 mV budget (D7) with line resistance and mismatch still to come; 16 um gives ~18 mV} 900 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP8 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l57 lab=LN}
C {lab_pin.sym} 920 -30 0 1 {name=l58 lab=VDDV}
C {lab_pin.sym} 920 0 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 920 30 0 1 {name=l60 lab=VSSL}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN8 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 120 0 0 {name=l61 lab=LN}
C {lab_pin.sym} 920 90 0 1 {name=l62 lab=VSSL}
C {lab_pin.sym} 920 120 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 150 0 1 {name=l64 lab=VSS}
T {NAND3(AE,S,DN) -> RN, same sizes as the VSSL side} 0 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l65 lab=AE}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=VDDV}
C {lab_pin.sym} 20 500 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l68 lab=RN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l69 lab=S}
C {lab_pin.sym} 320 470 0 1 {name=l70 lab=VDDV}
C {lab_pin.sym} 320 500 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 320 530 0 1 {name=l72 lab=RN}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l73 lab=DN}
C {lab_pin.sym} 620 470 0 1 {name=l74 lab=VDDV}
C {lab_pin.sym} 620 500 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l76 lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MN9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l77 lab=AE}
C {lab_pin.sym} 20 590 0 1 {name=l78 lab=RN}
C {lab_pin.sym} 20 620 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l80 lab=NR1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l81 lab=S}
C {lab_pin.sym} 20 690 0 1 {name=l82 lab=NR1}
C {lab_pin.sym} 20 720 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=NR2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MN11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l85 lab=DN}
C {lab_pin.sym} 20 790 0 1 {name=l86 lab=NR2}
C {lab_pin.sym} 20 820 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l88 lab=VSS}
T {VSSR output inverter, mirror of MP8/MN8 (the VSSR line sinks the disturb current when D = 1)} 900 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MP12 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 500 0 0 {name=l89 lab=RN}
C {lab_pin.sym} 920 470 0 1 {name=l90 lab=VDDV}
C {lab_pin.sym} 920 500 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 920 530 0 1 {name=l92 lab=VSSR}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=MN12 l=0.13u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 620 0 0 {name=l93 lab=RN}
C {lab_pin.sym} 920 590 0 1 {name=l94 lab=VSSR}
C {lab_pin.sym} 920 620 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l96 lab=VSS}
T {Retention (RET high): MPH cuts VDDV off and MND grounds it, so LN and RN are low at every corner and the
16 um MN8/MN12 are off with their gates low (held on at VDD they draw about 5 nA of gate current each at
ff 1.32 V 85 C). The CSL NAND (MP1/MP2) stays on VDD, so CN keeps MN3 on and CSL low through entry and
exit: on VDDV, CN would lag the rail at exit and let MP3 lift CSL.
MPH 2/0.25 um feeds MP3 (1.5/0.2) and one of MP8/MP12 (1/0.25) in a write, 74 uA at ss 0.9 V -40 C
(line up in 3.1 ns); it holds off the full supply in retention, so 0.25 um (1.4 nA at ff 1.32 V 85 C).
MND is VDDV's ground in retention, so that the NANDs on VDDV have a defined rail. It holds VDDV only against MPH's
off-state leakage and is off from slot 0 (RET = 0), before CSLE or AE can rise, so its width sets only how fast
VDDV falls at entry: 0.3 um takes VDDV to 10% in 0.83 ns at ss 0.9 V -40 C (0.97 ns at 0.15 um), and from
0.15 to 1.2 um the rail's return at exit (t_rail_ns) moves by 6 ps and the held lines by 0.2 mV (blk_ret sweep)} 1300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPH l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l201 lab=RET}
C {lab_pin.sym} 1320 -430 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1320 -400 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1320 -370 0 1 {name=l204 lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -280 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -280 0 0 {name=l205 lab=RET}
C {lab_pin.sym} 1620 -310 0 1 {name=l206 lab=VDDV}
C {lab_pin.sym} 1620 -280 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1620 -250 0 1 {name=l208 lab=VSS}
T {Line keepers: KL = NOR(LN, AE) on VDD turns MNKL on whenever the line is neither driven by MN8 nor raised
for a write. It holds VSSL through retention and across LN's slow rise at exit, when MP8's source (VDDV)
is already up and its gate LN (16 um of MN8 gate) still low. MNKL 2 um holds the line within 26 mV of
ground against MP8 there at ff 1.32 V; the NOR is minimum size} 1300 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPKL1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l213 lab=LN}
C {lab_pin.sym} 1320 -30 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 1320 0 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=l216 lab=KL1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPKL2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l217 lab=AE}
C {lab_pin.sym} 1620 -30 0 1 {name=l218 lab=KL1}
C {lab_pin.sym} 1620 0 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l220 lab=KL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MNKL1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 120 0 0 {name=l221 lab=LN}
C {lab_pin.sym} 1320 90 0 1 {name=l222 lab=KL}
C {lab_pin.sym} 1320 120 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1320 150 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MNKL2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 120 0 0 {name=l225 lab=AE}
C {lab_pin.sym} 1620 90 0 1 {name=l226 lab=KL}
C {lab_pin.sym} 1620 120 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1620 150 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=MNKL l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 120 0 0 {name=l229 lab=KL}
C {lab_pin.sym} 1920 90 0 1 {name=l230 lab=VSSL}
C {lab_pin.sym} 1920 120 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1920 150 0 1 {name=l232 lab=VSS}
T {VSSR keeper, mirror of the VSSL side} 1300 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 500 0 0 {name=MPKR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 500 0 0 {name=l233 lab=RN}
C {lab_pin.sym} 1320 470 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 1320 500 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 1320 530 0 1 {name=l236 lab=KR1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MPKR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l237 lab=AE}
C {lab_pin.sym} 1620 470 0 1 {name=l238 lab=KR1}
C {lab_pin.sym} 1620 500 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 1620 530 0 1 {name=l240 lab=KR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 620 0 0 {name=MNKR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 620 0 0 {name=l241 lab=RN}
C {lab_pin.sym} 1320 590 0 1 {name=l242 lab=KR}
C {lab_pin.sym} 1320 620 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1320 650 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 620 0 0 {name=MNKR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 620 0 0 {name=l245 lab=AE}
C {lab_pin.sym} 1620 590 0 1 {name=l246 lab=KR}
C {lab_pin.sym} 1620 620 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1620 650 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 620 0 0 {name=MNKR l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 620 0 0 {name=l249 lab=KR}
C {lab_pin.sym} 1920 590 0 1 {name=l250 lab=VSSR}
C {lab_pin.sym} 1920 620 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 1920 650 0 1 {name=l252 lab=VSS}
