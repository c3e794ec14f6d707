# Design notes: failures met on the way, with cause and fix

Each note says what was run (bench, corner, schematic, extracted or model). The first-release notes
come from schematic simulations in ngspice with the kit's sg13_lv models and estimated wire loads.
The second-release notes say for each figure whether the array was the schematic or its extraction.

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

- **A real picoamp taken for a lost unit prefix.** At the crossing ss 1.32 V -40 C (make crossings)
  blk_wrdrv_hiz read 0.0016 nA (1.6 pA of driver current at AE = 0), and signoff refused it as
  probably not printed in nA. Fix: the blk_wrdrv bench lists hiz_current_na in as_printed, as
  blk_rowdrv does for its PD droop of tens of uV. The crossing was not run again after the fix.
- **Passive crossings change nothing.** The macro has no kit resistor or capacitor left once the
  estimated wire loads went (the extracted array carries its wiring as plain capacitors), so ss with
  best-case passives gave exactly the ss figures (read access 5.5726 ns at -40 C in both).

## Second release: sense amplifier, write driver and block benches

All figures are from schematic simulations in ngspice with the kit's sg13_lv models. The row
figures come from `signoff sim signoff/revtencell.toml BENCH`; the probed nodes (SN, RN, SET, RST),
the leakage of single blocks and the runs with an added .ic come from copies of those decks run in
ngspice directly, on one thread. Nothing here is drawn or extracted.

### Sense offset (D16)

The sa_offset bench now strobes the amplifier as a read does. SAE is high for one whole 5 ns slot
and low for one slot, and the input difference ramps from -40 mV to +40 mV and back in 2 mV steps.
The macro gives at least seven slots of reset between reads, so one slot of reset is the harder case
for the reset and equalizing devices, and it keeps a sample to about 15 s on one thread (with KLU).
revmeas.offset reads Q twice per strobe, at SAE's fall (the end of the slot) and just before the
next rise. Both readings must be logic levels and must agree, otherwise the sample is invalid.
Every other rule is unchanged.

Results with the second-release sizes, 40 samples at each corner, 0.9 V:

| corner | sigma (mV) | mean (mV) | worst sample (mV) | largest hysteresis (mV) |
|---|---|---|---|---|
| tt 27 C | 7.55 | +0.26 | +16.01 | 1.04 |
| ss -40 C | 6.71 | +0.14 | +15.00 | 1.05 |
| ff 85 C | 8.38 | +0.44 | +17.01 | 1.04 |
| sf -40 C | 7.08 | +0.34 | +16.01 | 1.05 |
| fs 85 C | 8.10 | +0.31 | +17.01 | 1.03 |

Sigma is signoff's (sample sigma of 40), as the row sense_offset_sigma takes it. Hysteresis is the
largest |up - down| of any sample. The worst sample is seed 17 at every corner. Every sample of the
200 was valid, and the stretch row sense_offset_sigma (10 mV at most) is met at every corner, with
8.38 mV at ff as its worst.

#### Why the first bench left samples undecided

- **SAE fell before the latch had decided.** In sample 5 at ss, strobe 61 (d = -0.6 mV), SN and RN
  had parted by only 0.44 V when SAE fell after 1.5 ns. The partial RST pulse left the output latch
  between levels (Q = 0.23 V). The bench strobed faster than the macro, so this was not a circuit
  failure. With the 5 ns slot, the same sample is valid.
- **Slow regeneration at ss.** At ss 0.9 V -40 C, SN and RN first sink together to about 0.40 V,
  where the latch devices are barely on, and their difference then doubles every 0.2 ns (a time
  constant of about 0.29 ns). A strobe 1 mV from the threshold took 2.2 ns to reach half swing, so a
  slot leaves more than 9 time constants in hand.

#### SET and RST high together (fixed)

With the first-release sizes, the 5 ns bench gave 200 valid samples (sigma 7.79, 7.26, 8.68, 7.64
and 8.31 mV at tt, ss, ff, sf and fs). Probing SN, RN, SET and RST in single samples showed a
hazard that the bench does not score.

- **Cause.** At fs and ff 0.9 V, SN and RN sink together to about 0.34 V before they part, below the
  trip of the 0.5/0.3 um inverters that drive SET and RST. Near the threshold both SET and RST went
  high, for up to 0.47 ns (ff, sample 17), which forces Q and QB low at once. In fs sample 1, Q dipped
  to 0.51 V in a read of the value it already held. Had the amplifier stayed balanced to the end of
  the slot, both inputs of the output latch would have fallen together.
- **Fix.** The inverters are skewed to 0.3 um PMOS and 1.5 um NMOS, so that their trip lies below
  that level. The largest min(SET, RST) over a strobe fell from 0.85 V to 0.27 V in ff sample 17
  and from 0.63 V to 0.20 V in fs sample 1. Over samples 2, 17 and 30 at ff and fs it is at most
  0.39 V (ff, sample 2), below VDD/2, and Q holds within 7 mV of its level.
- **Rejected.** A 4 um latch PMOS raises the level to 0.38 V and also cures it, with a faster
  decision at ss (1.17 ns SAE to Q), but each read then drew 12 fC more per amplifier at tt 1.2 V,
  about 0.7 uW in the power bench, where the macro has 1.6 uW left. The chosen sizes cost 4 fC a read.
- **Cost.** SAE to Q at ss 0.9 V -40 C rose from 1.14 ns to 1.29 ns (limit 1.5 ns). Read access
  at ss 0.9 V became 5.66 ns at -40 C and 5.55 ns at 85 C (bench read, limit 8 ns), and the split at
  SAE is unchanged at 833 mV. Macro power at tt 1.2 V is 98.58 uW (bench power, limit 100 uW,
  below).

#### Output latch at the operating point

- **The leak bench read 845 nA a bit with the new sizes** (bench leak, ff 1.32 V 85 C). The
  operating point put all four output latches at their metastable point (Q = QB = 0.68 V), and the
  transient never leaves an exact equilibrium, so each latch drew 54 uA through its NOR gates. With
  the first-release sizes the same bench happened to land on a stable state. A deck of the sa alone
  lands on the metastable point with either sizes, so no sizing makes this robust.
- **Fix, in the benches.** Decks that run before the first read must set the output latches with
  .ic, for example `.ic v(xdut.xb0.xs.qb)={vdd} v(q0)=0` for each bit slice. With that line added
  to a copy of the leak deck, the macro reads 6.52 nA a bit (6.54 before), since the narrower
  inverter PMOS leak less. The power bench's operating point has the latches there too (Q = 0.62 V),
  which raised its checkerboard figure to 68 uW until the first read resolved them. With the same
  .ic line in a copy of the power deck, the checkerboard figure is 65.38 uW (65.39 with the
  first-release sizes, whose operating point is a stable state) and the binding all-opposite figure
  98.58 uW (98.36), so the new sizes cost 0.22 uW.

### Block benches (D19)

Every block bench row runs at all five corners. The sa bench now loads the amplifier with the real
colmux and 25 fF bitlines (in place of a 2 kohm resistor) and strobes it for one whole slot. Its
delay measures take Q's crossing, not its edge, so a Q of the wrong sign still gives a time and the
run stands, and q_wrong judges the sign.

The wrdrv bench adds a read of row 0 (access 3) with AE = 0, PCH_N high and D = 0, so a driver that
is not in high impedance would pull the high side of the read. The figure is the mean current into
DL or DLB over slots 2 and 3, when the bitlines float and the split is sensed. Its limit is 90 nA,
which moves the split by 10 mV (one offset sigma) over a slot on about 45 fF. The figure reads
1e6 unless the read moved DL by 100 mV.

The rowdrv bench adds a write of 1 into the four cells of one word in its row (columns 0, 4, 8 and
12), with bitlines and VSSL driven by kit buffers, which are stronger than colmux and wrdrv. It
prints VT's rise and PD's move during the write, and counts written cells that did not flip. The
PD droop row now spans the write too.

| figure | tt | ss | ff | sf | fs | limit |
|---|---|---|---|---|---|---|
| sa_delay, SAE to Q (ns, 0.9 V) | 0.84 | 1.29 | 0.60 | 0.89 | 0.83 | 1.5 |
| sa_q_value, wrong Q values | 0 | 0 | 0 | 0 | 0 | 0 |
| blk_wrdrv_hiz, driver current at AE = 0 (nA) | 0.19 | 0.43 | 3.37 | 0.06 | 0.57 | 90 |
| blk_rowdrv_vt, VT rise in a four-cell write (mV) | 4.8 | 3.5 | 10.3 | 4.3 | 5.0 | 30 |
| PD move in the write (mV, printed only) | 1.3 | 0.9 | 3.3 | 1.0 | 1.5 | |
| blk_rowdrv_write, cells not flipped | 0 | 0 | 0 | 0 | 0 | 0 |

Each corner runs at its own supply (ff at 1.32 V) except sa_delay, which is at 0.9 V everywhere.
The sa figures are for the second-release sizes, and the wrdrv and rowdrv figures for the
first-release schematics of those blocks.

### Planted fault

The fault sa_set_reset_swapped (signoff/faults/) swaps the SET and RST labels at the outputs of the
SN and RN inverters, so Q takes the complement of every decision. The sa leaf stays a schematic when
the array is drawn. Row sa_q_value catches it at every corner with 6 wrong values of 6.

### Leakage of sa and wrdrv

At ff 1.32 V 85 C, idle (SAE = 0, AE = 0, PCH_N = 0, DL and DLB at VDD), one first-release sa draws
14.9 nA and one wrdrv 12.1 nA (a deck of the two blocks alone, nominal devices). The larger parts are
the output latch's off pull-up pair (4.3 nA), the tail MN0 (3.6 nA), the SN/RN inverter PMOS (2.5 nA
each) and the wrdrv pull-downs MN7/MN8 (3.7 nA each). The narrower inverter PMOS of this release
bring the sa down to 14.0 nA.

- **Longer channels leak more here.** MN0 at 2/0.2 um drew 21.5 nA for the whole sa against 14.9 nA
  at 0.13 um, and MN7/MN8 at 2/0.2 um 26 nA for the wrdrv against 12 nA. The kit's lv NMOS has its
  highest threshold at minimum length, so a longer channel is no leakage lever for these devices.
  They stay at minimum length.

## Second release: hold leakage and macro power

The leak and power benches now measure every block's supply current directly. At generation time,
scripts/gen_benches.py reads spice/revtencell.spice, spice/rowdec.spice and spice/bitslice.spice and
writes a copy of the top netlist into the bench in which each leaf instance's VDD pin is on a net of
its own kind (VDD_ROWDRV, VDD_COLDRV and so on). Each of those nets is fed by a 0 V source from the
macro's supply. The blocks' currents add up to i(Vsup) by construction, and both benches print the
residual (0 nA and 0 pJ in every run below). The hand-written netlists are not retyped, so a change
there reaches the benches at the next `make`.

Note that colpre's share is mostly the cells' bitline leakage (through MN5 and MN6), because the
precharge devices deliver it. The array's share is the cells' core current from VDD.

Both benches run without KLU. With the ammeters in series with VDD, KLU's gmin stepping did not
finish the leak bench's operating point in 400 s and stopped the power bench with "timestep too
small". The default solver runs the leak bench in about 75 s. The original power deck gave the same
98.36 uW with and without KLU (tt 1.2 V 27 C, schematic), so the solver does not move the figure.

### Leakage by block

All figures are from the leak bench at ff 1.32 V 85 C on the schematic, in nA for the whole macro.

| block | first release | attempt 2 | attempt 3 |
|---|---|---|---|
| rowdec (rowdrv, predecoders, S_N inverters) | 271 | 173 | 173 |
| coldrv | 391 | 231 | 231 |
| colpre with colmux | 309 | 312 | 232 |
| wrdrv | 68 | 69 | 60 |
| sa | 60 | 60 | 60 |
| array | 573 | 677 | 305 |
| macro | 1,674 (6.54 nA a bit) | 1,523 (5.95 nA a bit) | 1,062 (4.15 nA a bit) |

In the first release the row decoder split into rowdrv 184 nA, predecoders 69 nA and S_N inverters
18 nA. Inside one column driver (operating point of the same bench) the three 1 um PMOS that are off
in hold (MP3, MP8, MP12) leaked 4.2 nA each, and the NAND gates' PMOS fed about 10 nA more, mostly
into the gates of the 16 um line pull-downs MN8 and MN12. The row driver's MP4 leaked 8.5 nA a row.

### Device facts that set the levers

Single devices of the kit at ff 1.32 V 85 C (off current, Vds = 1.32 V) and ss 0.9 V -40 C (on
current), schematic:

| device | off current | on current |
|---|---|---|
| lv PMOS 1 um wide, L = 0.13 / 0.2 / 0.25 um | 4.26 / 1.01 / 0.69 nA | 59 / 43 / 37 uA |
| lv NMOS 1 um wide, L = 0.13 / 0.2 / 0.5 um | 1.88 / 5.41 / 13.1 nA | 105 / 127 / 105 uA |
| lv NMOS gate current, 0.15 um wide, L = 0.13 / 0.3 / 0.5 / 1 um | 0.01 / 0.24 / 0.54 / 1.2 nA | - |

The lv NMOS has a strong reverse short-channel effect. A longer NMOS has a lower threshold, so it
leaks more, draws more gate current with its gate high, and is no weaker at ss -40 C. Only in strong
inversion at tt 1.2 V is it weaker (82 uA at 0.13 um against 35 uA at 0.5 um for 0.15 um wide). A
longer PMOS leaks much less for a modest loss of drive. The NMOS off current per um is lowest near
0.2 to 0.4 um wide (0.43 nA for a 0.2 um device, 0.53 nA at 0.15 um and 0.69 nA at 0.4 um).

So longer MN3-MN6 is not a leakage lever on this kit, and the long read stack of the first release
(MN7/MN8 0.15/0.5 um) cost leakage.

### Attempts of hold_leakage

- **Attempt 2: 5.95 nA a bit (missed, taken).** Periphery: rowdrv MP4 2/0.13 -> 2.5/0.2 um, coldrv
  MP3 1/0.13 -> 1.5/0.2 um, MP8 and MP12 1/0.13 -> 1/0.25 um. Cell: MN3/MN4 0.4 -> 0.2 um wide,
  MN7/MN8 0.5 -> 1 um long (for power). Leak bench, ff 1.32 V 85 C, schematic. The periphery lost
  258 nA, but the array gained 104 nA: the 1 um MN7 (gate at H) draws about 1.2 nA of gate current in
  every cell. This is the state committed at the end, because it keeps the half-select rows and cuts
  power to 77.7 uW.
- **Attempt 3: 4.15-4.41 nA a bit (met, not taken).** The drivers of attempt 2 with a short read stack,
  MN7/MN8 0.15/0.13 um. Leak bench, ff 1.32 V 85 C, schematic: 4.41 nA a bit with MP1/MP2 0.15/0.2
  um and 4.15 nA with 0.15/0.4 um. The short MN8, off, keeps Y2 up, so MN6 leaks 0.25 nA from BLB
  (0.59 before), and MN7's gate current falls to 0.01 nA. But the short MN7 lets the disturb current
  grow: 111.9 uW with the 0.2 um PMOS. Only a 0.4 um PMOS brought it to 78.0 uW, and then the
  half-selected node sagged (design failure below). With 0.3 um, 90.0 uW and 12 of 24 samples failed
  hsel_flips at ff; with 0.25 um, 99.0 uW and 2 of 24 failed.

### Macro power

The power bench prints the energy of each 40 ns access for the macro and for every block, from the
same run as power_uw. Sizes of attempt 2 (final cell, first-release drivers), tt 1.2 V 27 C,
schematic, in pJ (means over the two or four accesses of each kind):

| block | write, checkerboard | write, all-opposite column | read |
|---|---|---|---|
| rowdec | 0.089 | 0.136 | 0.069 |
| coldrv | 0.590 | 0.501 | 0.001 |
| colpre with colmux | 0.460 | 0.463 | 0.398 |
| wrdrv | 0.231 | 0.231 | 0.083 |
| sa | 0.003 | 0.002 | 0.294 |
| array | 2.124 | 4.056 | 0.002 |
| macro | 3.498 | 5.389 | 0.848 |

