#!/bin/sh
# Types out the device part of xschem/colmux.sch (16 transmission-gate devices); the header is in the file.
n=0
for row in 0 1 2 3; do
 for k in 0 1 2 3; do
  x=$((k*400)); y=$((row*150))
  case $row in
   0) t=nmos; nm=MNL$k; g=S$k; a=BL$k; b=DL; bb=VSS;;
   1) t=pmos; nm=MPL$k; g=S${k}_N; a=BL$k; b=DL; bb=VDD;;
   2) t=nmos; nm=MNR$k; g=S$k; a=BLB$k; b=DLB; bb=VSS;;
   3) t=pmos; nm=MPR$k; g=S${k}_N; a=BLB$k; b=DLB; bb=VDD;;
  esac
  w=1.6u; ng=2; [ $t = pmos ] && { w=0.5u; ng=1; }
  echo "C {sg13g2_pr/sg13_lv_$t.sym} $x $y 0 0 {name=$nm l=0.13u w=$w ng=$ng m=1 model=sg13_lv_$t spiceprefix=X}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x-20)) $y 0 0 {name=l$n lab=$g}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $((y-30)) 0 1 {name=l$n lab=$a}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $y 0 1 {name=l$n lab=$bb}"
  n=$((n+1)); echo "C {lab_pin.sym} $((x+20)) $((y+30)) 0 1 {name=l$n lab=$b}"
 done
done
