# RevTenCell

RevTenCell is a 256-bit SRAM macro (64 words of 4 bits, four-way bit-interleaved) on IHP SG13G2 with
sg13_lv devices, built on the fully differential write-assist 10T cell (FDWA10T), for a wireless
sensor-node chip: 0.9 to 1.32 V, -40 to 85 C, read access 8 ns or less at 0.9 V. Its write assist is
column-interleaved and data-driven: each column has its own VSSL/VSSR pair, and the column driver raises
VSSL (data 1) or VSSR (data 0) of the selected column only, so a word such as 1010 is assisted bit by
bit while half-selected columns keep both lines at ground.

This is the second release. The array with its 16 row tails is drawn (one Magic Tcl script, kit
DRC clean, LVS match), and the whole-macro benches simulate its extraction inside the schematic
periphery. The margin, sense-amplifier and block benches simulate the schematic cells, with 40
fixed-seed mismatch samples where matching matters. The real-number model, the access sequencer and
the closing datasheet are third-release work.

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

Unless a row says otherwise, every figure comes from the whole sign-off run of `bash .ci/run` on a
clean clone of commit 688e552 (run "CI-2", 2026-12-25, 8 cores). The commits after it change only
these records, device comments, descriptive text of the crossings script and one as_printed entry
of the blk_wrdrv bench. The whole-macro rows (patterns, read,
write, leak, power) simulate the extracted array (Magic, capacitance only) inside the schematic
periphery. signoff labels these rows "on the schematic" because the periphery is not drawn. The
margin, offset and block rows simulate the schematic cells. Margin rows are over 40 fixed-seed
mismatch samples at each listed corner. Corners: tt 0.9 V 27 C; ss 0.9 V -40 C; ff 1.32 V 85 C;
sf 0.9 V -40 C; fs 0.9 V 85 C (rows set their own supply where the specification does).

| row | limit | figure (worst) | where | netlist | status |
|---|---|---|---|---|---|
| function_tt: pattern bit errors, typical | 0 | 0 | tt 0.9 V | extracted array | met |
| patterns, bit errors | 0 | 0 | all five corners at 0.9 and 1.32 V | extracted array | met |
| patterns, half-select upsets | 0 | 0 | all five corners at 0.9 and 1.32 V | extracted array | met |
| read access, WL rise to latched Q | <= 8 ns | 5.57 ns | ss 0.9 V -40 C (5.45 ns at 85 C) | extracted array | met |
| bitline split at SAE (signed) | >= 0 | 570 mV | ss 0.9 V 85 C | extracted array | met |
| split / sense-offset sigma (goal) | >= 5 | 68.0 | 570 mV over 8.38 mV | extracted array, schematic sa | met |
| write time, WL/CSL to node at 90% | <= 4 ns | 1.03 ns | ss 0.9 V | extracted array | met, every corner |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean 341.1 mV (ff), worst sigma 9.43 mV (fs) | schematic cell | met |
| write margin mean - 4 sigma (goal) | >= 80 mV | 105 mV | worst mean 177.4 mV (sf), worst sigma 18.1 mV (sf) | schematic cell | met |
| hold leakage | <= 5 nA/bit | 5.92 nA/bit | ff 1.32 V 85 C | extracted array | **missed** (pending, attempt 3 of 3) |
| macro power, W/R alternating every 40 ns | <= 100 uW | 80.7 uW | tt 1.2 V 27 C, writes into all-opposite columns | extracted array | met |
| stretch: patterns at 0.8 V | 0 | 0 errors, 0 upsets | ss 0.8 V -40 C | extracted array | met |
| stretch: sense offset sigma | <= 10 mV | 8.38 mV | ff (6.71 to 8.38 mV over the five corners, 200 valid samples) | schematic sa | met |
| own: half-select mean - 4 sigma (D1) | >= 100 mV | 112 mV | worst mean 212.4 mV (fs), worst sigma 25.1 mV (ff); no flip in 80 samples | schematic cell | met |
| own: block budgets (colpre, coldrv, rowdrv, wrdrv, predec, sa) | architecture | all met | WLE to WL 0.52 ns at ss, line rise 9.9 mV at ff, SAE to Q 1.29 ns at ss, VT rise 6.5 mV at ff, driver current at AE = 0 3.7 nA at ff | schematic | met |
| array (signoff/array.toml): DRC, LVS | 0 errors, match | 0, match (2,576 devices, 114 ports) | - | layout | met |
| array hold leakage alone (array_hold_leakage) | <= 5 nA/bit | 3.93 nA/bit | ff 1.32 V 85 C | extracted array | met (signoff/array.toml: SIGNOFF PASS) |
| model, march, sequencer rows | - | - | - | - | not built yet (third release) |

Drawn array: bit cell 4.40 by 3.37 um (14.83 um2 at its pitch, budget 15), array with its 16 row tails
4,291 um2 by signoff's bounding box (CI-2). The project's own rule script gives an LU.b worst distance
of 4.26 um (limit 20) and no wide-metal case.