power_uw is 77.7 uW (writes into all-opposite columns; 54.6 uW on the checkerboard). The drivers of
attempt 2 move the periphery's share by under 0.02 pJ an access (short-stack runs with both
drivers). The array's
share of a write is almost all the disturb current of column-half-selected cells while CSL is high
for the 5 ns slot: MP2 against MN3 and MN7 into the grounded VSSR (or the mirror). A read costs
little. Its largest part is colpre restoring the 16 bitlines that the row's cells discharge while
WL is high for the whole slot, though the split reaches 50 mV 0.35-0.40 ns after WL rises (read
bench, ss 0.9 V, -40 and 85 C).

The attempts, all power bench at tt 1.2 V 27 C, schematic:

| cell (MP1/MP2, MN3/MN4, MN7/MN8, W/L in um) | drivers | power_uw | checkerboard |
|---|---|---|---|
| 0.15/0.2, 0.4/0.13, 0.15/0.5 (first release) | first release | 98.4 | 65.4 |
| 0.15/0.25, 0.2/0.13, 0.15/0.5 | first release | 88.8 | 60.0 |
| 0.15/0.2, 0.2/0.13, 0.15/1 (taken) | first release | 77.7 | 54.6 |
| 0.15/0.2, 0.2/0.13, 0.15/0.13 | attempt 2 | 111.9 | 74.4 |
| 0.15/0.25, 0.2/0.13, 0.15/0.13 | attempt 2 | 99.0 | 67.6 |
| 0.15/0.3, 0.2/0.13, 0.15/0.13 | attempt 2 | 90.0 | 62.8 |
| 0.15/0.4, 0.15/0.13, 0.15/0.13 | attempt 2 | 78.0 | - |
| 0.15/0.4, 0.2/0.13, 0.15/0.13 | attempt 2 | 78.0 | 56.7 |

With the short read stack the disturb current is limited by the PMOS, so MP1/MP2 set the power,
and MN3/MN4 at 0.15 or 0.2 um make no difference to it. A PMOS weak enough for the power lets the
half-selected node sag. The long MN7/MN8 limit the same current in strong inversion with the PMOS
untouched, and the node holds, at 0.9 nA a bit of hold leakage.

Nominal margins of the candidates (wm at sf 0.9 V -40 C, hsel at fs 0.9 V 85 C and ff 1.32 V 85 C,
no mismatch, schematic), first release 206.5, 214.2 and 265.5 mV:

| change from the first release | wm | hsel fs | hsel ff |
|---|---|---|---|
| MN5/MN6 0.3 um wide | 183.7 | 203.5 | 302.3 |
| MN3/MN4 0.3 um wide | 203.2 | 225.9 | 290.9 |
| MN3/MN4 0.2 um wide | 198.9 | 219.1 | 290.9 |
| MN7/MN8 1 um long | 197.7 | 189.7 | 262.4 |
| MP1/MP2 0.25 um long | 221.2 | 199.9 | 263.2 |
| MN3/MN4 0.2, MN7/MN8 1 um (taken) | 187.5 | 240.7 | 287.9 |
| MN3/MN4 0.2, MN7/MN8 0.13 um | 184.8 | 225.0 | 266.3 |
| MN3/MN4 0.2, MN7/MN8 0.2 um | 195.3 | 204.1 | 284.4 |
| MN3/MN4 0.2, MN7/MN8 0.13, MP1/MP2 0.3 um | 211.7 | 224.1 | 284.3 |
| MN3/MN4 0.2, MN7/MN8 0.13, MP1/MP2 0.4 um | 226.7 | 208.8 | 238.7 |

### Column half-select with a weak PMOS (design failure)

The 0.15/0.4 um PMOS with the short read stack (committed first as the frozen sizes) failed hsel_flips. In the hsel bench's
second part the column-half-selected cell holds through a 5 ns CSL pulse, and with the weak PMOS the
node at 1 sank to the divider of MP2 against MN3 and MN7: |L - H| fell below VDD/2, which the check
counts as a flip. Nominal, the smallest |L - H| was 619 mV at ff 1.32 V 85 C (660 needed) and 532 mV
at fs. With 40 samples, 38 failed at ff (mean hsel 260.1 mV, sigma 22.8 mV) and 1 at fs (sample 20,
443 mV; mean 203.1 mV, sigma 15.7 mV). The butterfly margin hsel_mv did not show it. Cause: the PMOS
was weakened to cut the disturb current, which is the same current that holds the node. A shorter PMOS
holds the node better (below) but costs power, and 0.25 um still failed 2 of 24 samples at ff. Fix:
the PMOS back at 0.2 um and the long read stack (MN7/MN8 0.15/1 um), which holds the node at 739.6
mV (fs) and 1,111 mV (ff) nominal, at the leakage cost of attempt 2.

Smallest |L - H| in the hsel bench, nominal, schematic (MN3/MN4 0.2, MN7/MN8 0.15/0.13 um):

| MP1/MP2 (W/L in um) | fs 0.9 V 85 C | ff 1.32 V 85 C |
|---|---|---|
| 0.15/0.2 | 606.9 | 787.8 |
| 0.15/0.25 | 579.3 | 722.8 |
| 0.15/0.3 | 559.8 | 678.3 |
| 0.15/0.4 | 531.6 | 618.9 |

The first release gave 641.9 mV at fs.

### Checks on the final sizes

Final cell: MP1/MP2 0.15/0.2, MN1/MN2 0.3/0.13, MN5/MN6 0.4/0.13, MN3/MN4 0.2/0.13, MN7/MN8 0.15/1
(W/L in um). Final drivers as in attempt 2. All runs on the schematic.

| check | limit | figure | run |
|---|---|---|---|
| hold leakage | <= 5 nA a bit | 5.95 (missed) | leak bench, ff 1.32 V 85 C, final cell and drivers |
| macro power | <= 100 uW (D15: 90) | 77.7 | power bench, tt 1.2 V 27 C, final cell, first-release drivers |
| WLE to WL | <= 1.0 ns | 0.515 | blk_rowdrv, ss, final drivers, short-stack cell |
| assist line up | <= 5 ns | 2.34 | blk_coldrv, ss, final drivers, short-stack cell |
| assist line rise | <= 30 mV | 19.6 | blk_coldrv, ff, final drivers, short-stack cell (the larger disturb current) |
| write time | <= 4 ns | 0.585 | write bench, ss 0.9 V, final drivers, short-stack cell |
| read access | <= 8 ns | 5.42 (-40 C), 5.29 (85 C) | read bench, ss 0.9 V, final drivers, short-stack cell |
| hsel, mean - 4 sigma | >= 100 mV | 143.7 (fs: mean 212.4, sigma 17.2), 188.1 (ff: mean 288.3, sigma 25.1) | hsel bench, 40 samples, final cell |
| hsel flips | 0 | 0 at fs and ff (smallest \|L - H\| 717 mV at fs) | hsel bench, 40 samples, final cell |

The short-stack cell is MP1/MP2 0.15/0.2, MN3/MN4 0.2/0.13, MN7/MN8 0.15/0.13 um. The block, write
and read benches were not repeated on the final cell, nor were the pattern, rsnm and 40-sample wm
benches. The nominal write margin at sf is 187.5 mV (206.5 in the first release).

## Second release: the drawn array

The array is drawn by one Magic script, `layout/array.tcl`, which paints the bit cell, the row tail and
the 16 x 16 array with a tail at the left end of every row. The array is painted flat from the same
cell procedure under a mirror transform, so the structures that neighbours share (bitline contacts,
taps, PMOS sources, the VDD rail) are drawn in full by each cell and merge where they overlap.
`make layout` writes `build/layout/{bitcell,rowtail,array}.mag` and `.gds` and then runs the project's
rule script on the array GDS. Device sizes sit at the top of the script and the cell's coordinates
are computed from them and from the kit's logic rules.

![Lower left corner of the array: row tails, four columns, four rows](array_corner.png)

### Bit cell

The cell pitch is 4.40 um (column) by 3.19 um (row), 14.04 um2 against the budget of 15 um2. The
`bitcell.area_um2` that sign-off reports (20.51 um2) is the bounding box of the stand-alone cell,
which includes the halves of the taps, contacts, rails and wells that belong to its neighbours.

Each half holds one NMOS stack and one PMOS. The left stack runs from the bitline contact on the row
edge through MN5 (WL), Y1, MN3 (CSL), H and MN2 to VT; MN7 branches off Y1 between the WL and CSL
gates towards its VSSR contact. MP2 sits above in the n-well and shares the H riser in Metal1 with
the MN7 gate contact. The right half is the mirror image (MN6, MN4, MN1, MN8, MP1).

The halves are mirror images in every device and wire except the cross-coupling: the contact on the
L gate poly sits left of centre and the one on the H gate poly right of centre, one Metal1 track
higher, so that the two links (left gate to L, H to right gate) pass each other without crossing.

| layer | carries |
|---|---|
| Poly | WL and CSL gates across the cell, the core gates, MN7/MN8 gates |
| Metal1 | local wiring, VT across the cell, the VDD rail on the PMOS row edge |
| Metal2 (vertical) | BL, BLB, CSL, VSSL, VSSR; VSS on every other column edge |
| Metal3 (horizontal) | WL, VT |

Rows are mirrored in y: the bitline contacts and substrate taps share one row edge, the PMOS sources,
n-well taps and VDD rail the other. Columns are mirrored in x: VSS, the substrate tap and the n-well
tap sit on every other column edge, including both outer edges of the array.

### Row tail, supplies and ports

MN9 is drawn as eight fingers of 1 um under a gate bar, left of column 0. Its drains reach the row's
VT line in Metal3, its sources the substrate tap at the array corner and a tap of its own, and PD is a
Metal1 pad at the tail. VDD runs in Metal1 rails along the n-well row edges, joined by a Metal2 strap
beyond the right edge; VSS runs in Metal2 on the tap column edges, joined by a Metal3 strap below the
array. Every port of `spice/array.spice` is labelled on metal in the top cell: BL, BLB, CSL, VSSL and
VSSR on Metal2 inside row 0, WL on Metal3 and PD on Metal1 at the left end, VDD on the Metal2 strap and
VSS on the Metal3 strap.

### Array edge

We chose dummy poly rather than a dummy ring. A poly line runs beyond the bitline contacts of the
outer rows (rows 0 and 15), where the next row's word line would lie, 0.03 um further out to keep
0.07 um from the contact diffusion. The left edge is bounded by the row tails; the right edge has no
dummy column. A full ring of dummy cells would add about 900 um2 to the 4,067 um2 of the array. The
outer columns are therefore the least matched ones, which the margin benches do not cover (they run
on the schematic cell).

### Latch-up and wide metal

