#!/bin/sh
# Generator of xschem/predec.sch (its output is committed beside it). Types out xschem/predec.sch (regular: two input inverters, four NAND3 + inverter). Run from the repo root.
{
cat <<'EOF'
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
EOF
n=0
dev() { # type name x y gate drain source body w [l] [ng]
  t=$1; nm=$2; x=$3; yy=$4; g=$5; dd=$6; ss=$7; bd=$8; w=$9; l=${10:-0.13u}; ng=${11:-1}
  echo "C {sg13g2_pr/sg13_lv_$t.sym} $x $yy 0 0 {name=$nm l=$l w=$w ng=$ng m=1 model=sg13_lv_$t spiceprefix=X}"
  if [ $t = nmos ]; then top=$dd; bot=$ss; else top=$ss; bot=$dd; fi
  n=$((n+1)); echo "C {lab_pin.sym} $((x-20)) $yy 0 0 {name=l$n lab=$g}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $((yy-30)) 0 1 {name=l$n lab=$top}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $yy 0 1 {name=l$n lab=$bd}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $((yy+30)) 0 1 {name=l$n lab=$bot}"
}
dev pmos MPH 1500 -400 RET VDDV VDD VDD 4u 0.2u 4
dev pmos MP1 0 -400 A1 A1N VDDV VDD 0.4u
dev nmos MN1 0 -280 A1 A1N VSS VSS 0.3u
dev pmos MP2 300 -400 A0 A0N VDDV VDD 0.4u
dev nmos MN2 300 -280 A0 A0N VSS VSS 0.3u
for k in 0 1 2 3; do
  case $k in 0) a=A1N; b=A0N;; 1) a=A1N; b=A0;; 2) a=A1; b=A0N;; 3) a=A1; b=A0;; esac
  y=$((k*500))
  dev pmos MP${k}E 0 $y EN Y${k}N VDDV VDD 0.3u
  dev pmos MP${k}A 300 $y $a Y${k}N VDDV VDD 0.3u
  dev pmos MP${k}B 600 $y $b Y${k}N VDDV VDD 0.3u
  dev nmos MN${k}E 0 $((y+120)) EN Y${k}N N${k}1 VSS 0.45u
  dev nmos MN${k}A 0 $((y+220)) $a N${k}1 N${k}2 VSS 0.45u
  dev nmos MN${k}B 0 $((y+320)) $b N${k}2 VSS VSS 0.45u
  dev pmos MP${k}Y 1500 $y Y${k}N Y$k VDDV VDD 2u 0.13u 2
  dev nmos MN${k}Y 1500 $((y+120)) Y${k}N Y$k VSS VSS 1u
  dev nmos MC$k 1800 $((y+120)) RET Y$k VSS VSS 0.3u
done
} > xschem/predec.sch
