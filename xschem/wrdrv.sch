v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Write driver of one word bit, on DL/DLB behind the colmux. AE = 1: DLB = D, DL = not D: the low side is pulled
by an NMOS gated AE*D (or AE*not D) from static NOR2 gates; the high side is held at VDD by a cross-coupled
PMOS pair under a header that AE opens. AE = 0: every path is off (high impedance; the sense amp reads DL/DLB).
PCH_N = 0: DL and DLB precharged to VDD and equalized (D8). Data convention: write 1 = BLB high, BL low.} 0 -860 0 0 0.3 0.3 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=D}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=AE}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=PCH_N}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=DL}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=DLB}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=VSS}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=RET}
T {Inverters AE -> AEN and D -> DN, minimum size: each drives two or three small gates} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=AE}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=AEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -280 0 0 {name=l5 lab=AE}
C {lab_pin.sym} 20 -310 0 1 {name=l6 lab=AEN}
C {lab_pin.sym} 20 -280 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l9 lab=D}
C {lab_pin.sym} 320 -430 0 1 {name=l10 lab=VDDV}
C {lab_pin.sym} 320 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l12 lab=DN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l13 lab=D}
C {lab_pin.sym} 320 -310 0 1 {name=l14 lab=DN}
C {lab_pin.sym} 320 -280 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l16 lab=VSS}
T {NOR2(AEN,DN) -> GA = AE*D, gate of the DL pull-down MN7. Series PMOS 0.6 um, NMOS 0.3 um: drives ~4 fF} 600 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l17 lab=AEN}
C {lab_pin.sym} 620 -430 0 1 {name=l18 lab=VDDV}
C {lab_pin.sym} 620 -400 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l20 lab=NA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 0 {name=l21 lab=DN}
C {lab_pin.sym} 620 -310 0 1 {name=l22 lab=NA}
C {lab_pin.sym} 620 -280 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 620 -250 0 1 {name=l24 lab=GA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l25 lab=AEN}
C {lab_pin.sym} 920 -430 0 1 {name=l26 lab=GA}
C {lab_pin.sym} 920 -400 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -370 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -280 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -280 0 0 {name=l29 lab=DN}
C {lab_pin.sym} 920 -310 0 1 {name=l30 lab=GA}
C {lab_pin.sym} 920 -280 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -250 0 1 {name=l32 lab=VSS}
T {NOR2(AEN,D) -> GB = AE*(not D), gate of the DLB pull-down MN8; same sizes} 600 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=AEN}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=VDDV}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l36 lab=NB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 20 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 20 0 0 {name=l37 lab=D}
C {lab_pin.sym} 620 -10 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 620 20 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 50 0 1 {name=l40 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l41 lab=AEN}
C {lab_pin.sym} 920 -130 0 1 {name=l42 lab=GB}
C {lab_pin.sym} 920 -100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 -70 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 20 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 20 0 0 {name=l45 lab=D}
C {lab_pin.sym} 920 -10 0 1 {name=l46 lab=GB}
C {lab_pin.sym} 920 20 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 50 0 1 {name=l48 lab=VSS}
T {MN7 / MN8: DL / DLB pull-downs, 4 um in 4 fingers. In series with the colmux NMOS (1.6 um) they hold the low
bitline within 10 mV of ground against the written cell's MN5/MN6 current at the flip; the colmux NMOS is
about two thirds of that path's resistance, so it was widened first} 0 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN7 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l49 lab=GA}
C {lab_pin.sym} 20 170 0 1 {name=l50 lab=DL}
C {lab_pin.sym} 20 200 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN8 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l53 lab=GB}
C {lab_pin.sym} 320 170 0 1 {name=l54 lab=DLB}
C {lab_pin.sym} 320 200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 230 0 1 {name=l56 lab=VSS}
T {MP7: header, on only while AE = 1, so that AE = 0 leaves DL/DLB floating for the sense amp. 1 um: it carries
the high side's restoring current. MP8 / MP9: cross-coupled pair, 0.6 um: the side that falls turns on the
PMOS of the other side, which drives the high bitline back to VDD through the colmux (dummy-read droop)} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l57 lab=AEN}
C {lab_pin.sym} 20 370 0 1 {name=l58 lab=VDDV}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=XH}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l61 lab=DLB}
C {lab_pin.sym} 320 370 0 1 {name=l62 lab=XH}
C {lab_pin.sym} 320 400 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 320 430 0 1 {name=l64 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l65 lab=DL}
C {lab_pin.sym} 620 370 0 1 {name=l66 lab=XH}
C {lab_pin.sym} 620 400 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l68 lab=DLB}
T {MP10 / MP11: DL / DLB precharge, MP12: equalizer, 0.3 um each: DL carries only its own junctions and the sense
amp input (~10 fF); the bitline itself is restored by colpre} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l69 lab=PCH_N}
C {lab_pin.sym} 20 570 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l72 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l73 lab=PCH_N}
C {lab_pin.sym} 320 570 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 320 630 0 1 {name=l76 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l77 lab=PCH_N}
C {lab_pin.sym} 620 570 0 1 {name=l78 lab=DL}
C {lab_pin.sym} 620 600 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l80 lab=DLB}
T {Retention (RET high): MPH cuts VDDV off from DN, the GA/GB pull-ups and MP7. The AE inverter (MP1/MN1) stays
on VDD, so AEN holds MN3/MN5 on and GA/GB low through entry and exit. The precharge MP10-MP12 stays on
VDD as well: it must bring DL/DLB up in slot 0. MPH 2/0.2 um feeds MP7 (1/0.13) and one of MP3/MP5
(0.6/0.13) in a write, 86 uA at ss 0.9 V -40 C; 0.2 um leaks a quarter of 0.13 um} 1500 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -700 0 0 {name=MPH l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -700 0 0 {name=l181 lab=RET}
C {lab_pin.sym} 1520 -730 0 1 {name=l182 lab=VDD}
C {lab_pin.sym} 1520 -700 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1520 -670 0 1 {name=l184 lab=VDDV}