Substrate taps sit at every other column edge on every bitline row edge, so N+ is never far from a
tie. `layout/rules.py` (the specification's own LU.b and wide-metal spacing check, on the GDS) gives
a worst distance of 3.92 um against 20 um. The array has no Metal1 wider than 0.3 um and no
Metal2-5 wider than 0.39 um, so no wide-metal rule applies. The script gates `make layout` rather
than a sign-off row, because a command bench must read the extracted netlist.

### Results

From `signoff run signoff/array.toml` (extracted array, Magic capacitance only):

| item | figure |
|---|---|
| DRC (kit deck), bitcell, rowtail, array | no violation |
| LVS, array | 2,576 devices and 114 ports match |
| array_hold_leakage, ff 1.32 V 85 C | 3.51 nA a bit (limit 5); schematic array 3.52 nA |
| LU.b worst (own script) | 3.92 um (limit 20) |

Extracted wiring capacitance per line, against the estimates used until now (array_wires):

| line | extracted | estimate |
|---|---|---|
| BL, BLB | 13.4-13.5, 13.4 fF | 9.6 fF |
| CSL | 14.8 fF | 9.6 fF |
| VSSL, VSSR | 11.7, 19.4-19.8 fF | 9.6 fF |
| WL | 21.5-26.5 fF | 16 fF |
| VT | 21.6 fF | none (inside the array) |
| PD | 1.2 fF | 16 fF |

VSSR is heavier than VSSL because it runs beside the VSS line at minimum space; the column driver's
budget should be rerun with the extracted loads. The storage nodes carry 1.4 to 1.5 fF of wiring.

### Probing the extracted array (D20)

Sign-off renames the extracted nets to the schematic's flattened names (xr0c0/l becomes xr0c0_l) and
rewrites `v(xarr.xr0c0.l)` in `.ic`, B-sources and measures when the array is instanced at the top of
the deck: array_leak sets all 512 storage nodes and counts lost bits, and with the expected map
inverted it counts all 256. One level deeper, as in the whole-macro benches (`v(xdut.xarr.xr0c0.l)`),
the names are left unchanged and the run stops (KLU: "the needed element doesn't exist"; without KLU
a singular matrix on the new floating node). Written as `v(xdut.xarr.xr0c0_l)` they reach the
extracted nodes. Both failures are loud, so no map goes silently unset.

We tried the whole-macro leak deck on the extracted array (a copy of revtencell.toml with the array's
layout key, storage nodes renamed, the per-device currents removed): ngspice ran at tt 85 C 1.32 V,
gave 1.19 nA a bit (schematic 1.19), and all 256 cells held the checkerboard at 200 ns by the node
values it wrote. Two parts of the benches do not survive extraction: the device-current probes of
the leak deck (devices are renumbered) and the pattern scorer, which looks for the schematic names
of the storage nodes in the written samples.

### Failures met, cause and fix

- **Cells named by their path.** `save build/layout/bitcell` named the cell "build/layout/bitcell" in
  the GDS. Fix: the script changes into the output folder first.
- **Old drawing kept.** `load` of an existing .mag painted the new cell over the old one (two VT
  vias in the tail). Fix: the script deletes the .mag before loading, and make removes them.
- **Act.c at the MN3-MN2 width step.** The stack narrows from 0.4 um (MN3) to 0.3 um (MN2); with the
  step 0.19 um past the CSL gate the side strips of diffusion were short of 0.23 um. Fix: the step
  sits at the H contact with 0.23 um to each gate (0.08 um of cell height).
- **nFET to tap 0.33 um (pSD.j + pSD.c1).** The shared substrate tap was 0.32 um from MN7's gate.
  Fix: tap 0.7 by 0.3 um (its pSD still 0.27 um2) and the MN7 branch 0.045 um higher.
- **WL contact pad 0.16 um from the CSL poly.** Fix: the CSL gate 0.02 um higher.
- **Via enclosure in the tail.** The VT via sat on the end of a 0.16 um drain strip. Fix: the via
  moved onto the drain bar, which is 0.21 um tall.
- **Bitline 18.9 fF.** BL ran 0.21 um from VSSR over the whole column (0.8 fF a cell). Fix: BL moved
  to 0.44 um from VSSR: 13.6 fF.
- **BL and BLB unequal (13.6 and 11.2 fF).** Only the left half had the WL and VT pads in Metal2
  beside BL. Fix: a stack in each half; the bitlines now load alike, at 5 fF more on WL.
- **Sizes the geometry did not follow.** Trying other sizes in the script showed the tap spacing
  and the WL pad clearance were fixed offsets. Fix: the MN7 branch and the CSL gate are placed from
  the rules (tap clearance, pad clearance), which also took 0.045 um off the row; a longer MN7 moves
  the stack out and widens the cell (0.8 um: 5.0 by 3.19 um). Sizes the drawing does not handle
  (MN3 unlike MN5, MN7 shorter than 0.5 um, PMOS or MN7 as wide as a contact) stop the script.
- **Wide-metal check found nothing.** In the rule script the wide part lies on its own metal, which
  shielded every edge from the neighbour. Fix: the separation check runs unshielded.

### Other device sizes

The script also draws MN3/MN4 narrower than MN5/MN6 (from 0.15 um up to the MN5 width), longer
MN3-MN6 gates and MN7/MN8 longer than 0.5 um. It still stops for MN3 or MN2 wider than MN5, MN5
narrower than 0.3 um, MN3 under 0.15 um, MP1/MP2 or MN7/MN8 as wide as a contact, and MN7/MN8
shorter than 0.5 um.

- **Narrow MN3.** The stack keeps the MN5 width up to the top edge of the MN7 arm and narrows there
  to the MN3 width, centred on the stack. The step is at least 0.23 um past the WL gate (Act.c) and
  0.07 um below the CSL gate, which the present row height already allows. Where MN3 is narrower
  than a contact, the diffusion widens again at the H contact, 0.08 um above the CSL gate.
- **Longer gates.** The WL and CSL gates are horizontal, so the row grows by the extra length of
  both (0.04 um for 0.15 um gates). The column pitch does not change.
- **Long MN7.** Lying in the arm, a 1 um MN7 pushed the stacks apart and made the cell 5.40 by
  3.19 um (17.2 um2). Above 0.5 um it now stands in the corner above the substrate tap. The arm
  leaves Y1 between the WL and CSL gates, drops past the end of the WL gate to 0.18 um from the
  tap's pSD (pSD.d, with the 0.03 um that pSD grows in the GDS) and runs to a vertical strip near
  the column edge. The gate crosses the strip with its contact on a tab towards the H riser, and
  the VSSR contact sits on top. The column pitch stays 4.40 um, which the Metal2 tracks set, and the
  n-well moves up once the strip reaches it (MN7 beyond about 0.8 um). A 0.5 um MN7 is drawn as
  before, so the present cell is unchanged (its GDS is identical to the one signed off above).

We also ran DRC and LVS alone (`signoff run signoff/array.toml --only drc,lvs`) on the final script
at the sizes below, with the schematic to match. Every one was clean and matched.

| MN3/MN4 (um) | MN5/MN6 (um) | MN7/MN8 (um) | cell (um) | cell area (um2) |
|---|---|---|---|---|
| 0.15/0.13 | 0.4/0.13 | 0.15/0.5 | 4.40 x 3.19 | 14.04 |
| 0.15/0.2 | 0.4/0.2 | 0.15/0.5 | 4.40 x 3.33 | 14.65 |
| 0.15/0.2 | 0.3/0.15 | 0.15/0.5 | 4.40 x 3.28 | 14.43 |
| 0.15/0.2 | 0.4/0.2 | 0.15/1.0 | 4.40 x 3.37 | 14.83 |
| 0.3/0.2 | 0.4/0.2 | 0.15/1.0 | 4.40 x 3.37 | 14.83 |
| 0.4/0.13 | 0.4/0.13 | 0.15/0.6 | 4.40 x 3.19 | 14.04 |
| 0.3/0.13 | 0.3/0.13 | 0.15/1.5 | 4.40 x 3.87 | 17.03 |
| 0.4/0.13 | 0.6/0.13 | 0.15/1.0 | 4.40 x 3.37 | 14.83 |

#### Results at three size sets

From `signoff run signoff/array.toml` on the extracted array, with the sizes set at the top of
`layout/array.tcl` and in `xschem/bitcell.sch`. MN1/MN2 stay 0.3/0.13 um and MP1/MP2 0.15/0.2 um.
The schematic column is `signoff sim signoff/array.toml array_leak --corner ff --schematic`.

| set | MN3/MN4 (um) | MN5/MN6 (um) | MN7/MN8 (um) | cell (um) | cell area (um2) |
|---|---|---|---|---|---|
| a, present | 0.4/0.13 | 0.4/0.13 | 0.15/0.5 | 4.40 x 3.19 | 14.04 |
| b | 0.2/0.13 | 0.4/0.13 | 0.15/1.0 | 4.40 x 3.37 | 14.83 |
| c | 0.4/0.15 | 0.4/0.15 | 0.15/1.0 | 4.40 x 3.37 | 14.83 |

| set | DRC | LVS, array | array_hold_leakage, extracted | schematic | verdict |
|---|---|---|---|---|---|
| a | no violation | 2,576 devices, 114 ports match | 3.51 nA | 3.52 nA | SIGNOFF PASS |
| b | no violation | 2,576 devices, 114 ports match | 3.93 nA | 3.94 nA | SIGNOFF PASS |
| c | no violation | 2,576 devices, 114 ports match | 5.08 nA | 5.09 nA | SIGNOFF FAIL (limit 5 nA) |

The leakage is per bit at ff, 1.32 V, 85 C. Set (c) misses the limit on the schematic as well, so
the devices cause it, not the drawing. Two more schematic runs split set (b): MN3/MN4 at 0.2 um
alone give 3.26 nA and MN7/MN8 at 1 um alone 4.20 nA. The longer read stack therefore adds about
0.7 nA a bit and the narrow MN3 takes 0.26 nA off, and in set (c) the 0.15 um gates on MN3-MN6 add
another 0.9 nA. Sets (b) and (c) make the array 4,291 and 4,292 um2 instead of 4,067 um2 (sign-off's
array.area_um2), the bit cell's wiring rises from 7.05 to 7.49 fF (b) and 7.45 fF (c), and the
LU.b worst distance is 4.26 um.

#### Failures met, cause and fix

- **VSSR pad under the Metal1 area (M1.d).** With MN5 at 0.3 um the VSSR contact moved towards the
  VSSR via and the Metal1 pad between them shrank to 0.084 um2. Fix: the pad reaches at least
  0.21 um left of the centre of the VSSR line.
- **Standing MN7 over the budget.** Drawn first with the strip rising straight from the arm, the
  MN7 gate had to start 0.23 um above the bottom of the arm (Act.c), and set (c) came to 3.42 um
  and 15.05 um2. Fix: the arm drops past the end of the WL gate before it turns up, which saved
  0.05 um of row.

### Short read stack and long pull-up

The script now draws MN7/MN8 from 0.13 um long upwards and longer MP1/MP2 (checked to 1 um).

- **Short MN7.** Below 0.5 um the gate keeps the slot of a 0.5 um gate in the arm and sits in its
  middle, under the H riser. The VSSR contact, the riser and the MN7 gate contact stay where they
  are at 0.5 um, because moving the contact right would bring its Metal1 pad within 0.18 um of the
  riser. Where the gate is shorter than the contact pad (0.30 um), the pad starts 0.07 um above the
  arm and the gate line runs up into it, so the poly over the diffusion edge keeps the gate length.
  The spare source diffusion only adds capacitance to VSSR.
- **Long MP1/MP2.** The pull-up gates are horizontal, so the row grows by the extra length (0.2 um
  at 0.4 um) and the column pitch stays 4.40 um.

At the present sizes the GDS of the bit cell, the row tail and the array are identical to those of
the previous script (XOR of every layer, KLayout). The guard still stops for the widths listed above
and now also for MN7/MN8 or MP1/MP2 shorter than 0.13 um.

#### Results at the candidate sizes

From `signoff run signoff/array.toml` on the extracted array, with the sizes set at the top of
`layout/array.tcl` and in `xschem/bitcell.sch`. MN5/MN6 stay 0.4/0.13 um and MN1/MN2 0.3/0.13 um.
The schematic column is `signoff sim signoff/array.toml array_leak --corner ff --schematic`.

| set | MP1/MP2 (um) | MN3/MN4 (um) | MN7/MN8 (um) | cell (um) | cell area (um2) |
|---|---|---|---|---|---|
| d | 0.15/0.4 | 0.15/0.13 | 0.15/0.13 | 4.40 x 3.39 | 14.92 |
| e | 0.15/0.4 | 0.15/0.13 | 0.15/0.2 | 4.40 x 3.39 | 14.92 |

| set | DRC | LVS, array | array_hold_leakage, extracted | schematic | verdict |
|---|---|---|---|---|---|
| d | no violation | 2,576 devices, 114 ports match | 2.25 nA | 2.26 nA | SIGNOFF PASS |
| e | no violation | 2,576 devices, 114 ports match | 2.47 nA | 2.48 nA | SIGNOFF PASS |

The leakage is per bit at ff, 1.32 V, 85 C, against 3.51 nA for the present set. Both sets make the
array 4,315 um2 (4,067 um2 now) and the bit cell's wiring 7.20 fF. The 0.2 um of extra row height
is all MP1/MP2, which leaves 0.08 um2 of the 15 um2 budget.

DRC and LVS alone (`--only drc,lvs`) were also clean and matched at these sizes, with MN5/MN6
0.4/0.13 um and MN1/MN2 0.3/0.13 um:

| MP1/MP2 (um) | MN3/MN4 (um) | MN7/MN8 (um) | cell (um) | cell area (um2) |
|---|---|---|---|---|
| 0.15/0.2 | 0.4/0.13 | 0.15/0.13 | 4.40 x 3.19 | 14.04 |
| 0.15/0.2 | 0.4/0.13 | 0.15/0.25 | 4.40 x 3.19 | 14.04 |
| 0.15/0.4 | 0.4/0.13 | 0.15/0.13 | 4.40 x 3.39 | 14.92 |
| 0.15/0.6 | 0.15/0.13 | 0.15/0.3 | 4.40 x 3.59 | 15.80 |
| 0.15/1.0 | 0.15/0.13 | 0.15/0.45 | 4.40 x 3.99 | 17.56 |

## Third release

### Corner crossings
- The one figure of `make crossings` that signoff refused, blk_wrdrv_hiz at ss 1.32 V -40 C (1.6 pA,
  taken for a lost unit prefix), was rerun after `as_printed` was added to blk_wrdrv:
  `signoff sim crossings/crossings.toml blk_wrdrv --corner ss --at vdd=1.32` gave 0.0016 nA, met,
  with t_dl 0.289 ns and the cell written in 0.327 ns (schematic). doc/crossings.md is generated
  and still shows the first run.

### Whole CI of the third release (CI-4)

- The model bench stopped at every corner in CI-4 (commit 1cb7c35) with "module 'gen_benches' has
  no attribute 'header'". The model strand typed the macro's read deck with functions of the bench
  generator that the deck split, merged after it, had removed, and no test typed that deck. Fix:
  scripts/model.py writes the supplies, the macro and its loads itself and keeps its own `nested`,
  and tests/test_model.py now types the deck (it fails on the old script). The model bench was then
  run at all five corners with `signoff sim signoff/revtencell.toml model --corner X` (separate
  --out folders): every model row met, with the figures of the model strand.
- The pattern runs took 1,381 to 1,900 s each in CI-4 with eight of them side by side, against
  1,050 to 1,360 s in the second release's CI. signoff starts the runs in the order of the rows:
  eight pattern runs at 0 min, the last two 0.9/1.32 V pattern runs with read at 30 min, rsnm,
  wm and sa_offset from 33 to 54 min, leak and power (21 min) and the stretch pattern run at
  0.8 V at 44 min, the model, sequencer and hsel runs from 54 min and the block benches at 62 min
  (start and end times of the run folders of CI-4). The 0.8 V pattern run, started at 44 min and
  ended at 70 min, set the end of the run. The pattern bench's own cost is the lever: the other
  benches fill the cores beside it.

### Pattern bench cost through the sequencer (D14, D29)

Runs made here on the CI-5 run folders' decks (pattern at each corner through the sequencer,
extracted array), `ngspice -b` on one thread with signoff's start-up file, several side by side:

- First 407.5 ns of the deck, fs 0.9 V (sign-off's tolerances: 2,982 time points, 418 s): trap
  integration 2,228 points, reltol 3e-4 1,985, trtol 14 2,266; at tt, trap with reltol 3e-4 1,492.
  The largest difference of any sampled node from the sign-off's tolerances was 6.9 mV.
- **Design failure: the loosened decks stopped at the sequencer's edges.** On the whole deck,
  every loosened setting tried through the DAC bridges stopped with 'timestep too small' (the
  node named, xdut.xarr.xr3c5_y2, is the first node of the extracted array's netlist):
  trap with reltol 3e-4 at 27.6 ns (tt; 907.6 ns with rshunt 1e12, 307.7 ns with xmu 0.3),
  gear with reltol 3e-4 and trtol 14 at 27.5 ns (tt), gear with trtol 14 alone at 747.6 ns (tt),
  trap with trtol 14 at 267.6 ns (tt); on the 407.5 ns deck at ss, trap with reltol 3e-4 and trtol
  14 at 242.7 ns (202.7 ns with rshunt 1e12) and trap with reltol 5e-4 at 268.6 ns. Eight of the
  eleven stops lay 0.2 to 1.4 ns after the edge that starts an access (address, data and
  precharge change), the others 0.4 to 0.5 ns after the edge of slot 3 or 4; once the step was
  cut, no step down to 3e-21 s converged. At 27.5 ns the stop time stayed the same to six digits
  with itl4 50, vntol 1e-5, abstol 1e-11, gmin 1e-11 or rshunt 1e12, so Newton's own limits were
  not the cause.
  Moving the ramps between the clock edges (d_cosim delay 4.1 ns) or 1 ns ramps only moved the stop
  (306.8 and 207.5 ns).
- The same accesses from PWL sources (no XSPICE device) ran the whole deck with gear, reltol 3e-4
  and trtol 14: 5,738 time points and 705 rejected, against 11,050 and 3,019 for the committed
  deck through the sequencer. So the stops came with the XSPICE drivers. The DAC bridge drives an ideal
  source whose ramp it works out from its value at the last accepted point and whose corners it
  posts as breakpoints (read in the code model's source in a public copy of ngspice, not checked
  against the installed ngspice 45); why a cut step then never converges was not found.
- **Fix:** each bridge drives its kit buffer through 2 kOhm and 20 fF (40 ps, against the 500 ps
  ramp), so the buffer's input is a node the simulator integrates; the pattern deck alone runs at
  reltol 3e-4 and trtol 14. With the RC the whole deck ran at all ten corner points and at ss 0.8 V
  -40 C (runs R_<point>, eight side by side, then two; run folders outside the repository): 0 bit
  errors and 0 upsets at every point, and 5,788 to 7,064 time points; at the eight points where
  CI-5 has a finished run, 44 to 46% fewer than its 10,663 to 12,734.
  Hold margin against CI-5 (sign-off's tolerances, the committed deck before this change):

  | point | CI-5 | RC, reltol 3e-4, trtol 14 |
  |---|---|---|
  | tt 0.9 V | 773.40 mV | 773.41 mV |
  | ss 0.9 V | 798.27 mV | 797.69 mV |
  | sf 0.9 V | 808.84 mV | 808.97 mV |
  | ff 0.9 V | 762.11 mV | 762.27 mV |
  | tt 1.32 V | 1,118.85 mV | 1,118.85 mV |
  | ss 1.32 V | 1,144.33 mV | 1,144.32 mV |
  | sf 1.32 V | 1,146.13 mV | 1,146.13 mV |
  | ff 1.32 V | 1,108.84 mV | 1,108.85 mV |

  fs 0.9 V, fs 1.32 V and ss 0.8 V -40 C had no finished CI-5 run: 737.18, 1,094.24 and
  716.56 mV, against 737.37, (not run) and 715.40 mV from trap integration at the sign-off's
  tolerances (runs T_<point>). The Q margin stayed 450, 660 and 400 mV (449.99 at ff 0.9 V in both).
  Every move is under the 10 mV that design review D14 allows; the largest difference of any
  sampled node was 13.7 mV (sf 0.9 V, a node of the word being written at 1,200 ns).
- `python3 scripts/gen_benches.py --trial DIR N` writes the short PWL deck with `.options trtol`
  equal to the pattern deck's xtrtol, because without an XSPICE device ngspice ignores xtrtol and
  the two step counts would be taken at different truncation tolerances.
- The committed deck through `signoff sim signoff/revtencell.toml pattern --corner tt` gave the
  same 6,064 time points and 773.41 mV at 0.9 V, and 0 errors at 0.8 V -40 C (695.17 mV).
- Trap integration at the sign-off's tolerances also ran every point tried (tt, ss, fs 0.9 V,
  ff 1.32 V, ss 0.8 V), with 23 to 26% fewer time points where CI-5 has the point; it was not
  taken, because the RC setting nearly halves them.

### Whole CI after the pattern bench's cut (CI-6)

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 6f8668e: 142 tests passed and 1
xfailed, signoff/array.toml SIGNOFF PASS, signoff/revtencell.toml SIGNOFF OPEN (hold leakage
alone, pending), every planted fault caught, 2,712 s on 8 cores and 341 CPU-minutes. Start and
end times of the run folders: the first eight pattern runs from 0 to 14-17 min (826 to 1,031 s
each), fs at 0.9 and 1.32 V from 14 and 15 min, the 0.8 V pattern run (744 s) and the power bench
(912 s) from 29 min, the model bench from 35 min (212 to 245 s a corner), the block benches at
43 min. The pattern runs sum to 169 CPU-minutes (CI-4: about 310). Every row of doc/results.md
that CI-4 measured has the same figure in CI-6; the pattern hold margins are those of the
qualification runs above. The model rows, which stopped in CI-4, gave the figures of the model
bench's runs after CI-4.

### Access sequencer and its testbench

The sequencer (rtl/revtencell_seq.sv) counts eight slots and registers every output from the slot
it enters, so each control edge leaves a flop. rst_n clears a two-register synchroniser at once,
and the synchroniser's output clears every other register. ready is registered as "idle, or slot 7
next", so it is 1 in slot 7 and back-to-back accesses take eight cycles (D22). D loads on writes
only, so reads leave the write drivers' data lines still.

The testbench (benches/seq/seq_tb.sv) keeps its own account of the access in flight and of the
memory, checks every output after every edge against the slot table, and scores Q through the
real-number model at the edge that ends slot 3. Its directed cases are a request on the first edge
after release, a write and a read of every word, sixteen back-to-back accesses with req held high
(spacing checked at eight cycles), a one-cycle request during an access (never taken later) and a
reset in the middle of a write. A seeded random sequence of 4,000 cycles follows. The reset test
(benches/seq/reset_tb.sv) holds the data inputs unknown and counts unknown outputs before the first
edge, in reset and after release.

- Icarus 13 does not take unpacked array parameters ("sorry: unpacked array parameters are not
  supported yet"). The slot table is a function with a case statement instead.
- The failure messages first printed "name = value" pairs, which signoff would read as figures.
  They now print values without an equals sign, and benches/seq/run.sh passes only the summary
  figures through, failing when one is missing or not a number.
- Planted bugs in tests/cases/seq show the counter's reach: ready only in idle (D22) gives
  failures, an address register without reset gives exactly 60 unknowns (6 bits in 10 checks), and
  a garbled summary fails the runner. The logic fault seq_csle_early (CSLE a slot early, with AE)
  fails at least once for each of the 64 directed writes.

### Real-number model and its bench

The model (model/revtencell_model.sv) is SystemVerilog with real values and the macro's ports. It
keeps the 16 by 16 cells in their physical places (row A[5:2], column 4 b + A[1:0]) and times an
access from nine parameters, which the model bench measures at the corner of its run.

- WL rises T_WL after WLE (50% to 50%) and CSL rises T_CSL after CSLE.
- The read stack starts to conduct T_ON after WL 50%, because MN6 turns on late in the WL edge.
- The low data line then falls at I_READ / C_BL. Below V_KNEE the stack is in its linear region,
  so its current falls in proportion to the line. Precharge (PCH_N = 0) puts both lines at VDD.
- At the rise of SAE the split is sampled. The sense amplifier returns the stored word T_SA later
  if the split is at least 50 mV (five sigmas of the specification's 10 mV offset, the same at
  every corner), else X.
- A selected cell flips to D once WL and CSL have both been high for T_WRITE, and to X if AE is
  low. Column-half-selected cells (CSL high, WL low) and row-half-selected cells (WL high, CSL
  low) keep their data.
- Q is X until the first read, and a word never written reads X.

The defaults are the tt figures below, so the model reads back what the sequencer writes.

#### The model bench

`model` is a command bench (scripts/model.py). At the run's corner it writes its own decks into
$SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted array, the schematic
leaves and the kit cells that it lists in `cell`) and runs each deck on one thread.

| deck | circuit | parameters |
|---|---|---|
| column | the extracted array, 16 row drivers on one WLE (row 0 selected), bit slice 0 with column 3 selected, a read of 1 with WL high for 10 ns | T_WL (WLE to WL 50%), I_READ, C_BL, T_ON, V_KNEE (revmeas.model) |
| write | the write driver's block circuit: wrdrv, colmux, colpre, coldrv and a schematic column of 16 cells, writes of 1 and 0 | T_WRITE (later of WL and CSL 50% to the node at 90%, worse write), T_CSL |
| sense | the sense amplifier behind the colmux, three strobes with the model's own split | T_SA (SAE to Q 50%, worse of the two timed reads), wrong Q values must be 0 |
| macro | the whole macro as benches/read.sp types it: complement read, timed read-1 of (0, 3), read-0 of (15, 3) | read access (WL 50% to Q 50%), split at SAE 50%, WL 50% to a 50 mV split at DL/DLB, worst of four bits and two reads |

I_READ and C_BL come from the window in which the split at DL/DLB grows from 50 to 150 mV:
I_READ is the stack's charge over the window's duration and C_BL the charge over 100 mV. T_ON is
the time from WL 50% to half of I_READ, and V_KNEE twice the low line once the current has fallen
back to half. The model first runs with a provisional T_SA to find its split, the sense deck is
run at that split, and the model runs again (model/read_tb.sv, the same three reads through the
sequencer) and then marches (model/march_tb.sv). The march is March C- with words 0000 and 1111
and then a checkerboard march (physical (row + column) mod 2 through the interleaved mapping, and
its inverse) over all 64 words, every access through rtl/revtencell_seq.sv at 200 MHz with a
request whenever ready is high. Every read bit that is not the expected one, X included, counts
in march_errors.

The bench prints access_error_pct, split_error_pct and t50_error_pct (|model - macro| / macro),
march_errors, both sides' figures and the parameters. A deck that stops, a measure that fails,
a missing printed figure or a read that returns the wrong word ends the command with exit 1.

#### Results

Model bench, one run at each corner with VDD = 0.9 V (the rows' `at`), extracted array inside the
schematic periphery. signoff labels these rows "on the schematic", as for the other whole-macro
rows.

| corner | read access, model / macro (ns) | error | split at SAE, model / macro (mV) | error | WL 50% to 50 mV split, model / macro (ns) | error | march_errors |
|---|---|---|---|---|---|---|---|
| tt 27 C | 5.317 / 5.326 | 0.17% | 815.7 / 795.0 | 2.60% | 0.356 / 0.371 | 4.12% | 0 |
| ss -40 C | 5.571 / 5.573 | 0.03% | 706.3 / 694.1 | 1.77% | 0.463 / 0.483 | 4.07% | 0 |
| ff 85 C | 5.199 / 5.205 | 0.11% | 839.1 / 812.2 | 3.32% | 0.291 / 0.297 | 1.86% | 0 |
| sf -40 C | 5.333 / 5.346 | 0.24% | 820.1 / 795.1 | 3.14% | 0.368 / 0.381 | 3.47% | 0 |
| fs 85 C | 5.317 / 5.321 | 0.08% | 803.4 / 782.7 | 2.64% | 0.342 / 0.364 | 5.99% | 0 |

| corner | T_WL (ns) | T_ON (ns) | I_READ (uA) | C_BL (fF) | V_KNEE (mV) | T_SA (ns) | T_CSL (ns) | T_WRITE (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.409 | 0.113 | 5.87 | 28.5 | 251 | 0.726 | 0.320 | 0.499 |
| ss | 0.562 | 0.162 | 4.82 | 29.2 | 197 | 1.133 | 0.437 | 0.686 |
| ff | 0.314 | 0.078 | 6.68 | 28.3 | 307 | 0.513 | 0.249 | 0.382 |
| sf | 0.447 | 0.121 | 5.73 | 28.4 | 212 | 0.780 | 0.345 | 0.568 |
| fs | 0.393 | 0.102 | 5.91 | 28.7 | 289 | 0.710 | 0.313 | 0.478 |

Read access agrees within 0.3% at every corner because it is mostly slot timing (5 ns less
T_WL plus T_SA), as design review D23 says. The split and the 50 mV time are the figures that
test the bitline. One run takes 4.0 to 5.1 minutes on one core, measured with other simulations
on the machine: 5.1 minutes at ss (signoff sim, wall time), and at tt, ff, sf and fs column
52-70 s, write 10-13 s, sense 1-3 s, the macro and Icarus 171-193 s.

#### Design failures

- **A bitline falling at one slope to ground.** The first read bench run of this strand (read,
  tt at -40 and 85 C, extracted array) left the low line at 57 to 153 mV at SAE (split 840 and
  741 mV). A line that falls at I_READ / C_BL until it reaches ground would give 900 mV, 7% and
  21% high. Cause: below about 0.25 V MN6 leaves saturation and the stack current falls with
  the line (a first, hand-written form of the column deck at tt: 5.8 uA with the line above
  0.6 V, 4.6 uA at 0.22 V, 2.6 uA at 0.1 V). Fix: the knee V_KNEE, measured where the current has
  fallen to half.
- **C_BL taken where the column mux is slow.** The first bench measured C_BL over a split of
  100 to 300 mV. At ss it gave 39.9 fF against 30.6 at tt, and the model's split at SAE was
  495 mV against the macro's 694 mV, 28.7% (model bench, ss, row model_split_agreement missed;
  t50 10.4%). Cause: at ss -40 C the colmux transmission gate weakens while DLB passes mid-rail,
  so DLB lags the bitline. The split at DL/DLB grew at 0.16 V/ns from 4.5 to 5.0 ns, at 0.05 to
  0.09 V/ns from 5.5 to 6.5 ns with the stack current still 4.2 to 4.6 uA, and at 0.3 V/ns from 7
  to 8 ns. Fix: the window is now 50 to 150 mV, before the slow stretch, which gives 29.2 fF at
  ss and 28.3 to 29.2 fF at every corner.
- **Onset from the WL edge.** The first model ramped the stack current from WL 50% to WL 90% of
  a linear edge of the row driver's 10-90% time, a delay of a quarter of that time (0.094 ns at
  ss). The column deck shows half the current 0.162 ns after WL 50% at ss and 0.078 ns at ff, so
  MN6 needs more of the WL edge at the slow corner. Fix: T_ON is measured in the column deck, and
  the edge time is only printed.
- **C_BL ten times too large still reads.** D23 asks for a test in which a C_BL ten times too
  large gives X. It does not at 0.9 V: with the ss parameters (the smallest split) a tenth of
  the slope leaves 70.5 mV at SAE, above the 50 mV bound, and the other corners leave more. The
  macro agrees, because its 50 mV split comes 0.48 ns after WL 50% at ss and SAE comes 4.4 ns
  after it. tests/test_model.py keeps that known answer (70.5 mV, march_errors 0) and shows X
  at twenty times (35 mV, every read bit an error). Against the macro, a C_BL ten times too
  large would give a split error near 90% at ss (70.5 against 694 mV), so the agreement rows
  catch it where the bound does not.

Icarus 13 notes: it takes no `iff` in event controls and no `automatic` variable inside a fork
(an automatic task started with fork ... join_none serves), and `cell` and `edge` are keywords.

#### Planted fault rowdrv_wl_pmos_long

The patch draws the row driver's WL PMOS MP4 2 um long in place of 0.2 um. blk_rowdrv (signoff
sim on a patched copy, schematic, all five corners) then gives WLE to WL 1.045 ns (ff) to
2.615 ns (ss) against the 1.0 ns budget, and the clean leaf gives 0.136 to 0.515 ns (same
command): row blk_rowdrv_wle_wl fails at every corner. signoff's own fault run of the patched
copy found the same 2.61469 ns at ss.

The model bench on the patched copy at tt:

| figure | clean | patched |
|---|---|---|
| T_WL | 0.409 ns | 2.494 ns |
| WL 10-90% | 0.313 ns | 2.455 ns |
| T_ON | 0.113 ns | 0.413 ns |
| I_READ (WL still rising in the window) | 5.87 uA | 4.00 uA |
| split at SAE, model / macro | 815.7 / 795.0 mV | 295.2 / 305.0 mV |
| read access (WL 50% to Q), model / macro | 5.317 / 5.326 ns | 3.230 / 3.233 ns |
| WL 50% to 50 mV split, model / macro | 0.356 / 0.371 ns | 0.765 / 0.741 ns |
| march_errors | 0 | 0 |

The model follows the macro with the fault (errors 0.08%, 3.2% and 3.3%). Read access is taken
from WL 50%, so a late WL shortens it, and the loss shows in the split, which is 295 mV and
still far above the bound.

### The sequencer in the pattern bench (d_cosim)

#### Design

The pattern bench no longer drives the macro from PWL sources. The access sequencer
(rtl/revtencell_seq.sv) runs inside ngspice: Icarus compiles it with a thin wrapper
(benches/cosim/seq_vec.sv, one 14-bit input and one 17-bit output vector) into
build/cosim/seq_vec.vvp, and a d_cosim instance with simulation="ivlng" runs it. Each control,
address and data output of the sequencer goes through a DAC bridge into the same kit buffer as in
the PWL decks (buf_8 on PCH_N, buf_4 on the enables, buf_2 on A and D).

The bench feeds the sequencer from a d_source vector file (benches/generated/pattern.vec): clk,
rst_n, req, we, addr and wdata, one line each half period. The clock is digital only, so its edges
set no analog time points. scripts/gen_benches.py writes the vectors, the expectations and the
sample times from the same timing:

| item | value |
|---|---|
| clk | rising edges at 2.5 ns + 5 ns n, one slot a period |
| rst_n | low from time 0 with every other input low, released at 5 ns |
| latency after release | 2 edges (synchroniser) + 1 edge (ready rises), so the first request is taken at edge 4 (22.5 ns) |
| requests | access k is offered only for the half periods around edge 4 + 8k, so a request that is not taken is lost and the pattern fails |
| d_cosim output delay | 4.8 ns |
| DAC bridge edges | 500 ps, so the middle of each ramp falls where the PWL decks have theirs (slot start + 50 ps) |
| slot 0 of access 0, as the macro sees it | 27.5 ns (one period after the edge that takes the request) |
| sample times | 25 ns (before the first access) and 37.5 ns into every access, on the 5 ns grid |

tests/test_stimulus.py runs the committed vectors through the sequencer in Icarus alone and checks
every access's eight slots against the slot table that the expectations assume (controls, A, D).
The same check fails when the requests are moved one edge earlier, because the first request then
meets ready still low.

The scorer's checks are unchanged: the initial map before the first access, every access scored,
and Q not scored before the first read.

#### Deck split

Every whole-macro deck (pattern, read, write, leak, power) is now a hand-written deck with title,
includes, supplies, loads, measures, options and analysis. It includes benches/generated/BENCH.inc,
whose first line says it is generated by scripts/gen_benches.py. The generated part holds the timing
parameters (t_stop, slot, t_acc0 ... for the measures), the drivers, the 512 initial conditions and
the sampled nodes as the control variable $samples. In leak and power it also holds the macro with
its supply split into ammeters, since that copy is derived from the committed netlists. `make
benches` compares every generated file and the expectations with fresh ones.

signoff inlines the included part into its run deck and replaces $ROOT in the d_source and d_cosim
paths (it links the vvp file into the run folder), so the decks run from their run folders
unchanged.

#### Design failures

- d_cosim with a 10 ps output delay (first try, 100 ps bridges). The sequencer's outputs nearly
  always fell behind the accepted analog step, so d_cosim cut the step back with a breakpoint in the
  past. Icarus had by then advanced past a clock edge, and the Icarus shim printed "Error: time
  reversal" 16 times in the short deck. signoff voids a run on any ngspice error. The cut-backs also
  doubled the time points (3,670 against 1,793). Fix: an output delay longer than the deck's
  largest step (4.8 ns against a 2.5 ns maximum step), so an output is always in the future of the
  step that produced it. Delays of 100 and 300 ps still gave time reversals.
- With the longer delay the first change of the sequencer's outputs stopped the macro with
  'timestep too small' (trouble at a read-stack node, xr3c5_y2) when the bridges ramped in 100 ps or
  250 ps. The same run with 500 ps and 1 ns bridges went through, and a small circuit of the same
  bridges and kit buffers ran at 100 ps. The cause inside the DAC bridge was not found. Fix: 500 ps
  bridge ramps, centred by the output delay where the PWL ramps are. The kit buffers sharpen the
  edges in both cases. This departs from the 100 ps edges asked for.
- With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 ("Reducing trtol to 1 for
  xspice 'A' devices"), which doubled the time points (3,581 against 1,809). Fix: `set xtrtol=7` in
  the pattern deck, which keeps the PWL decks' time-step control.

#### Step counts

Short deck: the first six accesses of the pattern (four background reads, two writes), tt 0.9 V
27 C, extracted array, one thread, ngspice `rusage`. `python3 scripts/gen_benches.py --trial
build/cosim-trial 6` writes the short deck in both versions (short_cosim.sp, short_pwl.sp); they ran
through `signoff sim` from a scratch configuration under build/ that lists them as benches, so CI
does not run them.

| run | drivers | max step | time points | iterations | analysis time |
|---|---|---|---|---|---|
| trial.short_pwl | PWL, 100 ps | none | 1,793 | 6,751 | 177.5 s |
| trial3.short_pwl | PWL, 100 ps | 2.5 ns | 1,809 | 6,794 | 199.8 s |
| trial.short_cosim | d_cosim, 10 ps delay, 100 ps bridges | none | 3,670 | 12,424 | 334.2 s (time reversals) |
| trial4.short_cosim | d_cosim, 4.8 ns delay, 500 ps bridges, trtol 1 | 2.5 ns | 3,581 | 12,399 | 410.5 s |
| trial6.short_cosim | the same with xtrtol 7 (the committed deck) | 2.5 ns | 1,848 | 7,190 | 206.3 s |

The clock's 107 edges in that deck add no time points of their own. The committed deck has 2% more
time points than the PWL deck with the same maximum step and 3% more than the PWL deck before. Both
trial6.short_cosim and trial3.short_pwl scored 0 bit errors and 0 upsets, hold margin 773.81 and
773.80 mV, Q margin 450 mV, and their sampled storage nodes agree within 0.01 uV at every check.

#### Whole pattern bench

Every run simulates the extracted array inside the schematic periphery, one thread, no mismatch
samples, with the other helpers' runs on the machine:

| run | corner | bit_errors | half_select_upsets | hold_margin_mv | q_margin_mv | time points | analysis time | CPU time |
|---|---|---|---|---|---|---|---|---|
| revtencell.sim.pattern | tt 0.9 V 27 C | 0 | 0 | 773.4 | 450 | 11,050 | 1,336 s | 1,390 s |
| pattern_ff | ff 1.32 V 85 C | 0 | 0 | 1,108.8 | 660.0 | 12,209 | 1,533 s | 1,585 s |
| pattern_old (PWL deck before this change) | tt 0.9 V 27 C | 0 | 0 | 773.39 | 450 | 10,826 | 1,399 s | 1,468 s |

pattern_old is the generated PWL deck of commit 01169b8, run from a scratch copy beside the tt run
under the same load. Through the sequencer the tt run has 2% more time points and 5% more Newton
iterations, and took 5% less CPU time, which is within the spread of runs on this shared machine.
So the pattern bench costs about what it did: about 23 minutes a run here with the machine busy
(CI-2 gave 1,245 s at tt). The hold and Q margins at tt moved by 0.01 mV and 0 mV against the PWL
deck. ss and fs were not run.

The pattern bench is now 36 accesses from 27.5 ns, 1,467.5 ns in all: 20 ns more than the PWL deck,
for the reset, the handshake and the sequencer's one-period output lag.

#### Deck split: figures before and after

The read and write benches were rerun at tt after the split (runs split.read and split.write, the
same command as the runs before it, on one core). Every measure printed, the scorer's figures and
the sampled files are identical to the runs of the generated decks before the split
(revtencell.sim.read and revtencell.sim.write):

| bench | point | figure | before and after |
|---|---|---|---|
| read | tt 0.9 V -40 C | t_access_ns, split_mv, t_split50_ns | 5.36453 ns, 840.264 mV, 0.45468 ns |
| read | tt 0.9 V 85 C | t_access_ns, split_mv, t_split50_ns | 5.29839 ns, 740.889 mV, 0.504533 ns |
| write | tt 0.9 V 27 C | t_write_ns, line_rise_mv, vt_rise_mv | 0.737976 ns, 3.1744 mV, 3.97253 mV |

The leak bench was rerun at its row's point, ff 1.32 V 85 C, after the split (split.leak) and with
the generated deck from before it (old.leak, run from a scratch copy). In leak and power the output
loads now come before the macro in the deck, so the matrix is ordered differently. Every figure
printed agrees to its six digits (leak_na_per_bit 5.91518, array 675.607 nA, colpre 311.375 nA),
except leak_residual_na, which is 0 before and 9.1e-13 nA after. The sampled nodes agree within
2.2e-15 V, and hold_upsets is 0 in both.

The power bench was rerun the same way at its row's point, tt 1.2 V 27 C (split.power against
old.power). power_uw is 80.6563 uW after the split and 80.6568 uW before, power_cb_uw 57.772 against
57.746 uW, and the energies of a checkerboard write, an all-opposite write and a read are 3.6707,
5.5358 and 0.9330 pJ in both. The largest change of any block's energy is 0.2% (sa in the
all-opposite writes). The change comes from the new order of the deck, as in leak. Both runs score 0
bit errors and 0 upsets.

