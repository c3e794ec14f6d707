# Design notes: failures met on the way, with cause and fix

Each note says what was run (bench, corner, schematic or model). All figures here are from
schematic simulations in ngspice with the kit's sg13_lv models; nothing is drawn yet.

## Column driver (coldrv)
- **Pull-down too small for the column ground budget (D7).** With 12 um of line pull-down NMOS the
  grounded assist line rose 23.5 mV at ff 1.32 V 85 C under the written cell plus 15 opposite cells
  (about 31 uA each), leaving 6.5 mV of the 30 mV budget for wire resistance and mismatch.
  Fix: 16 um in 16 fingers; 17.8 mV (bench blk_coldrv, ff).

## Predecoder (predec)
- **Miswired by its generator.** A shell function in the schematic's generator overwrote the loop
  variable, so two inputs of each NAND3 went to VDD and VSS. Found by reading the netlist; fixed by
  local names in the function. The block bench now counts decode errors over all eight input states
  (a swap of two outputs gives 4).

## Sense amplifier (sa)
- **SR NAND latch driven straight from the StrongARM outputs remembered the last decision.** Near zero
  input the decisions alternated 1, 0, 1: the NAND gates load SN and RN differently by the stored
  state. Fix: a small inverter on each output, then an SR NOR latch.
- **Offset sigma 17 mV with 1/0.25 um latch NMOS.** Switching mismatch on by device group: latch NMOS
  pair 20.6 mV, input pair 5.1, latch PMOS 1.5, the rest 1.8. With DL/DLB at VDD the input pair is in
  triode by the time the latch NMOS turn on, so its gain is only about 0.6. A weaker tail or longer
  input devices did not help (17 to 16 mV, and ss delay 1.44 ns). Fix: latch NMOS 6/0.25 um and latch
  PMOS 2/0.25 um: 7.9 mV sigma at tt over 40 samples, 1.16 ns at ss.
- **Memory of tens of mV in one sample of 20** after the latch grew: after 1 ns of reset the losing
  output was still 50 mV below the other. Fix: two equalizing PMOS (SN-RN, XP-XN) during reset.
- **Offset bench artefact.** Feeding the bitlines through 5-20 kOhm let each strobe's kick-back move
  the input by about 6% of the difference and broke the ramp's monotonic order. Fix: 1 kOhm source.

## Margins (rsnm, wm, hsel)
- **Write margin by DC sweep of WL.** The operating point under CSL = 1 and assist settled at the
  cell's metastable point (L 0.34 V, H 0.44 V); the bench rejected it as a wrong starting state.
  Fix: a transient WL ramp from .ic.
- **Write margin with a 1 ns maximum step.** The two write directions disagreed (275 against 261 mV
  at tt, where the cell is symmetric): integration error through the flip. Fix: at most 200 ps.
- **Write margin at sf -40 C with mismatch: 'timestep too small' at the flip** in 11 of 40 samples
  with default options, 3 of 40 with gmin=1e-11 maxord=2 trtol=1. Still open: the row stays
  pending (a bisection on a stepped WL level, never integrating through the flip, is the next try).

## Whole-macro benches
- **Simulation time.** The first read bench (three accesses, 127.5 ns) took 630 s at tt: 3,600 PSP
  devices cost about 60 ms a Newton iteration in ngspice, and a 0.1 ns maximum step forced ten points
  a nanosecond. Fix: KLU (load time now dominates; 173 s against 310 s for 30 ns) and no forced
  maximum step in the pattern bench. The first release's note also claimed reltol 1e-3 in the pattern
  bench, but no deck set it: every bench ran at the sign-off's reltol 1e-4 with gear (design review
  D14), and a tt pattern run took 1,208 s in CI-1.
- **Pattern bench cost (D14).** reltol 1e-3 in the pattern deck ended the tt run with 'timestep too
  small' at 968 ns (node xdut.xarr.xr0c0.l), so Newton's tolerance stays at 1e-4. The first 207.5 ns
  of the deck at tt, six variants side by side on one thread each, gave (seconds, then the largest
  difference of any sampled node from the default): default 246; reltol 3e-4 208, 0.35 mV; abstol
  1e-10 246, 0.02 mV; chgtol 1e-13 186, 0.55 mV; reltol 1e-3 178, 0.76 mV. chgtol 1e-12 and chgtol
  1e-13 with reltol 3e-4 wrote a sample of all zeros at 175 ns, so both were dropped. Fix: chgtol
  1e-13 and trtol 10 in the pattern deck alone. Whole pattern runs, four side by side with other
  work on the machine (schematic): tt 0.9 V 1,286 -> 687 s, ss 0.9 V 1,339 -> 746 s, fs 0.9 V
  1,260 -> 673 s, ff 1.32 V 1,393 -> 732 s. Bit errors and upsets stayed 0 and 0. The hold margin
  (tt 699.3, ss 746.5, fs 637.3, ff 969.7 mV) and the Q margin (450 mV, 660 mV at 1.32 V) moved by
  at most 0.14 mV, and no sampled node moved by more than 7.9 mV (ss).
