# Hold leakage and macro power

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

## Leakage by block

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

## Device facts that set the levers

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

## Attempts of hold_leakage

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

## Macro power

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

## Column half-select with a weak PMOS (design failure)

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

## Checks on the final sizes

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