### The sequencer through the OpenROAD flow

The access sequencer (rtl/revtencell_seq.sv) is placed and routed with sg13g2_stdcell by the kit's
stock OpenROAD flow (ORFS, platform ihp-sg13g2). One script, flow/seq_flow.py, runs the flow from
Verilog to the routed GDS in a work folder outside the sources (build/flow by hand, the run's own
folder under signoff) and prints the figures of the bench seq_flow. The flow's `make lvs` is not
used, because it fails as installed.

#### Datasheet paragraph

The sequencer is 111 cells (24 registers) and 2,126 um2 of standard cells, routed in a 140 by
140 um block whose 100 um core is set by the platform's power ring. At a 5 ns clock with a 5%
derate (early and late), its worst setup slack is 0.445 ns at the slow corner (1.069 ns at fast)
and its worst hold slack 0.103 ns at the fast corner (0.120 ns at slow), with no routing
violation. Every control, address and data edge reaches its pin at most 1.05 ns after the clock
edge at the slow corner (A[5] is the latest), inside the 1.5 ns that the macro's slots allow. The
figures are the flow's own timing after its OpenRCX extraction of the routed layout (bench
seq_flow, no corners, `signoff sim signoff/revtencell.toml seq_flow --corner tt`).

#### Constraints

The clock is 200 MHz on clk (flow/revtencell_seq.sdc). Budgets count from the clock at the
block's clk port, since the macro itself is not clocked and a control edge is only as exact as its
arrival at the macro's pin.

| ports | direction | delay max / min | drive or load | reason |
|---|---|---|---|---|
| req, we, addr[5:0], wdata[3:0] | in | 2.0 / 0.1 ns | sg13g2_buf_2 | the user's registers on the same clock, 40% of the slot outside |
| ready, rvalid | out | 2.0 / 0.0 ns | 10 fF | 40% of the slot left to the user's logic |
| A[5:0], D[3:0], PCH_N, WLE, CSLE, AE, SAE | out | 3.5 / 0.0 ns | 50 fF | every edge at the macro's pin within 1.5 ns of the clock edge |
| rst_n | in | false path | sg13g2_buf_2 | asynchronous assertion, release through the two-register synchroniser |

The 50 fF is our estimate of a macro control port (gates in all four bit slices and their wire),
not an extracted figure. The derates are set_timing_derate -early 0.95 and -late 1.05 on cell and
net delays alike.

#### Flow settings

- Corners: CORNERS = slow fast, with the platform's sg13g2_stdcell_slow_1p08V_125C and
  sg13g2_stdcell_fast_1p32V_m40C Liberty, and HOLD_SLACK_MARGIN = 0.05 ns.
- Clock tree: CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because the Liberty fanout limit
  of 8 holds on the tree too. The tree is one root buffer and four leaf buffers for 24 registers.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), and a
  global-route layer adjustment of 0.3 (flow/fastroute.tcl).
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2, without decap cells.
- OR_SEED = 42 and NUM_CORES = 2, so that CI can run the flow beside the simulations.
- A hook after the final report (flow/corner_slack.tcl) writes reports/6_finish_corners.rpt, the
  worst slack of each corner alone, because the final report gives only the worst of both. The
  script requires the worse of the two corners to equal the flow's own metric
  (finish__timing__setup__ws and __hold__ws in 6_report.json) to within 0.6 ps.

The script fails if the flow stops, if any of its reports is missing or garbled, if the period
or the derates that the flow wrote back into 6_final.sdc differ from 5 ns and 5%, or if the
router's DRC report (5_route_drc.rpt) and its last iteration in 5_2_route.log disagree.

#### Results

| figure | slow (1.08 V 125 C) | fast (1.32 V -40 C) | worst |
|---|---|---|---|
| setup slack | 0.445 ns | 1.069 ns | 0.445 ns |
| hold slack | 0.120 ns | 0.103 ns | 0.103 ns |
| routing violations | - | - | 0 |

| record | value |
|---|---|
| cells (no fill) | 111: 24 registers, 37 logic cells (one the tie-high of the synchroniser's first stage), 2 inverters, 5 clock buffers, 43 repair cells (13 input and 17 output buffers, 3 fanout buffers, 10 hold delay cells) |
| standard-cell area | 2,126 um2 (23% of the core) |
| block | 140 by 140 um, core 100 um |
| flow run on 2 cores | 46 to 55 s wall, 56 to 65 s CPU (three runs, with the machine shared) |

The figures are identical in every run (bench seq_flow through signoff, and by hand).

The routed GDS was also run once through the kit's KLayout deck (run_drc.py --mp=2 --antenna
--no_density, 72 s): no violation. The flow's own minimal deck (make drc) gave 15 markers, all of
them density and fill rules over the whole block, which apply to a chip. The block gets no metal
fill, because it is placed inside the macro.

![Routed sequencer](seq_flow.png)

The picture (doc/seq_flow.png) shows Activ, poly and Metal1 to Metal5 with the fill cells removed
and the top-metal power ring hidden. It is drawn by `klayout -zz -r flow/plot.py` from
build/flow after `python3 flow/seq_flow.py`.

#### Notes on the flow

- The first run met every row as it stands, so there was no design failure to record. The flow
  found no problem in rtl/revtencell_seq.sv: all 24 registers of the RTL survive synthesis.
- The trap of port budgets that follow the clock tree (SKIP_CTS_REPAIR_TIMING with the SDC read
  again after the tree) does not bear here. The SDC has no budgets taken from the mean clock
  arrival, and signoff does not time this block.

## Fourth release: sequencer at 0.9 V

With one supply (D35) the sequencer runs at 0.9 V, where the kit's standard-cell Liberty gives no
timing (it stops at 1.08 V). Before this release req went through accept = ready && req into
every state register, A and D (22 of 24 registers), so a late req or addr at 0.9 V could reach
some registers and not others (D36). We chose registered inputs over a smaller input budget: the
budget would rest on a path through several gates that no Liberty times at 0.9 V, while a register
straight behind the pin leaves only its own setup and hold to the user.

### Handshake

req, we, addr and wdata go into registers with no gate ahead (req_in, we_in, addr_in, wdata_in),
and a fifth register, offered, holds the ready that the user saw at the same edge. A request is
taken at the edge where req = 1 and ready = 1, and that edge loads req_in = 1 and offered = 1.
The state registers see the take (req_in and offered) at the next edge, which starts slot 0.
Slot 0 therefore comes one cycle later than before, and the whole access moves with it.

A fully registered ready cannot fall at the edge that takes a request, because that would put
logic between req and the ready register. In idle it would stay 1 for one more cycle, and a user
who holds req high (or presents the next request at once) would see a second take there that the
sequencer does not make. Making the sequencer ignore that edge would leave the user's logic to copy
the rule. We drive ready instead from registers only, as window & !take: window is the registered
"idle, or slot 6 next", and take = req_in & offered is 1 exactly in the cycle after a take. ready
is thus 0 in the cycle after every take, and the rule for the user is the plain one: a request is
taken at every edge where req = 1 and ready = 1.

| case | what happens |
|---|---|
| request in idle, held high | taken at the first edge (ready 1), ready 0 from that edge; taken again at the slot 6 edge of its access, so a held request repeats every eight cycles |
| back-to-back | ready is 1 in slot 6 only, so the next request is taken at the edge that ends slot 6 and its slot 0 follows slot 7: eight cycles an access, as before |
| request at the edge ending slot 7 | ready is 0 in slot 7, so a one-cycle request there is dropped; idle starts at that edge with ready 1 |
| first edge after release | ready is still 0 (the synchroniser's two edges, then the window register) |

ready passes one AND gate after its registers, so its clock-to-pin time is one gate longer than
that of the other outputs. RET falls with slot 0, as before, and so a cycle after the take.

The pattern bench's requests keep their edges (the first at edge 4, then every eight edges), and
its slot 0 comes 5 ns later: scripts/gen_benches.py has TAKE_EDGES = 1 in sequencer_start(), and
benches/generated/pattern.inc, pattern.vec and benches/pattern.expect.json were regenerated (the
bench is 36 accesses from 32.5 ns, 1,472.5 ns in all). tests/test_stimulus.py passes unchanged.

### Unknowns and resets (D37)

The next state is written with operators, never with if, so an unknown take merges both
branches: req = X at an edge where ready = 1 makes busy, the slot table and ready unknown, and
the testbench fails on every compare after it. The same holds for we = X with req = 1. An
unknown req or we where ready = 0 is ANDed with offered = 0 and does nothing, which seq_tb now
checks by holding every input unknown in slots 0-4 of a write.

- reset_tb drives req = X through reset and the first three edges after release, until the edge
  before ready first rises, and then 0.
- seq_tb asserts reset 0.25 ns into write slot 2 (WLE, CSLE and AE up, checked before the
  assertion) and into read slot 1 (WLE up), and checks PCH_N, WLE, CSLE, AE, SAE, rvalid, ready
  and RET 0.5 ns later. The earlier bench reset in write slot 1, where WLE and CSLE are still low.
- The reset handler of seq_tb cleared exp_busy before testing it, so it never marked a write cut
  short as unknown. It now tests first. A reset 0.25 ns into slot 2 leaves WL and CSL together for
  0.16 ns in the model (T_WRITE 0.499 ns at tt), so word 33 keeps its old data 1001; the bench
  reads it next without scoring it, then writes and reads it again.
- Planted bench bugs in tests/cases/seq: the handler in its old order (the read of word 33 fails
  with Q 1001 against 0101), req left unknown into idle (ready x), the reset landing in write
  slot 1 (the slot check fails), slot-table registers cleared only on the clock (both mid-access
  checks fail) and a ready window that resets to 1 (reset_tb counts unknown outputs, because req
  is unknown at the edges after release).

### Flow changes

- flow/revtencell_seq.sdc now puts RET with the macro outputs (3.5 ns output delay, 50 fF); it was
  unconstrained since RET was added.
- The inputs' maximum delay is 3.5 ns (70% of the period to the user's logic), since they meet
  nothing but a register. The minimum stays 0.1 ns.
- HOLD_SLACK_MARGIN is 0.3 ns. At 0.05 ns the flow's fast hold slack was 0.123 ns, under the 5% of
  the period that seq_gates asks for. The repair puts delay cells (sg13g2_dlygate4sd3_1) between
  the input pins and their registers and on a few register-to-register paths. Delay cells are
  not logic, and seq_gates checks that every one of req, we, addr and wdata reaches its register
  through buffers and delay cells alone.
- flow/seq_flow.py --update writes the routed netlist (6_final.v) and the total capacitance of
  every net from the flow's SPEF into flow/routed/. A plain run (the bench seq_flow) compares them
  with its own result and fails if they differ, so the committed netlist is always the one the
  flow makes from the committed RTL. The flow gives identical files run after run (OR_SEED).

