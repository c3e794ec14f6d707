# Sense amplifier, write driver and block benches (second release)

All figures are from schematic simulations in ngspice with the kit's sg13_lv models. The row
figures come from `signoff sim signoff/revtencell.toml BENCH`; the probed nodes (SN, RN, SET, RST),
the leakage of single blocks and the runs with an added .ic come from copies of those decks run in
ngspice directly, on one thread. Nothing here is drawn or extracted.

## Sense offset (D16)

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

### Why the first bench left samples undecided

- **SAE fell before the latch had decided.** In sample 5 at ss, strobe 61 (d = -0.6 mV), SN and RN
  had parted by only 0.44 V when SAE fell after 1.5 ns. The partial RST pulse left the output latch
  between levels (Q = 0.23 V). The bench strobed faster than the macro, so this was not a circuit
  failure. With the 5 ns slot, the same sample is valid.
- **Slow regeneration at ss.** At ss 0.9 V -40 C, SN and RN first sink together to about 0.40 V,
  where the latch devices are barely on, and their difference then doubles every 0.2 ns (a time
  constant of about 0.29 ns). A strobe 1 mV from the threshold took 2.2 ns to reach half swing, so a
  slot leaves more than 9 time constants in hand.

### SET and RST high together (fixed)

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

### Output latch at the operating point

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

## Block benches (D19)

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

## Planted fault

The fault sa_set_reset_swapped (signoff/faults/) swaps the SET and RST labels at the outputs of the
SN and RN inverters, so Q takes the complement of every decision. The sa leaf stays a schematic when
the array is drawn. Row sa_q_value catches it at every corner with 6 wrong values of 6.

## Leakage of sa and wrdrv

At ff 1.32 V 85 C, idle (SAE = 0, AE = 0, PCH_N = 0, DL and DLB at VDD), one first-release sa draws
14.9 nA and one wrdrv 12.1 nA (a deck of the two blocks alone, nominal devices). The larger parts are
the output latch's off pull-up pair (4.3 nA), the tail MN0 (3.6 nA), the SN/RN inverter PMOS (2.5 nA
each) and the wrdrv pull-downs MN7/MN8 (3.7 nA each). The narrower inverter PMOS of this release
bring the sa down to 14.0 nA.

- **Longer channels leak more here.** MN0 at 2/0.2 um drew 21.5 nA for the whole sa against 14.9 nA
  at 0.13 um, and MN7/MN8 at 2/0.2 um 26 nA for the wrdrv against 12 nA. The kit's lv NMOS has its
  highest threshold at minimum length, so a longer channel is no leakage lever for these devices.
  They stay at minimum length.
