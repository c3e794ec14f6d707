v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FDWA10T bit cell, published device names. Stored bit = node L.
Read 1: L=1 turns MN8 on, BLB falls through MN6-MN8 into the column line VSSL.
Write 1: BLB=VDD, BL=0, VSSL raised (assist), VSSR=0, WL=CSL=1.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=WL}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=CSL}
C {iopin.sym} -400 -360 0 0 {name=p5 lab=VSSL}
C {iopin.sym} -400 -340 0 0 {name=p6 lab=VSSR}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=VT}
C {iopin.sym} -400 -300 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VSS}
T {MP1: minimum width, 0.2 um long: weaker than at 0.13 um, so MN3/MN5 (and MN4/MN6) overpower it in a write
at sf -40 C (nominal wm 153 -> 206 mV: wm bench, sf, schematic), and 1.5x the gate area for matching (design notes)} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=H}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=L}
T {MN1: 2x the PMOS width, holds L low against the Y-node charge kick (D2) and the column-half-select pull} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l5 lab=H}
C {lab_pin.sym} 20 -280 0 1 {name=l6 lab=L}
C {lab_pin.sym} 20 -250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -220 0 1 {name=l8 lab=VT}
T {MP2: mirror of MP1 (0.15/0.2 um)} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP2 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l9 lab=L}
C {lab_pin.sym} 520 -430 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 520 -370 0 1 {name=l12 lab=H}
T {MN2: mirror of MN1} 560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -250 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -250 0 0 {name=l13 lab=L}
C {lab_pin.sym} 520 -280 0 1 {name=l14 lab=H}
C {lab_pin.sym} 520 -250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 520 -220 0 1 {name=l16 lab=VT}
T {MN5: WL access on BL; strong (0.4 um) so the BL-side write beats MP2 in series with MN3} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l17 lab=WL}
C {lab_pin.sym} 20 -80 0 1 {name=l18 lab=BL}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -20 0 1 {name=l20 lab=Y1}
T {MN3: CSL column write access Y1-H, 0.2/0.13 um. Narrow, since it is also the path of the disturb current of
column-half-selected cells (D3): at 0.2 um that current falls and the fs half-select margin rises, for a few mV
of write margin (MN5 in parallel with MN7 still pulls H down in the written cell). Off in reads} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l21 lab=CSL}
C {lab_pin.sym} 20 70 0 1 {name=l22 lab=Y1}
C {lab_pin.sym} 20 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l24 lab=H}
T {MN7: read stack Y1-VSSR, gate H, 0.15/1 um. Long, so that in strong inversion it limits the disturb current of
column-half-selected cells (D3): power 98.4 -> 77.7 uW with MN3 at 0.2 um (power bench, tt 1.2 V 27 C, schematic).
The cost is hold leakage. The kit's lv NMOS has a reverse short-channel effect, and this device draws about
1.2 nA of gate current with H high at ff 1.32 V 85 C (leak bench; doc/design-notes.md). A short MN7 met the leakage row
but then only a weak PMOS kept the power down, and the half-selected node at 1 sagged below VDD/2 (hsel bench)} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=H}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=Y1}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 290 0 1 {name=l28 lab=VSSR}
T {MN6: WL access on BLB; mirror of MN5} 560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -50 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -50 0 0 {name=l29 lab=WL}
C {lab_pin.sym} 520 -80 0 1 {name=l30 lab=BLB}
C {lab_pin.sym} 520 -50 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=l32 lab=Y2}
T {MN4: CSL column write access Y2-L; mirror of MN3 (0.2/0.13 um)} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 100 0 0 {name=l33 lab=CSL}
C {lab_pin.sym} 520 70 0 1 {name=l34 lab=Y2}
C {lab_pin.sym} 520 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 130 0 1 {name=l36 lab=L}
T {MN8: read stack Y2-VSSL, gate L; mirror of MN7 (0.15/1 um)} 560 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=MN8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 260 0 0 {name=l37 lab=L}
C {lab_pin.sym} 520 230 0 1 {name=l38 lab=Y2}
C {lab_pin.sym} 520 260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 290 0 1 {name=l40 lab=VSSL}