Other records:
- Energy a 40 ns access (power bench, CI-2, tt 1.2 V 27 C, extracted array): write on the
  checkerboard 3.67 pJ, write into an all-opposite column 5.54 pJ (array 4.06, of it the disturb
  current of column-half-selected cells while CSL is high), read 0.93 pJ (colpre restoring the
  bitlines 0.45, sa 0.30). Checkerboard power 56.9 uW. On the schematic with estimated wire loads the
  same cell gave 77.7 uW (power bench, before extraction).
- Hold leakage by block (leak bench, CI-2, ff 1.32 V 85 C): array 676, colpre with colmux (mostly
  the cells' bitline leakage) 311, coldrv 231, rowdec 172, wrdrv 69, sa 56 nA, 1,514 nA in all.
- Pattern runs in CI-2, one thread each, with the other cores busy: tt 1,245 s and 1,248 s (0.9 and
  1.32 V), ss 1,300 and 1,358 s, ff 1,172 and 1,236 s, sf 1,314 and 1,188 s, fs 1,096 and 1,124 s,
  ss 0.8 V 1,049 s; 222 CPU-minutes in all. The smallest |L - H| of a cell not being accessed was
  737 mV (fs 0.9 V) and the smallest Q margin 450 mV (400 mV at 0.8 V).
- CI wall time: 3,271 s (54.5 minutes) on 8 cores, 352 CPU-minutes (CI-2; the crossings ran at the
  lowest priority beside it). That is 152 CPU-minutes over the 200 that a 2-core machine needs to
  end within its 120 minutes: there CI would take about three hours. The pattern bench is 222 of
  the 352, the power bench 15. A looser tolerance that halved the pattern runs on the first-release
  cell stopped the present cell with 'timestep too small' (doc/design-notes.md), so the cut is
  still open.
- Corner crossings (doc/crossings.md, `make crossings`, extracted array inside the schematic
  periphery): every row met, except one figure that signoff refused as printed (listed in
  signoff/pending). The macro has no kit resistors or capacitors left, so the passive crossings give
  the transistor corners' figures.

## Set up and run

Required tools (on PATH): `signoff` (the project's sign-off command: only its last line
`SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means every failure is on the pending list),
`ngspice` (45, with the kit's OSDI models and its Icarus library for d_cosim), `iverilog` (Icarus
Verilog, which compiles the sequencer for the pattern bench), `xschem`, `magic`, `python3` with pytest,
numpy and the klayout module, `make`, and the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk).

On a fresh machine, from the repository's root:

- The main job (build everything from source, run the tests, the whole sign-off of every
  configuration in signoff/, print the pending list and the CI time): `bash .ci/run`
- The tests alone: `make test`

While designing, one bench at one corner: `make && signoff sim signoff/revtencell.toml BENCH --corner tt`.
The corner crossings outside CI: `make crossings` (writes doc/crossings.md).

## Real-number model

model/revtencell_model.sv models the macro with real values, with the macro's ports and nine
parameters that block runs give at each corner (doc/design-notes.md, third release). The command bench `model`
(scripts/model.py) measures them, runs the model in Icarus through the sequencer (a timed read and
the march patterns, model/read_tb.sv and model/march_tb.sv) and simulates the extracted macro's
read to compare. It serves the rows model_access_agreement and model_march and the project's own
model_split_agreement and model_t50_agreement, 4 to 5 minutes a corner on one core. `make model`
compiles the model and its testbenches, and tests/test_model.py runs them.

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells (xschem): bitcell, rowtail, predec, rowdrv, colpre, colmux, wrdrv, coldrv, sa |
| spice/ | rowdec, bitslice, revtencell (hand-written); array.spice (generated by scripts/gen_array.py, transistors only) |
| layout/ | array.tcl (Magic script: bit cell, row tail, 16 x 16 array with its tails), rules.py (LU.b and wide-metal spacing on the GDS), plot.py |
| benches/ | ngspice decks: pattern, read, write, leak, power (hand-written, each including its part generated by scripts/gen_benches.py from benches/generated/, with their .expect.json); cosim/ (the sequencer's d_cosim wrapper); array_leak (generated by scripts/gen_array.py); rsnm, wm, hsel (+ slice.inc), sa_offset; blocks/ (one short bench per block) |
| revmeas/ | measurement code run after the decks: pattern scorer, largest-square SNM, write margin, sense offset |
| tests/ | pytest tests of the measurement code, the supply split and the rule script; tests/cases/ inputs written here; tests/faults/ the layout fault patches |
| signoff/ | revtencell.toml (kind models) and array.toml (kind analog) with their locked limits copies, faults/ (circuit fault patch), pending |
| crossings/ | the configuration of the corner crossings (outside CI) |
| doc/ | design-notes.md (design notes and failures met, with cause and fix), design_review.rst (the review table), datasheet.md, crossings.md, array_corner.png |