| figure (seq_flow) | before | now |
|---|---|---|
| cells (no fill) | 111 | 190 (38 registers, 62 delay cells) |
| standard-cell area | 2,126 um2 | 3,776 um2 |
| setup slack, slow / fast | 0.445 / 1.069 ns | 0.326 / 1.016 ns (PCH_N's path to its pin) |
| hold slack, slow / fast | 0.120 / 0.103 ns | 0.714 / 0.286 ns |
| routing violations | 0 | 0 |

The figures are from `python3 flow/seq_flow.py` by hand (47 s wall, 58 s CPU).

### Gate-level bench (seq_gates)

The kit's Liberty stops at 1.08 V, so seq_gates simulates the routed netlist (flow/routed) with
the kit's standard-cell SPICE at each corner's own supply (0.9 V, 1.32 V at ff). Every net carries
its wire capacitance from the flow's extraction, coupling taken to ground. The bench runs three
decks in its run folder:

| deck | circuit | result |
|---|---|---|
| comb | sg13g2_dfrbpq_1 with a buf_4 clock (four registers on it) and buf_1 data, one test every 3.5 ns: a restore edge, then data moving at offsets in 40 ps steps, both ways | setup and hold requirement: the first offset at which the register takes the wrong value or its clock-to-Q grows by 10% |
| macro_load | the macro's own leaves (rowdec, column predec and S_N inverters, four bit slices) with the drawn array's line loads in place of the array | switching capacitance of each macro input: the larger charge of its rise and fall over VDD, with every other port idle |
| gates | the routed sequencer, each input driven by sg13g2_buf_2 (the SDC's driving cell), each macro port loaded by its measured capacitance, and one rowdrv selected on WLE with 22.5 fF on its WL | a read from idle, a write back to back, then idle: 22 clock edges |

Every output is first compared with the slot table late in each cycle (tests/test_gates.py checks
that the bench's reference equals the RTL in Icarus). A register's setup slack is its next clock
edge less the setup requirement less the last move of its D, and its hold slack the first move of
D less its clock edge less the hold requirement. For the twelve input registers the inputs move
0.1 ns after clk in the run, and the slack is taken at the budget: the measured path from the pin
to D is added to 3.5 ns (setup) or to 0.1 ns (hold). The hazard figure pch_wl_ns is the time from
PCH_N at 90% of VDD at the precharge gates to WL at 10% in the read's slot 1, so that a positive
value means the precharge is off before the cells open.

- In these first runs the macro had no RET input yet, so that pin carried the flow's wire alone.
- The macro-internal wiring of the ports is not drawn, so PCH_N at the precharge gates is the pin.
- WL carries the lightest extracted WL wire (22.5 fF) without the cells' gates, so it rises
  earliest, which makes pch_wl_ns the smallest it can be.
- A register path that the run does not exercise is not scored. The run moves every address and
  data bit both ways, every input and every register but the synchroniser's first stage.

### Model in retention (B7, D38)

The model (model/revtencell_model.sv) has the macro's new input RET. RET = 1 is the retention
state of the sequencer's idle: the cells and Q hold, as before, and a sense or a write that takes
place while RET is not 0 gives unknown data, since the periphery it needs is off. The model has
no wake time of its own, because the sequencer leaves all of slot 0 between RET's fall and the
first enable.

The march (model/march_tb.sv) now passes through two retention intervals of 40 cycles: after
March C- and between the checkerboard's write and read passes. In each idle cycle RET must be 1
and Q must hold the last word read, and every bit that differs counts in march_errors. Planted
bugs in tests/test_model.py: RET held 0 in idle (80 errors, one a retention cycle), a model that
drops Q on entering retention (320, four bits a cycle) and RET held 1 through every access (every
read bit and every retention bit).

The model bench (scripts/model.py) prints beyond_slot_error_pct, the error of the part of the
read access after the 5 ns slot (access - 5 ns, model against the extracted macro). Read access
is 5 ns less T_WL plus T_SA and the buffers, so this part carries the model's own timing, where
the access error mostly measures the slot (D38). The project's row model_beyond_slot_agreement
holds it to 15% at 0.9 V.

| corner | access - 5 ns, model / macro | error | access error | split error | t50 error | march_errors |
|---|---|---|---|---|---|---|
| tt 0.9 V 27 C | 0.317 / 0.326 ns | 2.81% | 0.17% | 2.60% | 4.12% | 0 |
| ss 0.9 V -40 C | 0.571 / 0.573 ns | 0.28% | 0.03% | 1.77% | 4.07% | 0 |

Bench model, extracted array inside the schematic periphery, `signoff sim
signoff/revtencell.toml model --corner tt` and `--corner ss` (3.5 CPU-minutes each, with other runs
on the machine). ff, sf and fs were not run then; CI-9 runs every corner. The parameters are those
of CI-6 at both corners to the printed digits (T_WL 0.409 and 0.562 ns, T_SA 0.726 and 1.133 ns).

#### Design failures

- **Input budget of 3.5 ns.** The first tt run (inputs 3.5 ns after clk) gave 0.287 ns of setup
  slack at addr_in[0], the input register with the longest chain of hold delay cells, and at ss
  the largest input delay that keeps 0.25 ns of slack is 3.23 ns (seq_gates, ss, default solver
  replaced by KLU). Fix: the datasheet's input budget at 0.9 V is 2.5 ns after clk (half the
  period to the user's logic). The SDC keeps 3.5 ns, which holds at the flow's 1.08 V and 1.32 V
  corners. Every run prints input_delay_max_ns, the largest input delay that keeps 0.25 ns.
- **ss ten times slower.** At ss -40 C the gate deck reached 29 ns of 112 in the 10 minutes that
  the bench allows a deck. The same 12 ns took 194 s with the default sparse solver and 18 s with
  KLU, for the same 1,598 iterations, so the time went into the solver, not the devices. Fix:
  `.options klu` in every deck of the bench, as the model bench has.
- **PCH_N's load from floating bitlines.** With PCH_N high in the load deck's operating point the
  bitlines float, and at ss -40 C PCH_N's switching capacitance came out 29.3 fF with the default
  solver and 25.4 fF with KLU. Fix: every port starts low, so the bitlines start precharged, as
  they are when PCH_N rises in slot 1.
- **Precharge still on when WL opens at ff.** The first ff run gave pch_wl_ns = -0.025 ns: WL
  reached 10% of VDD 25 ps before PCH_N reached 90% at the precharge gates (0.11 ns between the
  50% points). Both leave the same clock edge, WLE through its register and an output buffer and
  the row driver, PCH_N through its register and a buffer into 25-27 fF. We tried a minimum
  output delay of -0.4 ns on WLE in the SDC, so that the hold repair would delay WLE: the flow
  added no cell and ended with -0.022 ns of hold slack at the WLE port, so the constraint was
  taken out again. The fix that was taken is in "Precharge before the word line" below.

#### Results before the fix

Bench seq_gates, routed netlist of flow/routed (190 cells), `signoff sim signoff/revtencell.toml
seq_gates --corner C`, one run per corner at the corner's own supply, the kit's standard-cell
SPICE and the macro's schematic leaves (the array as its extracted line loads):

| corner | setup slack | hold slack | largest input delay (0.25 ns kept) | register setup / hold | clock to macro pin | clock to ready | PCH_N 90% to WL 10% (50% to 50%) | CPU |
|---|---|---|---|---|---|---|---|---|
| tt 0.9 V 27 C | 1.287 ns | 0.781 ns | 3.54 ns | 0.255 / -0.026 ns | 1.167 ns | 1.741 ns | 0.038 ns (0.332) | 4.9 min |
| ss 0.9 V -40 C | 0.975 ns | 1.023 ns | 3.22 ns | 0.434 / -0.045 ns | 1.701 ns | 2.503 ns | 0.106 ns (0.476) | 4.5 min |
| ff 1.32 V 85 C | 1.935 ns | 0.293 ns | 4.18 ns | 0.062 / -0.039 ns | 0.411 ns | 0.691 ns | **-0.024 ns** (0.111) | 4.9 min |
| sf 0.9 V -40 C | 1.344 ns | 0.833 ns | 3.59 ns | 0.305 / -0.006 ns | 1.265 ns | 1.842 ns | 0.087 ns (0.357) | 4.7 min |
| fs 0.9 V 85 C | 1.218 ns | 0.778 ns | 3.47 ns | 0.238 / -0.056 ns | 1.170 ns | 1.734 ns | **-0.0003 ns** (0.316) | 4.5 min |

The worst setup is at addr_in[0] at every corner, the worst hold at offered (wdata_in[1] at ss),
the latest macro pin is AE and the latest user pin ready. The macro's inputs measure 3.4-4.3 fF
on A, 10.3-12.5 fF on D, 21.8-26.9 fF on PCH_N, 16.4-18.1 fF on WLE, 14.4-16.1 fF on CSLE,
40.6-46.4 fF on AE and 33.8-39.2 fF on SAE (the SDC's 50 fF is an upper bound).

The row seq_gates_pch_wl is missed at ff (-0.024 ns) and fs (-0.0003 ns). Between the 50% points
PCH_N leads WL by 0.11 ns at ff, so the precharge devices are nearly off (PCH_N at 90% of VDD
leaves them 0.13 V of gate drive at 1.32 V) when the access devices start to conduct, but the
order is not designed in: both edges leave one clock edge through similar paths. A fix that
leaves a real margin puts WLE's rise a half period later (a register on the falling edge of clk
in read slot 1 and write slot 2). That costs 2.5 ns of bitline time before SAE (split at SAE
about 700 mV at ss 0.9 V now, against a 50 mV bound) and 2.5 ns of the write slot (T_WRITE at
most 0.69 ns), and it changes the slot table, the bench references and the pattern bench's
expectations, so it was left to the next step. A gate between the PCH_N and WLE registers
(WLE = WLE register and PCH_N register) would add only one gate delay, tens of picoseconds.

seq_gates takes 4.5 to 4.9 CPU-minutes a corner, 23.5 CPU-minutes for the five (measured with
`time` around `signoff sim`, with other runs on the machine), against the 5 minutes planned
for the whole bench. Nearly all of it is the 112 ns gate deck: about 20,000 Newton iterations of
1,900 PSP transistors at reltol 1e-4, one for every clock edge's activity in the registers and
the clock tree. Quiet inputs between the two requests did not change the count (20,765 against
21,499 iterations), and the macro's leaves as transistors in place of measured capacitance cost
60% more.

### Precharge before the word line

The fix keeps the slot table. In the routed block every macro pin was driven by a sg13g2_buf_1,
sized for the SDC's 50 fF and a 1.5 ns budget, so PCH_N's edge into the precharge gates was as slow
as the timing allowed. Two SDC changes fix the order at its source:

- PCH_N must reach its pin within 1.0 ns of the clock edge at the slow corner (output delay 4.0 ns).
  The flow then drives it with a sg13g2_buf_8. A 0.5 ns budget missed setup by 0.432 ns at the slow
  corner and was not kept.
- Each macro pin is loaded with its measured switching charge at tt 0.9 V, rounded up, in place of
  50 fF for all (A 5, D 12, PCH_N 45, WLE and CSLE 35, AE 80, SAE 60, RET 215 fF). RET, which gates
  every header of the periphery, measured 212 fF once the macro had its RET input, and the flow
  now drives it with a sg13g2_buf_4.

The flow's own timing after the change (seq_flow): setup slack 0.081 ns at the slow corner (the
PCH_N path), hold slack 0.287 ns at the fast corner, 0 routing violations, 192 cells.
seq_gates on the merged release, `signoff sim signoff/revtencell.toml seq_gates --corner ff,ss,fs`
and `--corner tt`, routed netlist with the kit's cell SPICE and the macro's schematic leaves:

| corner | setup slack | hold slack | PCH_N 90% to WL 10% (50% to 50%) | clock to macro pin | clock to user pin |
|---|---|---|---|---|---|
| ff 1.32 V 85 C | 1.931 ns | 0.291 ns | 0.111 ns (0.186) | 0.481 ns | 0.690 ns |
| ss 0.9 V -40 C | 0.960 ns | 1.023 ns | 0.581 ns (0.792) | 1.949 ns | 2.423 ns |
| fs 0.9 V 85 C | 1.208 ns | 0.765 ns | 0.368 ns (0.548) | 1.370 ns | 1.729 ns |

The tt run before the load change gave 0.377 ns. CI-9 runs every corner; its figures are in the
README and doc/results.md. The macro loads now include the wire estimates of the levels above the
leaves and the RET input (PCH_N 41.5-41.9 fF, WLE 31.3 fF, AE 78.5-78.8 fF, SAE 57.4-57.6 fF, RET
211-212 fF at fs and tt).

### Interface at 0.9 V (for the datasheet)

- One supply for the macro, the sequencer and the user's logic, 0.9 to 1.32 V.
- req, we, addr and wdata must be stable from 2.5 ns after a rising edge of clk at the block's
  clk pin until 0.1 ns after the next one. seq_gates keeps at least 0.25 ns of setup and hold
  slack for this window at every corner (0.960 ns setup at ss, 0.291 ns hold at ff in CI-10); the
  largest input delay that keeps 0.25 ns is 3.21 ns at ss.
- Clock to output: A, D and the controls reach the macro's pins at most 1.95 ns after clk (ss),
  ready and rvalid reach the user's pins at most 2.42 ns after clk (ss, ready, 10 fF). These are the
  figures after the fix above (CI-10); before it they were 1.70 and 2.50 ns.
- Handshake: a request is taken at a rising edge of clk with req = 1 and ready = 1. ready is 1 in
  idle and in slot 6 and 0 for the cycle after every take. Slot 0 starts at the edge after the
  take, so back-to-back accesses take eight cycles and a request held high is taken again every
  eight cycles. After rst_n is released, ready first rises at the third edge and the first request
  can be taken at the fourth.

## Fourth release: retention

Idle is now the retention state. The sequencer holds RET high and PCH_N high between accesses, and
the macro takes RET as its last port. In retention the bitlines and DL/DLB float, and the
predecoders, the column drivers' logic, the write drivers and the sense amplifiers sit behind
PMOS headers gated by RET. Slot 0 of every access (RET low) restores the rails before WLE or AE
can rise in slot 1.

### Leak bench from the settled retention state

The leak bench holds PCH_N, RET and every address and data input from time zero and starts its
transient from the DC operating point with the initial map on every cell. The floating bitlines
settle at their DC level there (BL0 at 0.03 V and DL at 0.11 V at ff 1.32 V 85 C), which a 200 ns
transient does not reach. ngspice's transient operating point (optran) is switched off in the
deck, so a point that Newton, gmin and source stepping cannot find stops the run. The bench prints
the drift of BL0 and DL over the run as bl_drift_mv (0.0005 mV in every run below). Every stored
bit is checked at the end, and each header's off current counts in its own block, since it sits
inside the leaf on the leaf's VDD pin.

The read and write decks start from the same state, so their first access is a wake access. They
also carry a 1 pA/V shunt from every node to ground (rshunt). At ss 0.9 V -40 C the floating
nodes carry femtoamperes, and without it the operating point failed there: with KLU, Newton, gmin
and source stepping all failed, also with .ic on the bitlines and rails; without KLU dynamic gmin
stepping failed and the run was stopped in true gmin stepping. The shunt pulls those nodes towards ground,
which makes the wake harder, and is negligible on every driven node. The leak bench has no
shunt, since at ff its 1 pA a node would add up to about 10 nA. The
read deck times it (a read-0 of (15,3) from Q = 1) in t_access_ns and split_mv with the two
ordinary reads, and prints it alone as t_access_wake_ns. The first write is timed in t_write_ns
as before.

### Retention path

| leaf | gated (on VDDV) | held in retention | header |
|---|---|---|---|
| predec | every gate | Y0-Y3 low by 0.3 um clamps, so no row or column is selected | 2/0.2 um |
| coldrv | CSL inverter, data inverter, line NAND3s and line inverters | CSL low by MN3 (the CSL NAND stays on VDD), VSSL/VSSR by keepers, VDDV grounded by MND | 2/0.25 um |
| wrdrv | data inverter, GA/GB pull-ups, MP7 | GA/GB low by MN3/MN5 (the AE inverter stays on VDD) | 2/0.2 um |
| sa | latch, resets, SET/RST inverters | SET/RST low by clamps whenever SAE is low, Q by the output latch on VDD | 8/0.2 um |

The row drivers stay on VDD: with PA and PB low the NAND3 holds WN high and WL low. The S_N
inverters stay on VDD too, because S_N must stay high to keep the colmux PMOS off; the S lines
they follow are low in retention.

The retention block bench (blk_ret, about 3 s at one corner) starts from retention, drops RET at
2 ns and raises it again at 12 ns. It holds every gated rail's shortfall below VDD at the start of
slot 1 (row blk_ret_rail, at most 10 mV) and the peak of CSL, VSSL, VSSR, SET, RST, GA and GB above
ground through exit and entry (row blk_ret_held, at most 30 mV, the line-rise budget). The planted
fault coldrv_header_off (the coldrv header's gate on VDD) leaves the rail at ground and misses
blk_ret_rail by 928-1362 mV at every corner.

The colpre bench gained a wake column: both bitlines start at 0 V, the lowest level they can
settle to, and the column's colmux is selected, so the precharge also charges DL/DLB, with the
drawn array's 14 fF of wire. Row blk_colpre_wake asks for VDD - 10 mV within slot 0 (5 ns).
Schematic, bench blk_colpre: 3.22 ns at ss 0.9 V -40 C, 2.23 at tt, 0.92 at ff, 1.92 at sf, 2.51
at fs. The precharge needed no change.

### Attempts of hold_leakage (fourth release)

All from `signoff sim signoff/revtencell.toml leak --corner ff` (ff 1.32 V 85 C, extracted array
inside the schematic periphery), in nA for the whole macro.

| block | third release | a: PCH_N high | b1 | b2 | b3 | final |
|---|---|---|---|---|---|---|
| array | 676 | 676 | 676 | 676 | 676 | 676 |
| colpre with colmux | 311 | 50 | 50 | 50 | 50 | 50 |
| coldrv | 231 | 231 | 32 | 96 | 87 | 87 |
| rowdrv | 85 | 85 | 84 | 84 | 84 | 84 |
| predec | 69 | 70 | 6 | 6 | 6 | 6 |
| S_N inverters | 18 | 18 | 12 | 12 | 12 | 12 |
| wrdrv | 69 | 44 | 40 | 40 | 19 | 19 |
| sa | 56 | 47 | 49 | 49 | 36 | 43 |
| macro | 1,515 | 1,220 | 948 | 1,011 | 970 | 976 |
| per bit | 5.92 | 4.77 | 3.70 | 3.95 | 3.79 | 3.81 |

- **a: bitlines and DL/DLB floating.** PCH_N high in retention, no circuit change. The cells' bitline
  leakage stops once the lines settle, and what is left in colpre is its own off current into
  lines near ground. 4.77 nA a bit.
- **b1: headers on predec and coldrv.** Predec outputs clamped low. Coldrv: a 3/0.2 um header over
  all its logic, CSL held by a RET clamp and the lines by RET-gated keepers. The 16 um line
  pull-downs lose their gate current (about 5 nA each when held on at VDD), so coldrv falls from
  231 to 32 nA. 3.70 nA a bit, but the exit failed its hold budget (design failure below).
- **b2: coldrv reworked for a clean exit.** VDDV grounded in retention, CSL NAND on VDD,
  NOR(LN, AE) line keepers. The header now sees the full supply, and the NORs' off NMOS add about
  2 nA a driver. 3.95 nA a bit.
- **b3: b2 with a 2/0.25 um coldrv header, and headers on wrdrv and sa.** The leak run had the sa
  header at 4/0.2 um. 3.79 nA a bit.
- **Final: b3 with the sa header at 8/0.2 um** (for sense delay, below), and nodesets that seed the
  column drivers' operating point (the same DC point, found in 2.6 instead of 9.5 CPU-minutes).
  3.81 nA a bit, 976 nA for the macro, bl_drift_mv 0.0005, every bit held. This is the committed
  state.
- **c: tail source bias.** Not tried. The budget (4.0 nA a bit) is met without it, and the architecture
  takes it only if the remainder needs it. The array's core current (676 nA, 70%
  of the total) is what separates the macro from the 2.5 nA goal, and only this lever reaches it.

### Design failures

- **Assist lines lifted at retention exit.** With RET-gated keepers (b1), the keepers let go as
  RET fell, while MP8's source (VDDV) came back within 0.2 ns and its gate LN, which carries 16 um
  of MN8 gate, still lagged. MP8 conducted and lifted VSSL by 52 mV at ss 0.9 V -40 C (blk_ret),
  above the 30 mV line budget. A smaller header made it worse (115 mV at 1/0.2 um), since LN is fed
  from the same rail. Fix: VDDV grounded in retention (MND), and keepers gated by NOR(LN, AE), on
  VDD, so a keeper stays on until LN is back and turns off whenever AE raises a line. With 1 um
  keepers the line still rose 44 mV at ff 1.32 V, and 2 um keepers hold it to 25 mV.
- **CSL lifted at exit.** With the CSL NAND on VDDV, CN lagged the rail in the same way and MP3
  lifted CSL by 30 mV at ss. Fix: the CSL NAND stays on VDD, so CN and MN3 hold CSL low throughout.
- **Sense amplifier SET/RST at exit.** SET and RST clamped by RET would be released while SN and
  RN still lag the rail, with MP11/MP12 on, which could set the output latch at wake. The clamps
  are driven by SAEN (SAE inverted on VDD) instead, so they hold whenever SAE is low. In the same
  way the wrdrv's AE inverter stays on VDD, so AEN keeps GA/GB low across exit without clamps.
- **Sense delay.** A 4/0.2 um sa header slowed SAE to Q at ss 0.9 V -40 C from 1.288 to 1.431 ns
  (budget 1.5). At 8/0.2 um it is 1.372 ns. The offset sigma at tt 0.9 V is unchanged (7.46 mV,
  40 samples).

### Retention path at the corner crossings

blk_ret was run once at the four crossings of `make crossings` (`signoff sim
crossings/crossings.toml blk_ret --corner C [--at vdd=V]`, schematic).

- **Design failure: no operating point at ss 1.32 V -40 C.** Dynamic and true gmin stepping, source
  stepping and the transient operating point all failed, with nodesets on the column drivers too.
  The floating nodes of the retention state carry femtoamperes at -40 C, as in the read and write
  decks at ss 0.9 V. Fix: the same 1 pA/V shunt from every node to ground. It pulls the gated
  rails towards ground, so the bench now wakes from fully collapsed rails.
- **Design failure: SET and RST rose 37.1 mV at that crossing** (held_max_mv, budget 30 mV), and
  20.4 mV at ss 0.9 V, once the rails started from ground. At exit the SET/RST inverters' PMOS
  (0.3 um, on the returning rail) fought clamps of the same width while SN and RN still lagged.
  Fix: MCS/MCR 0.6 um. Then 19.6 mV at ss 1.32 V -40 C, and at the five corners the largest is
  16.7 mV at ff (the assist line). sa_delay at ss 0.9 V -40 C moved from 1.374 to 1.394 ns
  (budget 1.5 ns).
- The other crossings met both rows before and after the fix: ff 0.9 V 10.3 mV, ss with
  best-case passives 20.4 mV (before the fix), ff with worst-case passives 16.7 mV; every rail
  within 0.1 mV of VDD at slot 1. The colpre wake figure at the crossings: 1.32 ns (ss 1.32 V),
  1.73 ns (ff 0.9 V), 3.53 ns (ss with best-case passives), 1.00 ns (ff with worst-case passives),
  against 5 ns.

### Pattern bench idle intervals

The sequencer now drives RET into the macro through the same kit buffer as the PWL decks. The
pattern waits eight clock periods (40 ns) before its first write (access 4) and before its first
read-back (access 8), and the sequencer holds the macro in retention through both. The run grows
from 1,467.5 to 1,547.5 ns (5.5%). A stimulus test checks that RET is low in every slot of every
access and high, with PCH_N, in the middle of each idle interval.

### Verification of the fourth release

Extracted array inside the schematic periphery for the whole-macro benches, schematic for the
block benches, all from `signoff sim signoff/revtencell.toml BENCH --corner C` on the retention
work alone, before the line loads and the wider write path below were merged (CI-9 has the
figures of the merged release).

| bench | corner | figure | CPU |
|---|---|---|---|
| leak | ff 1.32 V 85 C | 3.81 nA a bit, 0 upsets | 2.5 min |
| read | ss 0.9 V -40 C | t_access 5.66 ns (wake 5.49), split 659 mV, 0 errors | 2.5 min |
| read | ss 0.9 V 85 C | t_access 5.53 ns (wake 5.38), split 544 mV, 0 errors | 2.5 min |
| write | sf 0.9 V | t_write 1.065 ns (wake 1.065, ordinary 1.051), 0 errors | 2.3 min |
| write | ss 0.9 V | t_write 1.316 ns (wake 1.316, ordinary 1.295), 0 errors | 2.5 min |
| power | tt 1.2 V 27 C | 80.94 uW, 0 errors | 13.2 min |
| pattern | tt 0.9 V, 1.32 V, -40 C 0.8 V | 0 errors, 0 upsets at each | 36.2 min for the three |
| pattern | ss 0.8 V -40 C | 0 errors, 0 upsets | 11.4 min |
| sa_offset | tt 0.9 V, 40 samples | sigma 7.46 mV | 7.0 min |
| blk_ret | every corner | rail shortfall at most 0.09 mV, held at most 16.7 mV (ff) | 0.05 min |
| blk_colpre | every corner | wake 0.92-3.22 ns (ss) | 0.1 min |

The wake read is faster than the ordinary ones, because its bitlines start from the precharge like
any other. Read access grew by about 0.09 ns at ss over the third release (5.573 and 5.452 ns) and
write time by 0.23-0.29 ns (0.834 ns at sf, 1.025 at ss), from the sa and wrdrv headers and the
coldrv header in series with the line pull-up. The block benches at tt and ss meet every row;
sa_delay is 1.372 ns at ss (budget 1.5).

The leak bench took 9.5 CPU-minutes with the retention headers until the column drivers' nodes
got nodesets (2.5 minutes, the same operating point).


## Fourth release: true benches

### Line loads

The margin slices (benches/slice.inc) take the wiring of the drawn array, summed per line from its
extraction (Magic, capacitance only): BL and BLB 13.9 fF, CSL 15.4, VSSL 13.2, VSSR 21.3, WL 22.5
(row 0) to 26.4 fF (row 8), VT 21.5 fF and PD 1.2 fF. The couplings that matter in a write are kept
as capacitors between the lines: BL to VSSR and BLB to VSSL 5.4 fF each (the assist line runs beside
the bitline it does not serve), CSL to each bitline 1.8 fF and WL to VT 3.7 fF. The rest of each
line goes to ground, where its neighbours sit in the slice (the next column's VSSL and the next
row's WL are idle). The word-mates' column and the lumped unselected column get one column's
lines each.

The levels above the leaves get wire estimates from the drawn pitch at 0.26 fF/um, the drawn
bitline's 13.9 fF over 16 rows of 3.37 um, as a block of capacitors at the end of each subcircuit:

| net | where | run | load |
|---|---|---|---|
| DL, DLB | bitslice | the slice's four columns (17.6 um) and about 10 um down to wrdrv and sa | 7 fF |
| PCH_N, AE, CSLE, SAE, RET | bitslice | across one slice (17.6 um), four slices a line | 4.6 fF a slice (RET added at the merge with the retention work) |
| PA0..3, PB0..3, WLE | rowdec | the height of the 16 rows (53.9 um) | 14 fF |
| S0..3, S0_N..3_N | revtencell | across the 16 columns (70.4 um) | 18.3 fF |

The leak and power decks copy these netlists with split supplies. The copier keeps every device
that is not on VDD, so the capacitors reach the copies, and a test compares them
(tests/test_supply_split.py).

### Write path in the margin slices

The slices now drive the bitlines as the macro does: the column's own colmux (with the other three
inputs on the unselected column) and wrdrv, from D, AE, S and PCH_N through kit buffers, with S_N
from a kit inverter. The word-mates' column has its own colmux and wrdrv. In wm, PCH_N rises
before AE, AE before CSLE, and WL is swept as before. In hsel, PCH_N is high whenever AE is, so the
write driver holds the bitlines and does not fight the precharge. wm also prints bl_low_mv, the
driven-low bitline's voltage at the flip (BL for a 1, BLB for a 0, the higher of both), held to
10 mV at sf 0.9 V -40 C (row wm_bl_low).

Attempts at sf 0.9 V -40 C, schematic, wm bench (two samples for the trials, 40 for the last):

| colmux NMOS | wrdrv MN7/MN8 | bl_low_mv | wm_mv |
|---|---|---|---|
| 0.8 um (as in the third release) | 2 um, 2 fingers | 14.5 to 15.0 (missed) | 169.0 to 179.9 |
| 1.6 um, 2 fingers | 2 um, 2 fingers | 9.4 to 9.5 | 172.8 to 184.6 |
| 0.8 um | 4 um, 4 fingers | 12.4 to 12.9 | 170.1 to 181.3 |
| 1.6 um, 2 fingers | 4 um, 4 fingers (taken) | 7.4 to 7.5; 40 samples 6.85 to 8.79 | 173.8 to 187.2 |

- **Low bitline 15 mV above ground at the flip** with the third release's sizes. Cause: the
  written cell's current through the colmux NMOS in series with the wrdrv pull-down. The trials
  split the path's resistance about 11 to 4 between the colmux NMOS and the pull-down. Fix: both
  doubled, 7.5 mV nominal and 8.79 mV in the worst of 40 samples. The 1.6 um colmux alone left
  9.5 mV nominal, too close to 10 mV for 40 samples.
- The wider devices add 3.3 fF to DL and DLB (11.7 to 15.0 fF of device capacitance with the
  bitlines held, tt 27 C, AC at DL = 0.8 V), and the read split at ss falls with it (below).

### Margins after both changes (40 samples a corner, schematic cells)

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| wm mean / sigma (mV) | 271.2 / 15.72 | 192.8 / 15.90 | 343.1 / 15.84 | 175.8 / 18.18 | 357.9 / 15.06 |
| wm bl_low_mv, worst | 7.19 | 6.60 | 7.96 | 8.79 | 5.87 |
| rsnm mean / sigma (mV) | 380.9 / 6.54 | 406.7 / 5.23 | 340.6 / 8.18 | 385.3 / 7.77 | 348.5 / 9.32 |
| hsel mean / sigma (mV) | - | - | 289.7 / 21.60 | - | 204.9 / 16.96 |
| hsel flips | - | - | 0 | - | 0 |

All at 0.9 V (wm and rsnm rows), hsel at its rows' own supplies (fs 0.9 V 85 C, ff 1.32 V 85 C).
Runs: `signoff sim signoff/revtencell.toml BENCH --corner C --samples 40 -j 2 --out
build/signoff/BENCH_C` on commit cffd183's sources.

- Write margin mean - 4 sigma: 175.8 - 4 x 18.18 = 103.1 mV (CI-6: 105.2). RSNM: 340.6 - 4 x 9.32 =
  303.4 mV (CI-6: 303.4). Half-select: 204.9 - 4 x 21.60 = 118.5 mV (CI-6: 112.2).
- The line loads alone (kit buffers on the bitlines, before the write path went in) gave wm 177.5 /
  18.03 mV at sf, 105.3 mV mean - 4 sigma. So the real path costs 2 mV of write margin at sf.
- **The write margin misses its architecture budget of 120 mV** (103.1 mV), as it already did in
  CI-6 (105.2 mV) with buffer-driven bitlines. The limit of 80 mV is met. The path is not the
  cause: the real path lifts the low bitline by about 8 mV and costs 2.2 mV of margin against the
  kit buffers, so even a bitline held exactly at ground would leave the figure near 106 mV (an
  estimate from these two runs, not simulated). No width of colmux or wrdrv reaches 120 mV. The
  margin at sf -40 C is set by the cell (slow access NMOS against the fast load PMOS) and its
  column assist, which this change leaves alone. It stays open.
- hsel at fs fell 7.5 mV (212.4 to 204.9): the bitlines of the selected column are now driven to
  the write data instead of sitting at VDD, as in the macro.

### Whole macro and blocks after the loads and the wider write path

Extracted array inside the schematic periphery (read, power), schematic blocks (blk_wrdrv,
blk_sa). CI-6 ran commit 6f8668e without wire loads; "loads" is this release's line loads with the
third release's colmux and wrdrv; "final" adds the wider colmux NMOS and wrdrv pull-downs.

| figure | bench, corner | CI-6 | loads | final |
|---|---|---|---|---|
| t_access_ns | read, ss 0.9 V -40 C | 5.573 | 5.577 | 5.574 |
| t_access_ns | read, ss 0.9 V 85 C | 5.452 | 5.453 | 5.450 |
| split_mv | read, ss 0.9 V -40 C | 694.1 | 512.4 | 465.3 |
| split_mv | read, ss 0.9 V 85 C | 570.4 | 417.1 | 385.6 |
| power_uw | power, tt 1.2 V 27 C | 80.66 | - | 83.90 |
| t_dl_ns | blk_wrdrv, ss | 0.915 | - | 0.896 |
| t_cell_write_ns | blk_wrdrv, ss | 0.998 | - | 0.974 |
| hiz_current_na | blk_wrdrv, ss | 0.287 | - | 0.394 |
| t_sae_q_ns | blk_sa, ss 0.9 V | 1.288 | - | 1.289 |

- The split at SAE falls by a quarter with the wire loads (the 7 fF on DL and DLB are the new load
  on the sensed nodes), and by another 7% with the wider colmux and pull-downs. It stays far above its limit: 385.6 mV is 46 offset sigmas at the
  worst sigma of CI-6 (8.38 mV, ff). Read access does not move, because SAE is timed by its slot.
- Power rises 4% (80.66 to 83.90 uW, writes into all-opposite columns), from charging the new
  wire loads and the wider devices' junctions. The power bench ran once, with both changes in.

### Pattern bench: hold margin on the raw time points

hold_margin_mv is taken on the 5 ns grid that linearize writes, at mid-slot, so a disturbance that
recovers within a nanosecond (the charge-sharing kick when CSL rises) falls between two samples.
The deck now also takes the smallest |L - H| over every cell not being accessed at every time point
that ngspice accepted, in its control block before linearize, and writes that single vector
(pattern_hold.dat, about 5,000 to 10,000 rows). The cells' own storage-node vectors stay in
memory. The scorer prints its minimum as hold_margin_raw_mv, with its time. A cell is left out
while its word's access runs, as on the grid. The generator writes the node lists and one function
of time per accessed word (1 during its accesses). A test runs the deck's own lines in ngspice on
a 16 x 16 array of sources with a 0.4 ns dip between two grid points, and another with dips of
the accessed word inside and after its access.

trtol 14 (the pattern deck since CI-6) against 7 (the sign-off's default), extracted array with
the schematic periphery, this release's loads and write path, `signoff sim signoff/revtencell.toml
pattern --corner C --at vdd=V --out build/signoff/pat_C14` and the same deck with `set xtrtol=7`:

| corner | trtol | hold_margin_raw_mv | hold_margin_mv | time points | analysis time |
|---|---|---|---|---|---|
| fs 0.9 V 85 C | 14 | 733.04 | 737.04 | 6,726 | 623 s |
| fs 0.9 V 85 C | 7 | 734.66 | 737.39 | 8,702 | 760 s |
| fs 0.9 V -40 C | 14 | 733.70 | 738.56 | 6,962 | 653 s |
| fs 0.9 V -40 C | 7 | 734.68 | 738.72 | 9,218 | 832 s |
| ff 1.32 V 85 C | 14 | 1104.30 | 1108.84 | 7,872 | 703 s |
| ff 1.32 V 85 C | 7 | 1105.46 | 1108.84 | 10,016 | 828 s |

- The raw-point figure moves by 1.6 mV (fs) and 1.2 mV (ff) between the two tolerances, under the
  10 mV allowed, so the deck keeps trtol 14. Every run has 0 bit errors and 0 upsets.
- The raw minimum is 3 to 5 mV below the grid's, so the grid did not hide a deep dip here.
- The fs runs at -40 C came with the 0.8 V row, which takes the corner's temperature when --corner
  and --at replace its own. They are kept as a second pair.

### CPU time of the changed benches

One run at one corner, from `time` on the signoff command (user time, the machine shared):

| bench | corner | CPU-minutes |
|---|---|---|
| wm, 40 samples | tt / ss / ff / fs | 5.2 / 6.1 / 5.1 / 5.3 |
| wm, 40 samples | sf (with wm_bl_low before it took the rows' supply, 80 runs) | 12.5 |
| rsnm, 40 samples | tt / ss / ff / sf / fs | 3.2 / 3.8 / 2.7 / 3.1 / 3.2 |
| hsel, 40 samples | fs / ff | 11.9 / 13.0 |
| read | ss, both temperatures | 4.6 |
| power | tt 1.2 V 27 C | 14.0 |
| pattern | fs 0.9 V 85 C and -40 C together | 22.2 |
| pattern | ff 1.32 V 85 C | 12.4 |

## Whole CI of the fourth release (CI-9, CI-10)

- **CI-9** (`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of 36a1e9e) ended in SIGNOFF
  FAIL for signoff/revtencell.toml: the model bench stopped at every corner with "Too few parameters
  for subcircuit type bitslice". Its column deck instantiates the bit slice, which gained the RET
  port in the retention work, and the merge updated the leaves' instances in scripts/model.py but
  not that one; no test types the column deck against the present bit slice. Fix: RET tied low in
  that instance (93247ca). The model bench was then run at all five corners by hand before CI-10,
  with the figures below. Every other figure of CI-9 equals CI-10's, line for line in values.csv.
  A first start of CI-9 on e9d962f was stopped after six minutes, before the sa clamp change.
- **CI-10** (the same command on a clean clone of 93247ca): 196 tests passed and 1 xfailed,
  SIGNOFF PASS for both configurations, every planted fault caught (4 in revtencell, 2 in array),
  2,899 s on 8 cores and 358 CPU-minutes. The README has the results and each bench's CPU time.
- Model rows in CI-10: read access error at most 0.34% (sf), split error 13.0% at ss (525 mV in the
  model against 465 mV on the macro) and at most 4.3% elsewhere, 50 mV time error at most 7.6% (fs),
  beyond-slot error at most 5.0% (ff), 0 march errors. The split error at ss grew from 1.8% in CI-6:
  the macro's split at SAE fell with the line loads and the wider write path, while the model's
  parameters come from its own column run. It is the tightest model row now.
- The pattern bench's hold margin on the raw time points is 2.4 to 4.9 mV below the grid figure at
  every corner point, and 43 mV below it at ss 0.8 V -40 C (709.5 against 752.6 mV), so the
  grid missed short dips that the raw points see; the smallest raw figure at 0.9 V is 734 mV (fs).


## Fifth release: the periphery drawn

### How the leaves are drawn

Every leaf is one Magic Tcl script under layout/ that sources layout/devices.tcl: painted MOS strips
(`mos`, fingers side by side with their contact columns), poly contacts, via stacks, ties, wires
and port labels, all in um and under the kit's ordinary logic rules. colpre and coldrv fit one
column (4.40 um), colmux, wrdrv and sa one bitslice (17.6 um), rowdrv one cell row (3.37 um, two
rows mirrored about a shared rail). signoff/periphery.toml signs off DRC, LVS and extraction of each
leaf and one block-bench row on each; layout/rules.py (LU.b, wide metal) runs on every leaf's GDS
from `make layout`.

| leaf | size (um) | extracted wiring (fF) | row on the extracted leaf (ss) |
|---|---|---|---|
| predec | 28.1 x 3.87 | 38 | 0 decode errors, 1.65 ns decode |
| rowdrv | 8.20 x 3.37 | 5.8 | WLE to WL 0.62 ns |
| colpre | 4.40 x 2.30 | 2 | wake 4.50 ns |
| colmux | 17.6 x 9.00 | 46 (with wire resistance) | one branch 1,028 ohm |
| wrdrv | 17.6 x 9.90 | 29 | AE to the low bitline 1.46 ns |
| coldrv | 4.40 x 27.9 | 39 | line rise 6.1 mV |
| sa | 17.6 x 30.7 | 75 | SAE to Q 1.75 ns (open) |

Figures from `signoff sim signoff/periphery.toml BENCH`, fifth-release code, 2026-12-26; the leaf's
own bench runs its load cells (bit cells, row tails) from their drawn layouts too, so a bench that
also carries a wire estimate for the array's lines counts that wire twice (colpre's wake is 3.58 ns
in the macro's configuration, where the bit cells are schematic).

### Sense amplifier

The input pair is drawn as one strip ABBAABBA (common centroid, shared TAIL columns, dummy poly at
both ends), with the tail's two fingers at the strip's ends. The latch NMOS are two two-finger
islands a device in ABBA order, the right half the mirror image of the left with SN/RN and XP/XN
exchanged, with dummy poly beyond the outer gate legs. The latch PMOS are four one-finger islands
ABBA. Each island's gates are joined beside the diffusion and led out at its side, so SN and RN live
in one channel between the latch NMOS and PMOS, and the XP/XN tracks are shared by the pair's
drains and the latch's sources. The output stage's PMOS and NMOS share one gate channel.

Attempts at ss 0.9 V -40 C (blk_sa, extracted leaf; schematic 1.39 ns with the fourth release's
sizes):

| layout and sizes | SN / RN wiring (fF) | SAE to Q (ns) |
|---|---|---|
| devices in bands, each net on its own track, trunks on the left | 24.5 / 21.7 | Q wrong in one direction |
| pair nets mirrored about the centre, equal spans, like neighbours | 25.8 / 22.4 | Q wrong again (XP/XN 3 fF apart) |
| the latch NMOS as mirrored three-finger islands | 19.4 / 20.0 | 2.85 |
| output stage x3 (SET/RST inverters 0.9/4.5 um at the same trip, clamps 1.8 um, NOR latch 1.5/1.2 um) | | 2.31 |
| output stage gathered, SET/RST inverters beside the latch | 17.1 / 17.7 | 2.10 |
| SN/RN in one channel, gates led out at the island sides | 9.3 / 9.1 | 1.76 |
| the output stage under one shared gate channel | 9.3 / 9.1 | 1.66 |
| NOR latch back to 1.0/0.8 um (leakage) | | 1.75 (kept) |

- **Wrong decisions on the first drawings.** Cause: SN and RN (and then XP and XN) carried 3 fF
  apart, more than a 50 mV split overcomes. Fix: the pair's tracks take the union of both nets'
  spans and like neighbours, and the islands are mirror images.
- **Slow output stage.** Cause: SET, RST, Q and QB were driven by 0.3 and 0.4 um devices and
  carried 8 to 12 fF of drawn wire each, against about 3 fF of gates. Fix: SET/RST inverters at
  three times their width with the same 1:5 ratio (the trip below the common-mode dip stays), the
  clamps twice MP11, the output stage gathered. The NOR latch went back to 1.0/0.8 um: it stays
  on VDD in retention, and at 1.5/1.2 um the macro leaked 4.01 nA a bit at ff 1.32 V 85 C for
  0.09 ns of sa_delay.
- Scaling the whole StrongARM core by 1.5 gained 0.05 ns, so it was not kept.
- What is left (1.75 against 1.5 ns) is SAE to SN at 0.2 V (0.72 ns, 0.52 on the schematic) and the
  output stage (SN to Q about 1 ns): the next step is a hand layout of the output stage in the
  style of a standard cell, PMOS over NMOS on shared poly. Read access with it is 6.03 ns at ss
  0.9 V -40 C (extracted array and leaves).
- A script check (`crossings` in layout/sa.tcl) refuses a Metal1 pad or gate contact that lands
  beside another net's riser: a riser crossing a channel to a lower track once shorted SN to SET.
- Offset sigma at ff on the extracted leaf: 7.46 mV (40 samples), against 8.54 mV on the schematic
  in CI-10.

### Predecoder and precharge with the drawn selects

- **Column decode missed at ss.** With colmux and coldrv extracted, each Yk of the column copy
  carries about 100 fF, and Y0 took 2.4 ns to 50% (1.8 ns from YkN), so the bench's sample 3.5 ns
  after each input change found 6 wrong outputs. Fix: output inverter 2/1 um (two PMOS fingers)
  and the header 4 um to feed it; 1.65 ns, 0 errors at every corner.
- **Wake from retention at the edge of slot 0.** With the leaves drawn, colpre took 4.56 ns at ss
  in the macro's block bench and 5.82 ns in its own (drawn cells and the estimate). Fix: 0.4 um
  devices, 3.58 and 4.50 ns; PCH_N's rise before WL stays positive at ff (seq_gates_pch_wl 0.120 ns
  with the extracted leaves).

### Pattern deck and floating nodes

With colpre extracted (and the fourth release's sa), the pattern deck at ss 0.9 V -40 C stopped at
598 ns with 'timestep too small' on node xr3c5_y2, a background cell's Y node, floating while its
WL and CSL are low and its L is 0. Rerun from the same run folder to 640 ns with `.options
rshunt=1e12` (the read and write decks have it) it passed, in half the time of the failing run. The
pattern deck now carries the shunt (1 pA/V: a storage node at VDD loses 0.9 pA).

### Design failures met while drawing

- **Metal1 and Metal2 notches between via pads** (sa, rowdrv, predec): pads wider than the wire
  they sit on leave a notch under 0.21 um. Fix: tracks as wide as the pads, or one bar over both.
- **A mirror flag lost in a helper** (sa): restoring the placement passed the mirror factor (-1 or
  1) where a flag was expected, so every shape after the first source/drain column was mirrored.
  Fix: the flag is restored as a flag.
- **A Tcl string replace with an empty pattern** rewrote layout/sa.tcl between every character; the
  file was restored from the pattern's removal and the edit made again.
- **Strip widths** (coldrv, wrdrv): `mos` takes the total width over its fingers; the per-device
  width drew half-wide NAND and NOR stacks (Act.a). Fix: fingers times width.
- **Wells at the column edges** (coldrv): PMOS near the 4.40 um edges had under 0.31 um of n-well.
  Fix: the wells reach 0.31 um past both edges and overlap the mirrored neighbour's.
- **pSD around a gate** (coldrv): a substrate tie between two NMOS rows could not keep 0.30 um of
  pSD from both rows' gates. Fix: no tie there; the nearest is 6 um away, within LU.b.
- **DL/DLB balance** (colmux): the DLB bus ran beside the ground rail, DL did not (9.83 against
  10.59 fF). Fix: the ground rail runs between the buses (10.33 and 10.19 fF).
- **Predecoder input tracks** (predec): full-length 0.30 um Metal3 tracks with each input beside its
  complement (54 fF in all) delayed the decode at ss. Fix: each track stops at its last drop, 0.20
  um wide, no complement beside its own input (36 fF).
- **Tie and rail spacing** (rowdrv): contact columns 0.17 um from the VSS rail. Fix: route from the
  contact centre and drop the NAND PMOS by 0.08 um.

### Wire resistance

colmux's row is a resistance, so its leaf is extracted with wire resistance in periphery.toml
(1,028 ohm at ss against 979 ohm on the schematic). coldrv with wire resistance gave Magic
resistors of 0.1 to 0.6 MOhm and a line-up of 7.7 ns, which does not look like the drawing, so every
leaf is extracted with capacitance only in the macro's configuration.

### Model on the drawn leaves

With the leaves extracted, the model bench at ss 0.9 V -40 C first missed two of its own rows: the
50 mV time by 17.2% (0.933 ns in the model against 0.796 ns on the macro) and the part of the read
beyond the slot by 15.1%.

- **50 mV time.** Cause: since D43 the model's one slope comes from the 50 mV split to the sense
  instant, where DL and DLB lag the bitline through the drawn column mux; the first 50 mV come
  faster (the 50-150 mV window's slope, 5.14 uA over 62 fF against 4.84 uA over 75 fF). Fix: the
  model takes the early slope (I_EARLY, C_EARLY) below a 50 mV split and the later one above it.
- **Beyond the slot.** Cause: the model's sense run strobed one sense amplifier with 5 fF on SAE,
  while the macro's SAE buffer drives four drawn amplifiers and the slices' wire. Fix: the sense run
  carries the other three amplifiers and the four 4.6 fF slice estimates; T_SA 1.51 -> 1.66 ns.
- After both (model bench, `signoff sim signoff/revtencell.toml model`, 2026-12-26): at ss access
  0.28%, split 0.09%, 50 mV time 3.56%, beyond the slot 1.56%; at ff 0.45%, 1.79%, 7.89%, 5.31%.
- T_WAKE is 3.58 ns, the drawn colpre's wake at ss (3.53 ns on the schematic leaves).

### Whole CI of the fifth release (CI-12)

`HOME=$(mktemp -d) CI=true bash .ci/run` on a clean clone of e87e415, 2026-12-26: 240 tests passed
and 1 xfailed; signoff/array.toml SIGNOFF PASS, signoff/periphery.toml SIGNOFF OPEN (sa_delay
pending), signoff/revtencell.toml SIGNOFF FAIL; 3,251 s on 8 cores, 400 CPU-minutes; every planted
fault caught (4 in revtencell, 2 in array, 1 in periphery).

- **Pattern runs stopped.** Five of the eleven pattern runs (tt 0.9 V at 319 ns, sf 0.9 V at 319 ns,
  ss 0.9 V at 274 ns, ss 1.32 V at 40 ns, ss 0.8 V -40 C at 239 ns) stopped with 'timestep too
  small' at node xr3c5_y2, a background cell's floating Y node, although the deck carried the
  1 pA/V shunt. Rerun from CI-12's ss 1.32 V run folder to 70 ns: reltol 3e-4 stopped at 40 ns with
  trtol 14 or 7 and with a 100 pA/V shunt; reltol 1e-4 passed with trtol 7 or 14. To 340 ns at tt
  0.9 V and ss 1.32 V, reltol 1e-4 with trtol 14 passed both in 244 and 276 CPU-s. Fix: the deck
  keeps the sign-off's reltol 1e-4 and trtol 14. The earlier loosening (third release, D29) bought
  about 45% of the pattern runs' time, and most of it is now given back.
- **Undecided offset sample.** sa_offset at ss, sample 37, strobe 26: Q at 0.699 V at the end of
  the 5 ns slot, so the sample is void and sense_offset_sigma (stretch) and the goal
  read_split_sigmas have no figure. The 199 other samples give sigmas of 6.27 to 7.46 mV and mean
  offsets of 3.8 to 5.9 mV; the mean follows the drawing's XP/XN imbalance (5.8 against 4.8 fF).
- **Assist line after CSL at ss.** The write deck's t_assist_csl_ns (D44) is -1.70 ns at ss with
  the drawn column driver (0.87 ns with the schematic one). The write still completes in 1.31 ns.
