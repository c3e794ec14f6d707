v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Row tail of the FDWA10T row: MN9 between the row's shared VT and ground, gate PD.} 0 -300 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VT}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=PD}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=VSS}
T {MN9: 8 um in 8 fingers. Four written cells flip at once (about 50 uA each at ff 1.32 V);
8 um of on-resistance near 100 ohm keeps VT within the 30 mV budget (architecture, row tail)} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN9 l=0.13u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=PD}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=VT}
C {lab_pin.sym} 20 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l4 lab=VSS}
