#!/bin/sh
# Types out the decode checks of benches/blocks/predec.sp (8 input states x 4 outputs).
# State s (0-7) is applied from 4s ns: EN = 1 for s < 4, (A1,A0) = s mod 4; sampled at 4s + 3.5 ns.
terms=""
for s in 0 1 2 3 4 5 6 7; do
  for k in 0 1 2 3; do
    if [ $s -lt 4 ] && [ $((s % 4)) -eq $k ]; then e=1; else e=0; fi
    echo ".meas tran y${k}s$s find v(y$k) at=$((4*s+3)).5n"
    if [ $e = 1 ]; then terms="$terms+(y${k}s$s < 0.9*vdd ? 1 : 0)"; else terms="$terms+(y${k}s$s > 0.1*vdd ? 1 : 0)"; fi
  done
done
echo ".meas tran decode_errors param='0$terms'"
