# RevTenCell

RevTenCell is a 256-bit SRAM macro (64 words of 4 bits, four-way bit-interleaved) on IHP SG13G2 with
sg13_lv devices, built on the fully differential write-assist 10T cell (FDWA10T), for a wireless
sensor-node chip: 0.9 to 1.32 V, -40 to 85 C, read access 8 ns or less at 0.9 V. Its write assist is
column-interleaved and data-driven: each column has its own VSSL/VSSR pair, and the column driver raises
VSSL (data 1) or VSSR (data 0) of the selected column only, so a word such as 1010 is assisted bit by
bit while half-selected columns keep both lines at ground.

This is the first release: the whole macro as transistors at the typical corner, every bench in place.
Nothing is drawn yet; every figure below comes from the schematic (xschem leaf cells, generated array,
hand-written SPICE above them) with estimated wire loads.

## Block diagram

```
            A5 A4 A3 A2            WLE
                |                   |
        +-------v-------------------v---+      PD0..15 (tails held on)
        | rowdec: 2 x predec (2-to-4)   |------------------------------+
        |         16 x rowdrv (NAND3 +  |  WL0..15                     |
        |         inverter, tie-high PD)|-------------+                |
        +-------------------------------+             |                |
                                                      v                v
  A1 A0 --> predec (column) --> S0..3, S0_N..3_N    +--------------------------------+
                 |                                  | array: 16 x 16 FDWA10T cells   |
                 |                                  | + 16 row tails (MN9)           |
                 |                                  | columns p = 4b + c             |
                 |                                  +--------------------------------+
                 |                                     BL/BLB, CSL, VSSL/VSSR per column
                 v                                              |
  +-------------------------------------------------------------v-----------------+
  | 4 x bitslice (word bit b = 0..3):                                              |
  |   4 x colpre (PMOS precharge/equalize)   4 x coldrv (CSL = CSLE*S,             |
  |   colmux (4:1 transmission gates)            VSSL = AE*S*D, VSSR = AE*S*!D)    |
  |   wrdrv (cross-coupled, AE, PCH_N)        sa (StrongARM + output latch)        |
  +--------------------------------------------------------------------------------+
        D3..D0 in                 PCH_N AE CSLE SAE                   Q3..Q0 out
```

Ports of the top subcircuit `revtencell` (spice/revtencell.spice): VDD VSS A5..A0 D3..D0 Q3..Q0
PCH_N WLE CSLE AE SAE. An access is eight 5 ns slots (one access every 40 ns):

| slot | 0 | 1 | 2 | 3 | 4-7 |
|---|---|---|---|---|---|
| read | PCH_N = 0 | WLE | SAE | - | PCH_N = 0 |
| write | PCH_N = 0 | AE | AE, WLE, CSLE | AE | PCH_N = 0 |

Address and data are held from slot 0 through slot 7; Q holds from SAE's rise until the next read.

## Results

All figures: schematic (xschem leaf cells, generated array with estimated wire loads, hand-written
SPICE above them; no layout is drawn yet), from the whole sign-off run of `bash .ci/run` on a clean
clone of this release (run "CI-1", 2026-12-24, 8 cores, 2,990 s wall in all), unless the row says
otherwise. Margin rows are over 40 fixed-seed mismatch samples at each listed corner. Corners:
tt 0.9 V 27 C; ss 0.9 V -40 C; ff 1.32 V 85 C; sf 0.9 V -40 C; fs 0.9 V 85 C (rows set their own supply
where the specification does).

