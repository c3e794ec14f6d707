# Drawn array: design notes

The array is drawn by one Magic script, `layout/array.tcl`, which paints the bit cell, the row tail and
the 16 x 16 array with a tail at the left end of every row. The array is painted flat from the same
cell procedure under a mirror transform, so the structures that neighbours share (bitline contacts,
taps, PMOS sources, the VDD rail) are drawn in full by each cell and merge where they overlap.
`make layout` writes `build/layout/{bitcell,rowtail,array}.mag` and `.gds` and then runs the project's
rule script on the array GDS. Device sizes sit at the top of the script and the cell's coordinates
are computed from them and from the kit's logic rules.

![Lower left corner of the array: row tails, four columns, four rows](array_corner.png)

## Bit cell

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

## Row tail, supplies and ports

MN9 is drawn as eight fingers of 1 um under a gate bar, left of column 0. Its drains reach the row's
VT line in Metal3, its sources the substrate tap at the array corner and a tap of its own, and PD is a
Metal1 pad at the tail. VDD runs in Metal1 rails along the n-well row edges, joined by a Metal2 strap
beyond the right edge; VSS runs in Metal2 on the tap column edges, joined by a Metal3 strap below the
array. Every port of `spice/array.spice` is labelled on metal in the top cell: BL, BLB, CSL, VSSL and
VSSR on Metal2 inside row 0, WL on Metal3 and PD on Metal1 at the left end, VDD on the Metal2 strap and
VSS on the Metal3 strap.

## Array edge

We chose dummy poly rather than a dummy ring. A poly line runs beyond the bitline contacts of the
outer rows (rows 0 and 15), where the next row's word line would lie, 0.03 um further out to keep
0.07 um from the contact diffusion. The left edge is bounded by the row tails; the right edge has no
dummy column. A full ring of dummy cells would add about 900 um2 to the 4,067 um2 of the array. The
outer columns are therefore the least matched ones, which the margin benches do not cover (they run
on the schematic cell).

## Latch-up and wide metal

Substrate taps sit at every other column edge on every bitline row edge, so N+ is never far from a
tie. `layout/rules.py` (the specification's own LU.b and wide-metal spacing check, on the GDS) gives
a worst distance of 3.92 um against 20 um. The array has no Metal1 wider than 0.3 um and no
Metal2-5 wider than 0.39 um, so no wide-metal rule applies. The script gates `make layout` rather
than a sign-off row, because a command bench must read the extracted netlist.

## Results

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

## Probing the extracted array (D20)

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

## Failures met, cause and fix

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

## Other device sizes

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

### Results at three size sets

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

### Failures met, cause and fix

- **VSSR pad under the Metal1 area (M1.d).** With MN5 at 0.3 um the VSSR contact moved towards the
  VSSR via and the Metal1 pad between them shrank to 0.084 um2. Fix: the pad reaches at least
  0.21 um left of the centre of the VSSR line.
- **Standing MN7 over the budget.** Drawn first with the strip rising straight from the arm, the
  MN7 gate had to start 0.23 um above the bottom of the arm (Act.c), and set (c) came to 3.42 um
  and 15.05 um2. Fix: the arm drops past the end of the WL gate before it turns up, which saved
  0.05 um of row.

## Short read stack and long pull-up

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

### Results at the candidate sizes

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
