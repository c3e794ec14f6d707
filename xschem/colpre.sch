v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Column precharge and equalize, one per column: PCH_N = 0 pulls BL and BLB to VDD and shorts them.
Load per bitline: 16 cells' MN5 (or MN6) drains, about 10 fF of wire and one colmux transmission gate.
Budget: back to VDD - 10 mV within 15 ns at ss 0.9 V -40 C after a full-swing write.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -440 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 -420 0 0 {name=p2 lab=BLB}
C {iopin.sym} -400 -400 0 0 {name=p3 lab=PCH_N}
C {iopin.sym} -400 -380 0 0 {name=p4 lab=VDD}
T {MP1: BL pull-up. 0.4 um, set by the wake row (blk_colpre_wake): after retention both bitlines and, behind
a selected colmux gate, DL/DLB come from 0 V to VDD - 10 mV within slot 0. With the leaves drawn, 0.3 um took
4.56 ns at ss 0.9 V -40 C (5.82 ns in the leaf's own bench, whose drawn cells add their wire to the 14 fF
estimate); 0.4 um takes 3.58 and 4.50 ns. The recovery after a full-swing write (blk_colpre_t_pre) does not
bind. Wider adds PCH_N load (16 columns x 3 gates), which slows PCH_N's rise ahead of WL (seq_gates_pch_wl)} 60 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=PCH_N}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l4 lab=BL}
T {MP2: BLB pull-up, mirror of MP1} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l5 lab=PCH_N}
C {lab_pin.sym} 520 -430 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 520 -400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 520 -370 0 1 {name=l8 lab=BLB}
T {MP3: equalizer BL-BLB. 0.4 um, drawn in one strip with MP1 and MP2: shares charge between the lines early in the precharge so that
both reach VDD together and the sense amp sees no residual split from the write} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=PCH_N}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=BL}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=BLB}