| row | limit | figure (worst) | where | status |
|---|---|---|---|---|
| function_tt: pattern bit errors, typical | 0 | 0 | tt 0.9 V | met |
| patterns, bit errors | 0 | 0 | all five corners at 0.9 and 1.32 V | met |
| patterns, half-select upsets | 0 | 0 | all five corners at 0.9 and 1.32 V | met |
| read access, WL rise to latched Q | <= 8 ns | 5.49 ns | ss 0.9 V -40 C (5.38 ns at 85 C) | met (schematic; the specification asks it on the extracted array: pending with the layout) |
| bitline split at SAE (signed) | >= 0 | 833 mV | ss 0.9 V 85 C | met |
| split / sense-offset sigma (goal) | >= 5 | not computed | - | open: the offset sigma row is not measured (below) |
| write time, WL/CSL to node at 90% | <= 4 ns | 0.71 ns | ss 0.9 V | met, every corner |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean 340 mV (ff), worst sigma 9.1 mV (fs) | met |
| write margin mean - 4 sigma (goal) | >= 80 mV | 140 mV | worst mean 200.8 mV (sf), worst sigma 15.2 mV (ff) | met |
| hold leakage | <= 5 nA/bit | 6.54 nA/bit | ff 1.32 V 85 C | **missed** (pending, attempt 1) |
| macro power, W/R alternating every 40 ns | <= 100 uW | 98.4 uW | tt 1.2 V 27 C, writes into all-opposite columns (65.4 uW on checkerboard) | met |
| stretch: patterns at 0.8 V | 0 | 0 errors, 0 upsets | ss 0.8 V -40 C | met |
| stretch: sense offset sigma | <= 10 mV | not measured | - | 7 of 200 samples stop on an undecided strobe; valid samples: sigma 8.3 mV at fs (signoff sim, pre-CI run) |
| own: half-select mean - 4 sigma (D1) | >= 100 mV | 132 mV | worst mean 202.7 mV (fs), worst sigma 17.6 mV (ff); no flip in 80 samples | met |
| own: block budgets (colpre, coldrv, rowdrv, wrdrv, predec, sa) | architecture | all met | e.g. line rise 14.3 mV at ff, WLE to WL 0.44 ns at ss, SAE to Q 1.16 ns at ss | met |
| model, march, sequencer rows | - | - | - | not built yet (third release) |

Other records (design review D3-D6):
- D4: one tt 0.9 V pattern run (36 accesses, 1,447.5 ns) took 1,208 s on one thread in CI-1, with the
  other seven cores busy; the whole `.ci/run` took 2,990 s on 8 cores.
- D5: leak parts at ff 1.32 V 85 C (CI-1, leak bench): cell holding 0: MP1 0.43, MP2 1.81, MN1 0.50,
  MN2 0.52, MN3 0.68, MN4 0.03, MN5 0.68, MN6 0.59, MN7 1.63, MN8 0.56 nA (drain currents); the cell
  draws 3.50 nA (VDD and bitlines), the periphery about 777 nA in all (3.0 nA a bit).
- D6: nominal wm at sf -40 C: 206.5 mV (`signoff sim signoff/revtencell.toml wm --corner sf --samples 0`).
- D3: power 98.4 uW with writes into all-opposite columns, 65.4 uW on the checkerboard background.

## Set up and run

Required tools (on PATH): `signoff` (the project's sign-off command: only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on the pending list),
`ngspice` (45, with the kit's OSDI models), `xschem`, `python3` with pytest and numpy, `make`, and the
IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk).

On a fresh machine, from the repository's root:

- The main job (build everything from source, run the tests, the whole sign-off, print the pending
  list): `bash .ci/run`
- The tests alone: `make test`

While designing, one bench at one corner: `make && signoff sim signoff/revtencell.toml BENCH --corner tt`.

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells (xschem): bitcell, rowtail, predec, rowdrv, colpre, colmux, wrdrv, coldrv, sa |
| spice/ | rowdec, bitslice, revtencell (hand-written); array.spice (generated by scripts/gen_array.py) |
| benches/ | ngspice decks: pattern, read, write, leak, power (generated by scripts/gen_benches.py, with their .expect.json); rsnm, wm, hsel (+ slice.inc), sa_offset; blocks/ (one short bench per block) |
| revmeas/ | measurement code run after the decks: pattern scorer, largest-square SNM, write margin, sense offset |
| tests/ | pytest tests of the measurement code; tests/cases/ inputs written here |
| signoff/ | revtencell.toml (benches and the project's own rows), the locked limits copy, pending |
| docs/ | design-notes.md (failures met, cause and fix), review.md (design review D1-D13), datasheet.md |
| doc/ | design_review.rst (the second review's cases) |