- **The looser pattern tolerances failed on the second-release cell (D14).** With the cell of
  this release (MP1/MP2 0.15/0.4 um, MN3/MN4 0.2/0.13 um, MN7/MN8 0.15/0.13 um) and the extracted
  array, chgtol 1e-13 with trtol 10 stopped the pattern run with 'timestep too small' on node
  xdut.bl3: at fs 0.9 V at 178 ns, the rise of WL0 in the first write, while the unselected bitline
  floated 16 mV above VDD. Adding a 1 ns maximum step moved the stop to 1,288 ns at tt, 629 ns at ss
  and 308 ns at fs, always on xdut.bl3; gmin 1e-11 did not help. The same deck cut to 207.5 ns ran
  clean with every setting, so short runs cannot qualify a tolerance. Fix: the pattern deck runs at
  the sign-off's own tolerances again, and the pattern runs cost about twice as much as with the cut.
- **ngspice measures.** FIND of an expression or of v(a,b) at a time from another measure is not
  accepted in a netlist .meas (AT= cannot name a measure); fixed with FIND ... WHEN and a PARAM
  difference.
- **The array's supply floated in the first pattern run.** All 256 cells sagged to about 0.43 V in the
  first write. ngspice 45 rewrites a node named like a parameter (VDD, with the corner's .param vdd)
  into a new node "{vdd}" when it stands past about the 96th node of an instance line; the array's
  instance line has 114 nodes with VDD near the end, so the array's supply became a floating net.
  Reads alone had passed on the charge held by .ic. Reproduced with a bare resistor subcircuit of 100
  ports (80 do not show it). Fix: the array's ports start with VDD VSS (a change from the order in
  the architecture's block table, stated in scripts/gen_array.py).
- **Write margin at sf -40 C below its goal with mismatch (attempt 1 of the wm rows).** With minimum
  PMOS (0.15/0.13 um) the 37 valid samples of 40 at sf gave mean 138.0 mV, sigma 18.5 mV: mean - 4
  sigma 64 mV against 80 (bench wm, sf, 40 samples, schematic). Cause: a fast cold PMOS against slow
  NMOS access devices, and the small PMOS's mismatch. Fix: MP1/MP2 0.15/0.2 um (weaker, 1.5x the gate
  area): nominal wm at sf 153 -> 206 mV; 37 valid samples of 40 gave mean 200.7 mV, sigma 14.6 mV,
  mean - 4 sigma 142 mV. The half-select margin moved little at fs (210.7 -> 214.2 mV nominal) and
  dropped at ff 1.32 V (330.8 -> 265.5 mV nominal, hsel bench), still far above 100 mV.
- **'timestep too small' in 3 of 40 wm samples at sf,** always on node L at the flip, with gear
  (order 2, trtol 1). Trapezoidal integration (or reltol 1e-5) ran all three; trapezoidal is the
  cheaper and moved three passing samples by at most 1.4 mV. Fix: method=trap in the wm deck.
- **Macro power over its limit with the first cell (attempt 1 of macro_power).** 114.3 uW at tt 1.2 V
  27 C with writes into all-opposite columns (73.9 uW on the checkerboard background), whole sign-off
  run 1, schematic. Cause: the disturb current of column-half-selected cells through MN3-MN7 (or
  MN4-MN8) while CSL is high (design review D3), against a PMOS that then still pulled hard.
  The longer PMOS (0.2 um, taken for the write margin) brought it to 98.4 uW (65.4 uW checkerboard):
  met, with little room. Tried and not taken: MN7/MN8 1 um long gave 79.9 uW, but the half-select
  margin at fs fell from 214 to 190 mV nominal (hsel bench), too close to its own goal of
  mean - 4 sigma >= 100 mV. The architecture's budget of 50 uW is still missed.
- **Hold leakage over its limit (attempt 1 of hold_leakage).** 6.54 nA a bit at ff 1.32 V 85 C (leak
  bench, schematic, with MP1/MP2 0.2 um long and MN7/MN8 0.5 um). Per-device drain currents of a cell
  holding 0: MP1 0.43 nA, MP2 1.81 (the on PMOS, feeding the leakage of MN2 and MN3), MN3 0.68, MN5
  0.68, MN6 0.59, MN7 1.63 (MN3 and MN5 into the grounded VSSR), MN1 0.50, MN2 0.52. The cell draws
  about 3.5 nA (2.2 from VDD, 1.3 from the precharged bitlines); the periphery about 3 nA a bit.
  Open: the design review's levers (longer MN3-MN6, or VSSL/VSSR parked at VDD when idle) and the
  periphery's wide devices are next.
- **Block benches forced a 5 ps step (D14).** Each block deck ran `.tran 5p ...`, which in ngspice
  caps the step at tstep, so the whole run took 5 ps steps; the six block benches took 94 s at ss
  (-j 3). A 25 ps maximum step took 25.5 s. Figures at ss, old against new (schematic): t_pre 1.307
  -> 1.306 ns, line rise 7.393 -> 7.392 mV, line up 2.027 -> 2.025 ns, WLE to WL 0.443 -> 0.444 ns,
  t_dl 0.910 -> 0.915 ns, cell write 1.003 -> 1.007 ns, SAE to Q 1.290 -> 1.288 ns, driver current
  at AE = 0 0.425 -> 0.376 nA, VT rise 3.48 -> 3.27 mV (a peak, so the coarser step reads it 0.2 mV
  low against its 30 mV limit). Fix: `.tran 5p T 0 25p` in every block deck.
