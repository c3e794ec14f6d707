v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder with enable: Yk = EN and (A1A0 == k), static CMOS: input inverters, NAND3 + inverter per output.
Three copies: row high and row low (each Yk drives 4 rowdrv NAND3 inputs, ~1 fF each, and the wire down 16 rows)
and column (each Yk drives the selects of 4 bit slices: 2 colmux NMOS gates, the S_N inverter and 3 coldrv gates,
about 8 fF a slice, plus wire). The address is held from slot 0, and the decode must settle within the slot.} 0 -860 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=A1}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=A0}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=EN}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=Y0}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=Y1}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=Y2}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=Y3}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=RET}
T {Input inverters A1 -> A1N, A0 -> A0N: PMOS 0.4 um, NMOS 0.3 um; each drives two NAND3 inputs} 0 -470 0 0 0.2 0.2 {}
T {NAND3(EN, A1 term, A0 term) -> YkN: PMOS 0.3 um, NMOS 0.45 um in series; each drives only its output inverter} 0 -170 0 0 0.2 0.2 {}
T {Output inverters Yk: PMOS 2 um in two fingers, NMOS 1 um. The column copy's Yk carries the drawn selects of four
slices (colmux, coldrv and the S_N inverter with their wire): with 1/0.5 um the extracted decode took 2.4 ns to 50%
at ss 0.9 V -40 C and missed the bench's 3.5 ns sample, with 2/1 um it takes 1.65 ns} 1500 -170 0 0 0.2 0.2 {}
T {Retention (RET high): MPH cuts VDDV off and MC0-MC3 hold every Yk low, so no row driver or column is selected.
MPH 4/0.2 um in four fingers: it feeds one NAND3 and one output inverter at a time (MPY 2/0.13 um), so it doubled
with MPY, and 0.2 um leaks a quarter of 0.13 um. Clamps 0.3 um: they only hold Y, and are off before slot 1} 1500 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MPH l=0.2u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l1 lab=RET}
C {lab_pin.sym} 1520 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 1520 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 1520 -370 0 1 {name=l4 lab=VDDV}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l5 lab=A1}
C {lab_pin.sym} 20 -430 0 1 {name=l6 lab=VDDV}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l8 lab=A1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l9 lab=A1}
C {lab_pin.sym} 20 -310 0 1 {name=l10 lab=A1N}
C {lab_pin.sym} 20 -280 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l13 lab=A0}
C {lab_pin.sym} 320 -430 0 1 {name=l14 lab=VDDV}
C {lab_pin.sym} 320 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l16 lab=A0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 320 -310 0 1 {name=l18 lab=A0N}
C {lab_pin.sym} 320 -280 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l22 lab=VDDV}
C {lab_pin.sym} 20 0 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=Y0N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP0A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l25 lab=A1N}
C {lab_pin.sym} 320 -30 0 1 {name=l26 lab=VDDV}
C {lab_pin.sym} 320 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l28 lab=Y0N}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP0B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l29 lab=A0N}
C {lab_pin.sym} 620 -30 0 1 {name=l30 lab=VDDV}
C {lab_pin.sym} 620 0 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l32 lab=Y0N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN0E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 20 90 0 1 {name=l34 lab=Y0N}
C {lab_pin.sym} 20 120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l36 lab=N01}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN0A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l37 lab=A1N}
C {lab_pin.sym} 20 190 0 1 {name=l38 lab=N01}
C {lab_pin.sym} 20 220 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 250 0 1 {name=l40 lab=N02}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MN0B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l41 lab=A0N}
C {lab_pin.sym} 20 290 0 1 {name=l42 lab=N02}
C {lab_pin.sym} 20 320 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP0Y l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l45 lab=Y0N}
C {lab_pin.sym} 1520 -30 0 1 {name=l46 lab=VDDV}
C {lab_pin.sym} 1520 0 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l48 lab=Y0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MN0Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 120 0 0 {name=l49 lab=Y0N}
C {lab_pin.sym} 1520 90 0 1 {name=l50 lab=Y0}
C {lab_pin.sym} 1520 120 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 150 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 120 0 0 {name=MC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 120 0 0 {name=l53 lab=RET}
C {lab_pin.sym} 1820 90 0 1 {name=l54 lab=Y0}
C {lab_pin.sym} 1820 120 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 150 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 20 470 0 1 {name=l58 lab=VDDV}
C {lab_pin.sym} 20 500 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l60 lab=Y1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MP1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 500 0 0 {name=l61 lab=A1N}
C {lab_pin.sym} 320 470 0 1 {name=l62 lab=VDDV}
C {lab_pin.sym} 320 500 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 320 530 0 1 {name=l64 lab=Y1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MP1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l65 lab=A0}
C {lab_pin.sym} 620 470 0 1 {name=l66 lab=VDDV}
C {lab_pin.sym} 620 500 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 530 0 1 {name=l68 lab=Y1N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MN1E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l69 lab=EN}
C {lab_pin.sym} 20 590 0 1 {name=l70 lab=Y1N}
C {lab_pin.sym} 20 620 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l72 lab=N11}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN1A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l73 lab=A1N}
C {lab_pin.sym} 20 690 0 1 {name=l74 lab=N11}
C {lab_pin.sym} 20 720 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l76 lab=N12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=MN1B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l77 lab=A0}
C {lab_pin.sym} 20 790 0 1 {name=l78 lab=N12}
C {lab_pin.sym} 20 820 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MP1Y l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l81 lab=Y1N}
C {lab_pin.sym} 1520 470 0 1 {name=l82 lab=VDDV}
C {lab_pin.sym} 1520 500 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1520 530 0 1 {name=l84 lab=Y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 620 0 0 {name=MN1Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 620 0 0 {name=l85 lab=Y1N}
C {lab_pin.sym} 1520 590 0 1 {name=l86 lab=Y1}
C {lab_pin.sym} 1520 620 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 650 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 620 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 620 0 0 {name=l89 lab=RET}
C {lab_pin.sym} 1820 590 0 1 {name=l90 lab=Y1}
C {lab_pin.sym} 1820 620 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 650 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP2E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l93 lab=EN}
C {lab_pin.sym} 20 970 0 1 {name=l94 lab=VDDV}
C {lab_pin.sym} 20 1000 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l96 lab=Y2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=MP2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l97 lab=A1}
C {lab_pin.sym} 320 970 0 1 {name=l98 lab=VDDV}
C {lab_pin.sym} 320 1000 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 320 1030 0 1 {name=l100 lab=Y2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l101 lab=A0N}
C {lab_pin.sym} 620 970 0 1 {name=l102 lab=VDDV}
C {lab_pin.sym} 620 1000 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 620 1030 0 1 {name=l104 lab=Y2N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MN2E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1120 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 20 1090 0 1 {name=l106 lab=Y2N}
C {lab_pin.sym} 20 1120 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l108 lab=N21}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MN2A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1220 0 0 {name=l109 lab=A1}
C {lab_pin.sym} 20 1190 0 1 {name=l110 lab=N21}
C {lab_pin.sym} 20 1220 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l112 lab=N22}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MN2B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l113 lab=A0N}
C {lab_pin.sym} 20 1290 0 1 {name=l114 lab=N22}
C {lab_pin.sym} 20 1320 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 20 1350 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=MP2Y l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l117 lab=Y2N}
C {lab_pin.sym} 1520 970 0 1 {name=l118 lab=VDDV}
C {lab_pin.sym} 1520 1000 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1520 1030 0 1 {name=l120 lab=Y2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1120 0 0 {name=MN2Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1120 0 0 {name=l121 lab=Y2N}
C {lab_pin.sym} 1520 1090 0 1 {name=l122 lab=Y2}
C {lab_pin.sym} 1520 1120 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 1150 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1120 0 0 {name=MC2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1120 0 0 {name=l125 lab=RET}
C {lab_pin.sym} 1820 1090 0 1 {name=l126 lab=Y2}
C {lab_pin.sym} 1820 1120 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1820 1150 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP3E l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l129 lab=EN}
C {lab_pin.sym} 20 1470 0 1 {name=l130 lab=VDDV}
C {lab_pin.sym} 20 1500 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=l132 lab=Y3N}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MP3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1500 0 0 {name=l133 lab=A1}
C {lab_pin.sym} 320 1470 0 1 {name=l134 lab=VDDV}
C {lab_pin.sym} 320 1500 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 320 1530 0 1 {name=l136 lab=Y3N}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MP3B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l137 lab=A0}
C {lab_pin.sym} 620 1470 0 1 {name=l138 lab=VDDV}
C {lab_pin.sym} 620 1500 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 620 1530 0 1 {name=l140 lab=Y3N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MN3E l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1620 0 0 {name=l141 lab=EN}
C {lab_pin.sym} 20 1590 0 1 {name=l142 lab=Y3N}
C {lab_pin.sym} 20 1620 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1650 0 1 {name=l144 lab=N31}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MN3A l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1720 0 0 {name=l145 lab=A1}
C {lab_pin.sym} 20 1690 0 1 {name=l146 lab=N31}
C {lab_pin.sym} 20 1720 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 1750 0 1 {name=l148 lab=N32}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MN3B l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l149 lab=A0}
C {lab_pin.sym} 20 1790 0 1 {name=l150 lab=N32}
C {lab_pin.sym} 20 1820 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 20 1850 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MP3Y l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l153 lab=Y3N}
C {lab_pin.sym} 1520 1470 0 1 {name=l154 lab=VDDV}
C {lab_pin.sym} 1520 1500 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1520 1530 0 1 {name=l156 lab=Y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1620 0 0 {name=MN3Y l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1620 0 0 {name=l157 lab=Y3N}
C {lab_pin.sym} 1520 1590 0 1 {name=l158 lab=Y3}
C {lab_pin.sym} 1520 1620 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 1650 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1620 0 0 {name=MC3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1620 0 0 {name=l161 lab=RET}
C {lab_pin.sym} 1820 1590 0 1 {name=l162 lab=Y3}
C {lab_pin.sym} 1820 1620 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 1650 0 1 {name=l164 lab=VSS}
