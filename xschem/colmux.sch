v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Device part typed out by scripts/gen_colmux_sch.sh (generated); the texts are hand-written.
4:1 column mux of one word bit, shared by write and read: transmission gate k joins BLk to DL and BLBk to DLB
when Sk = 1 (Sk_N = 0). Write: the NMOS passes the write driver's 0 onto the bitline.
Read: the bitline stays within ~0.2 V of VDD, where the PMOS carries the split to the sense amp.} 0 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=BL1}
C {iopin.sym} -400 -600 0 0 {name=p3 lab=BL2}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=BL3}
C {iopin.sym} -400 -560 0 0 {name=p5 lab=BLB0}
C {iopin.sym} -400 -540 0 0 {name=p6 lab=BLB1}
C {iopin.sym} -400 -520 0 0 {name=p7 lab=BLB2}
C {iopin.sym} -400 -500 0 0 {name=p8 lab=BLB3}
C {iopin.sym} -400 -480 0 0 {name=p9 lab=S0}
C {iopin.sym} -400 -460 0 0 {name=p10 lab=S1}
C {iopin.sym} -400 -440 0 0 {name=p11 lab=S2}
C {iopin.sym} -400 -420 0 0 {name=p12 lab=S3}
C {iopin.sym} -400 -400 0 0 {name=p13 lab=S0_N}
C {iopin.sym} -400 -380 0 0 {name=p14 lab=S1_N}
C {iopin.sym} -400 -360 0 0 {name=p15 lab=S2_N}
C {iopin.sym} -400 -340 0 0 {name=p16 lab=S3_N}
C {iopin.sym} -400 -320 0 0 {name=p17 lab=DL}
C {iopin.sym} -400 -300 0 0 {name=p18 lab=DLB}
C {iopin.sym} -400 -280 0 0 {name=p19 lab=VDD}
C {iopin.sym} -400 -260 0 0 {name=p20 lab=VSS}
T {NMOS 1.6 um in 2 fingers: with the write driver's pull-down it holds the low bitline within 10 mV of ground
under the written cell's current at the flip. PMOS 0.5 um: at
read levels (bitline near VDD) it is the conducting half; its resistance with ~20 fF on DL is a time constant
of ~0.1 ns, small against the read split time. No wider: each gate's junctions load the bitline and DL on
every read.} 0 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNL0 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=S0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=BL0}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNL1 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=S1}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=BL1}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNL2 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=S2}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=BL2}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 30 0 1 {name=l12 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNL3 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=S3}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=BL3}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l17 lab=S0_N}
C {lab_pin.sym} 20 120 0 1 {name=l18 lab=BL0}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 150 0 0 {name=MPL1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l21 lab=S1_N}
C {lab_pin.sym} 420 120 0 1 {name=l22 lab=BL1}
C {lab_pin.sym} 420 150 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 420 180 0 1 {name=l24 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPL2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l25 lab=S2_N}
C {lab_pin.sym} 820 120 0 1 {name=l26 lab=BL2}
C {lab_pin.sym} 820 150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 180 0 1 {name=l28 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 150 0 0 {name=MPL3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l29 lab=S3_N}
C {lab_pin.sym} 1220 120 0 1 {name=l30 lab=BL3}
C {lab_pin.sym} 1220 150 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 180 0 1 {name=l32 lab=DL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNR0 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=S0}
C {lab_pin.sym} 20 270 0 1 {name=l34 lab=BLB0}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l36 lab=DLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNR1 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l37 lab=S1}
C {lab_pin.sym} 420 270 0 1 {name=l38 lab=BLB1}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l40 lab=DLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNR2 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l41 lab=S2}
C {lab_pin.sym} 820 270 0 1 {name=l42 lab=BLB2}
C {lab_pin.sym} 820 300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l44 lab=DLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNR3 l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=S3}
C {lab_pin.sym} 1220 270 0 1 {name=l46 lab=BLB3}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 330 0 1 {name=l48 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MPR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 450 0 0 {name=l49 lab=S0_N}
C {lab_pin.sym} 20 420 0 1 {name=l50 lab=BLB0}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 450 0 0 {name=MPR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 450 0 0 {name=l53 lab=S1_N}
C {lab_pin.sym} 420 420 0 1 {name=l54 lab=BLB1}
C {lab_pin.sym} 420 450 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l56 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 450 0 0 {name=MPR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 450 0 0 {name=l57 lab=S2_N}
C {lab_pin.sym} 820 420 0 1 {name=l58 lab=BLB2}
C {lab_pin.sym} 820 450 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 480 0 1 {name=l60 lab=DLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 450 0 0 {name=MPR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 0 {name=l61 lab=S3_N}
C {lab_pin.sym} 1220 420 0 1 {name=l62 lab=BLB3}
C {lab_pin.sym} 1220 450 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 480 0 1 {name=l64 lab=DLB}
