v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sense amplifier, one per word bit: StrongARM latch (NMOS input pair, inputs precharged near VDD)
and an SR NOR output latch behind two inverters that holds Q from SAE's rise until the next read. Q = 1 when DL > DLB.
SAE = 0: reset, SN = RN = XP = XN = VDD, tail off, Q held. SAE = 1: the side whose input is higher
discharges its drain node first; SN falls when DL > DLB and sets Q; RN falls when DLB > DL and resets it.} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=DL}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=DLB}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=SAE}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=p6 lab=VSS}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=RET}
T {MP1: latch PMOS, SN side. 2/0.25 um: a 10 mV shift of its Vt moves the input offset by only 2 mV,
so it is sized for regeneration strength against the 6 um latch NMOS, not for matching} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.25u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=RN}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDDV}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=SN}
T {MN3: latch NMOS, SN side (SN to XP). 6/0.25 um in 6 fingers: the main offset term. With DL/DLB at VDD
the input pair is in triode by the time XP has fallen a threshold below VDD and this pair turns on, so its Vt
mismatch reaches the input multiplied by about 1.6 (not divided); 1/0.25 um gave 20 mV sigma, 6 um gives
about 8 mV, and the SAE to Q delay at ss stays under 1.2 ns} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN3 l=0.25u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=RN}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=SN}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=XP}
T {MN1: input device, gate DL. 4/0.25 um in 4 fingers: WL = 1 um2 gives 3.9 mV of Vt sigma a device
(5.5 mV for the pair); its gate is the sense amplifier's whole load on DL (a few fF beside the bitline)} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=DL}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=TAIL}
T {MP2: latch PMOS, RN side; mirror of MP1} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP2 l=0.25u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l13 lab=SN}
C {lab_pin.sym} 520 -430 0 1 {name=l14 lab=VDDV}
C {lab_pin.sym} 520 -400 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 520 -370 0 1 {name=l16 lab=RN}
T {MN4: latch NMOS, RN side (RN to XN); mirror of MN3} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MN4 l=0.25u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l17 lab=SN}
C {lab_pin.sym} 520 -280 0 1 {name=l18 lab=RN}
C {lab_pin.sym} 520 -250 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 520 -220 0 1 {name=l20 lab=XN}
T {MN2: input device, gate DLB; mirror of MN1} 560 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -100 0 0 {name=MN2 l=0.25u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -100 0 0 {name=l21 lab=DLB}
C {lab_pin.sym} 520 -130 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 520 -100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -70 0 1 {name=l24 lab=TAIL}
T {MN0: tail switch, gate SAE. 2/0.13 um in 2 fingers: minimum length for speed; wide enough that
the tail node falls well before the input pair has integrated the split (SAE to Q budget 1.5 ns at ss)} 310 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 50 0 0 {name=MN0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 50 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 270 20 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 270 50 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 270 80 0 1 {name=l28 lab=VSS}
T {MP3: reset of SN while SAE = 0. 0.5/0.13 um: brings SN back to VDD in well under the reset half
of a strobe; small, since it loads SN during regeneration only by its drain} 1060 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l29 lab=SAE}
C {lab_pin.sym} 1020 -430 0 1 {name=l30 lab=VDDV}
C {lab_pin.sym} 1020 -400 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1020 -370 0 1 {name=l32 lab=SN}
T {MP4: reset of RN; mirror of MP3} 1360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l33 lab=SAE}
C {lab_pin.sym} 1320 -430 0 1 {name=l34 lab=VDDV}
C {lab_pin.sym} 1320 -400 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1320 -370 0 1 {name=l36 lab=RN}
T {MP5: reset of XP. 0.5/0.13 um: both drain nodes start every decision at VDD, so no residue of the
previous decision is left on them (memory, hysteresis)} 1060 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -250 0 0 {name=l37 lab=SAE}
C {lab_pin.sym} 1020 -280 0 1 {name=l38 lab=VDDV}
C {lab_pin.sym} 1020 -250 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1020 -220 0 1 {name=l40 lab=XP}
T {MP6: reset of XN; mirror of MP5} 1360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -250 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -250 0 0 {name=l41 lab=SAE}
C {lab_pin.sym} 1320 -280 0 1 {name=l42 lab=VDDV}
C {lab_pin.sym} 1320 -250 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1320 -220 0 1 {name=l44 lab=XN}
T {MP13: equalizer SN-RN while SAE = 0. 0.5/0.13 um: the losing output of the last decision was left
about 50 mV lower than the other after 1 ns of reset with the 6 um latch, a memory of the last decision
worth tens of mV; shorting the two outputs removes it} 1060 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l93 lab=SAE}
C {lab_pin.sym} 1020 -130 0 1 {name=l94 lab=SN}
C {lab_pin.sym} 1020 -100 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1020 -70 0 1 {name=l96 lab=RN}
T {MP14: equalizer XP-XN while SAE = 0; as MP13} 1360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -100 0 0 {name=l97 lab=SAE}
C {lab_pin.sym} 1320 -130 0 1 {name=l98 lab=XP}
C {lab_pin.sym} 1320 -100 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1320 -70 0 1 {name=l100 lab=XN}
T {Output stage. SN and RN each drive one small inverter (MP11/MN11, MP12/MN12): both inverters start every
decision from the same state (SN = RN = VDD in reset), so the StrongARM sees a load that does not depend on
the data that the latch holds; driving the latch gates directly gave a memory of the last decision of a few
mV (design notes). SET and RST drive an SR NOR latch: Q = NOR(RST, QB), QB = NOR(SET, Q).
Q drives one kit gate and its wire (about 5 fF).} 1600 -760 0 0 0.2 0.2 {}
T {MP11/MN11: SN inverter, SET = not SN. 0.9/0.13 um PMOS, 4.5/0.13 um NMOS: the 1:5 ratio puts the trip
below the level (0.34 V at fs and ff 0.9 V) to which SN and RN sink together before they part. With
0.5/0.3 um, SET and RST were high together near the threshold, forcing Q and QB low, and Q dipped to
0.51 V in a read of the value it held (sa_offset, fs, sample 1). Three times the first 0.3/1.5 um, for the
drawn SET wire (about 10 fF): SET rose 1.2 ns after SN on the extracted leaf at ss} 1760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -400 0 0 {name=MP11 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l45 lab=SN}
C {lab_pin.sym} 1720 -430 0 1 {name=l46 lab=VDDV}
C {lab_pin.sym} 1720 -400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1720 -370 0 1 {name=l48 lab=SET}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -250 0 0 {name=MN11 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -250 0 0 {name=l49 lab=SN}
C {lab_pin.sym} 1720 -280 0 1 {name=l50 lab=SET}
C {lab_pin.sym} 1720 -250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1720 -220 0 1 {name=l52 lab=VSS}
T {MP12/MN12: RN inverter, RST = not RN; mirror of MP11/MN11} 2060 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MP12 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 0 {name=l53 lab=RN}
C {lab_pin.sym} 2020 -430 0 1 {name=l54 lab=VDDV}
C {lab_pin.sym} 2020 -400 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 -370 0 1 {name=l56 lab=RST}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MN12 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -250 0 0 {name=l57 lab=RN}
C {lab_pin.sym} 2020 -280 0 1 {name=l58 lab=RST}
C {lab_pin.sym} 2020 -250 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 -220 0 1 {name=l60 lab=VSS}
T {MP7/MP8: NOR(RST, QB) pull-up, two in series (RST at VDD, QB at Q: QB switches last when Q rises).
1/0.13 um each: two series PMOS raise Q into one kit gate and the drawn Q wire (about 7 fF). The latch stays on VDD in
retention, so its widths count in the hold leakage: at 1.5 um (and 1.2 um NMOS) sa_delay was 0.09 ns shorter and the
macro leaked 4.01 nA a bit at ff 1.32 V 85 C} 2460 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l61 lab=RST}
C {lab_pin.sym} 2420 -430 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2420 -400 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2420 -370 0 1 {name=l64 lab=PQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -250 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=l65 lab=QB}
C {lab_pin.sym} 2420 -280 0 1 {name=l66 lab=PQ}
C {lab_pin.sym} 2420 -250 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2420 -220 0 1 {name=l68 lab=Q}
T {MN7/MN8: NOR(RST, QB) pull-downs in parallel. 0.8/0.13 um: one NMOS alone pulls Q and its drawn wire down} 2460 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MN7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -100 0 0 {name=l69 lab=RST}
C {lab_pin.sym} 2420 -130 0 1 {name=l70 lab=Q}
C {lab_pin.sym} 2420 -100 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2420 -70 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 2420 -30 0 1 {name=l74 lab=Q}
C {lab_pin.sym} 2420 0 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 30 0 1 {name=l76 lab=VSS}
T {MP9/MP10: NOR(SET, Q) pull-up; mirror of MP7/MP8 (SET at VDD, Q at QB)} 2760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -400 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -400 0 0 {name=l77 lab=SET}
C {lab_pin.sym} 2720 -430 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2720 -400 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2720 -370 0 1 {name=l80 lab=PQB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -250 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -250 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 2720 -280 0 1 {name=l82 lab=PQB}
C {lab_pin.sym} 2720 -250 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 2720 -220 0 1 {name=l84 lab=QB}
T {MN9/MN10: NOR(SET, Q) pull-downs; mirror of MN7/MN8} 2760 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=MN9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -100 0 0 {name=l85 lab=SET}
C {lab_pin.sym} 2720 -130 0 1 {name=l86 lab=QB}
C {lab_pin.sym} 2720 -100 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2720 -70 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MN10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 0 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 2720 -30 0 1 {name=l90 lab=QB}
C {lab_pin.sym} 2720 0 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2720 30 0 1 {name=l92 lab=VSS}
T {Retention (RET high): MPH cuts VDDV off from the latch, its resets and the SET/RST inverters, and the
output latch (MP7-MP10, MN7-MN10, on VDD) keeps Q. MCS/MCR hold SET and RST low whenever SAE is low:
at exit SN and RN lag the rail with MP11/MP12 on, so clamps released by RET could set the latch.
MCS/MCR 1.8 um: twice MP11/MP12, so SET and RST stay under 30 mV while the rail returns from ground.
MPI/MNI, on VDD, make SAEN: SAE's rise releases the clamps when MNI pulls SAEN down. With the 1.8 um
clamps SAEN is at 50% 0.34 ns after SAE on the extracted leaf at ss 0.9 V -40 C, while SET or RST
reaches 50% only 1.08 ns after SAE, so the minimum MNI keeps the release out of the sense path. MPI
0.3 um brings SAEN back up when SAE falls, for the reset. MPH 8/0.2 um: the latch PMOS (2/0.25 each) regenerate through it, and at
4 um SAE to Q grew from 1.29 to 1.43 ns at ss 0.9 V -40 C (1.37 ns at 8 um). The resets restore SN, RN,
XP and XN in slot 0, before SAE can rise} 2060 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -800 0 0 {name=MPH l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -800 0 0 {name=l201 lab=RET}
C {lab_pin.sym} 2080 -830 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 2080 -800 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 2080 -770 0 1 {name=l204 lab=VDDV}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -800 0 0 {name=MCS l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -800 0 0 {name=l205 lab=SAEN}
C {lab_pin.sym} 2380 -830 0 1 {name=l206 lab=SET}
C {lab_pin.sym} 2380 -800 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2380 -770 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -800 0 0 {name=MCR l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 -800 0 0 {name=l209 lab=SAEN}
C {lab_pin.sym} 2680 -830 0 1 {name=l210 lab=RST}
C {lab_pin.sym} 2680 -800 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2680 -770 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 -800 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -800 0 0 {name=l213 lab=SAE}
C {lab_pin.sym} 2980 -830 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 2980 -800 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 2980 -770 0 1 {name=l216 lab=SAEN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 -680 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -680 0 0 {name=l217 lab=SAE}
C {lab_pin.sym} 2980 -710 0 1 {name=l218 lab=SAEN}
C {lab_pin.sym} 2980 -680 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2980 -650 0 1 {name=l220 lab=VSS}
