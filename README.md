# RevTenCell

RevTenCell is a 256-bit SRAM macro (64 words of 4 bits, four-way bit-interleaved) on IHP SG13G2 with
sg13_lv devices, built on the fully differential write-assist 10T cell (FDWA10T), for a wireless
sensor-node chip: 0.9 to 1.32 V, -40 to 85 C, read access 8 ns or less at 0.9 V. Its write assist is
column-interleaved and data-driven: each column has its own VSSL/VSSR pair, and the column driver raises
VSSL (data 1) or VSSR (data 0) of the selected column only, so a word such as 1010 is assisted bit by
bit while half-selected columns keep both lines at ground.

This is the third release. The array with its 16 row tails is drawn (one Magic Tcl script, kit DRC
clean, LVS match), and the whole-macro benches simulate its extraction inside the schematic
periphery. An access sequencer in SystemVerilog drives the macro in the pattern bench through
d_cosim and is placed and routed with sg13g2_stdcell by the kit's OpenROAD flow. A real-number
SystemVerilog model, timed from block runs at each corner, runs the march patterns and is compared
with the extracted macro. The datasheet is doc/datasheet.md.

## Block diagram

```
  clk rst_n req we addr wdata          ready rvalid
        |                                   ^
  +-----v-----------------------------------+----+
  | revtencell_seq (rtl/, sg13g2_stdcell)        |
  +-----+-----------------+-------------+--------+
        | A5..A0          | D3..D0      | PCH_N WLE CSLE AE SAE
        v                 |             |
        A5 A4 A3 A2       |            WLE
            |             |             |
    +-------v-------------+-------------v-+      PD0..15 (tails held on)
    | rowdec: 2 x predec (2-to-4)         |-------------------------+
    |         16 x rowdrv (NAND3 + inv)   |  WL0..15                |
    +-------------------------------------+----------+              |
                                                     v              v
  A1 A0 --> predec (column) --> S0..3, S0_N..3_N   +---------------------------+
                 |                                 | array: 16 x 16 FDWA10T    |
                 |                                 | + 16 row tails (MN9)      |
                 |                                 | columns p = 4b + c        |
                 |                                 +---------------------------+
                 v                                  BL/BLB, CSL, VSSL/VSSR per column
  +--------------------------------------------------------------v--------------+
  | 4 x bitslice (word bit b = 0..3):                                            |
  |   4 x colpre (PMOS precharge/equalize)   4 x coldrv (CSL = CSLE*S,           |
  |   colmux (4:1 transmission gates)            VSSL = AE*S*D, VSSR = AE*S*!D)  |
  |   wrdrv (cross-coupled, AE, PCH_N)        sa (StrongARM + output latch)      |
  +------------------------------------------------------------------------------+
        D3..D0 in                 PCH_N AE CSLE SAE                 Q3..Q0 out
```

The macro's top subcircuit is `revtencell` (spice/revtencell.spice), with ports VDD VSS A5..A0
D3..D0 Q3..Q0 PCH_N WLE CSLE AE SAE. The sequencer (rtl/revtencell_seq.sv) takes a request while
ready is high and runs it in eight 5 ns slots of a 200 MHz clock:

| slot | 0 | 1 | 2 | 3 | 4-7 |
|---|---|---|---|---|---|
| read | PCH_N = 0 | WLE | SAE | rvalid | PCH_N = 0 |
| write | PCH_N = 0 | AE | AE, WLE, CSLE | AE | PCH_N = 0 |

ready is 1 in idle and in slot 7, so back-to-back accesses take 40 ns. Address and data are held
from slot 0 through slot 7, and Q holds from SAE's rise until the next read.

## Results

Figures come from the whole sign-off run of `bash .ci/run` on a clean clone of commit 6f8668e
(run "CI-6", 2026-12-25, 8 cores, empty HOME). The whole-macro rows simulate the
extracted array (Magic, capacitance only) inside the schematic periphery, and signoff labels them
"on the schematic" because the periphery is not drawn. The margin, offset and block rows simulate
the schematic cells, with 40 fixed-seed mismatch samples at each listed corner. Corners: tt 0.9 V
27 C, ss 0.9 V -40 C, ff 1.32 V 85 C, sf 0.9 V -40 C, fs 0.9 V 85 C. doc/results.md has every row
at every corner.

| row | limit | figure (worst) | where | netlist | status |
|---|---|---|---|---|---|
| patterns, bit errors and half-select upsets | 0 | 0 and 0 | every corner at 0.9 and 1.32 V | extracted array, sequencer through d_cosim | met |
| read access, WL rise to latched Q | <= 8 ns | 5.57 ns | ss 0.9 V -40 C | extracted array | met |
| split at SAE; over the offset sigma (goal) | >= 0; >= 5 | 570 mV; 68.0 | ss 0.9 V 85 C | extracted array, schematic sa | met |
| write time | <= 4 ns | 1.03 ns | ss 0.9 V | extracted array | met |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean ff, worst sigma fs | schematic cell | met |
| write margin mean - 4 sigma (goal) | >= 80 mV | 105 mV | sf | schematic cell | met |
| hold leakage | <= 5 nA/bit | 5.92 nA/bit | ff 1.32 V 85 C | extracted array | **missed** (pending, attempt 3 of 3) |
| macro power | <= 100 uW | 80.7 uW | tt 1.2 V 27 C | extracted array | met |
| model: read access error; march errors | <= 15%; 0 | 0.24%; 0 | every corner at 0.9 V | model against extracted array | met |
| own: model split and 50 mV time errors | <= 15% | 3.3%; 6.0% | ff; fs | model against extracted array | met |
| sequencer bench failures; unknowns after reset | 0; 0 | 0; 0 | Icarus | RTL and model | met |
| sequencer setup; hold slack | >= 0 ns | 0.445; 0.103 ns | slow; fast, 5% derate | routed block | met |
| sequencer routing violations | 0 | 0 | | routed block | met |
| stretch: patterns at 0.8 V | 0 | 0 errors, 0 upsets | ss 0.8 V -40 C | extracted array | met |
| stretch: sense offset sigma | <= 10 mV | 8.38 mV | ff | schematic sa | met |
| own: half-select mean - 4 sigma | >= 100 mV | 112 mV, no flip in 80 samples | fs, ff | schematic cell | met |
| own: block budgets | architecture | all met | every corner | schematic | met |
| array (signoff/array.toml): DRC, LVS, array hold leakage | 0, match, <= 5 nA/bit | 0, match, 3.93 nA/bit | ff 1.32 V 85 C | layout | SIGNOFF PASS |

Planted faults, all caught in CI-6: sa_set_reset_swapped (sa_q_value), rowdrv_wl_pmos_long
(blk_rowdrv_wle_wl at every corner; it moves the model's T_WL from 0.41 to 2.49 ns),
seq_csle_early (seq_bench_failures), and in the array's configuration layout_bl_swap (LVS) and
layout_taps_removed (the project's LU.b script).

CI-6 ended in SIGNOFF PASS for signoff/array.toml and in SIGNOFF OPEN for signoff/revtencell.toml:
every row was met except hold leakage, which is on the pending list. Every row of doc/results.md that CI-4
(commit 1cb7c35, the run before the pattern bench's cut) also measured has the same figure in CI-6;
the pattern bench's own hold margins moved by at most 0.6 mV (doc/design-notes.md).

- CI-6 wall time: 2,712 s (45 minutes) on 8 cores, 341 CPU-minutes (user and system time of every
  process .ci/run started). The aim of 60 minutes is met; the aim of 200 CPU-minutes, which a
  2-core machine needs to stay under two hours, is not: on 2 cores this run would take about three
  hours (listed in signoff/pending). The eleven
  pattern runs took 12 to 17 minutes each with eight side by side (CI-4: 23 to 32); the 0.8 V
  pattern run and the power bench started at 29 minutes and ended by 44, the model bench took 4
  minutes a corner, and the block benches and fault runs came last.
- Energy of a 40 ns access at tt 1.2 V (power bench, CI-6, extracted array): write 3.67 pJ (checkerboard) or 5.54 pJ (all-opposite
  column), read 0.93 pJ. Hold leakage by block at ff 1.32 V 85 C (leak bench, CI-6, extracted array): array 676, colpre 311, coldrv
  231, row decoder 172, wrdrv 69, sa 56 nA.
- Drawn array (layout, CI-6): bit cell 4.40 by 3.37 um (14.83 um2), array with its row tails
  4,291 um2; LU.b worst distance 4.26 um (limit 20), no wide-metal case. Sequencer (routed block,
  seq_flow in CI-6): 111 cells, 2,126 um2 of cells.

## Set up and run

Required tools (on PATH): `signoff` (the project's sign-off command: only its last line
`SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means every failure is on the pending list),
`ngspice` (45, with the kit's OSDI models and its Icarus library for d_cosim), `iverilog` and `vvp`
(Icarus Verilog 13), `yosys`, `openroad` with the kit's OpenROAD flow under `FLOW_HOME` (default
/opt/orfs/flow), `xschem`, `magic`, `python3` with pytest, numpy and the klayout module, `make`,
and the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk).

On a fresh machine, from the repository's root:

- The main job (build everything from source, run the tests, the whole sign-off of every
  configuration in signoff/, print the pending list and the CI time): `bash .ci/run`
- The tests alone: `make test`

While designing, one bench at one corner: `make && signoff sim signoff/revtencell.toml BENCH --corner tt`.
Outside CI: `make crossings` (corner crossings, writes doc/crossings.md) and `make plots RUN=...`
(the datasheet's plots and doc/results.md from the last whole sign-off run in build/signoff).

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells (xschem): bitcell, rowtail, predec, rowdrv, colpre, colmux, wrdrv, coldrv, sa |
| spice/ | rowdec, bitslice, revtencell (hand-written); array.spice (generated by scripts/gen_array.py, transistors only) |
| layout/ | array.tcl (Magic script: bit cell, row tail, 16 x 16 array with its tails), rules.py (LU.b and wide-metal spacing on the GDS), plot.py |
| rtl/ | revtencell_seq.sv, the access sequencer |
| model/ | revtencell_model.sv, the real-number model, and its march and read testbenches |
| flow/ | the sequencer's OpenROAD flow: config.mk, SDC, seq_flow.py (runs the flow and reads its reports) |
| benches/ | ngspice decks: pattern, read, write, leak, power (hand-written, each including its part generated by scripts/gen_benches.py in benches/generated/, with their .expect.json); cosim/ (the sequencer's d_cosim wrapper); seq/ (the sequencer's self-checking testbench and reset test); array_leak (generated by scripts/gen_array.py); rsnm, wm, hsel (+ slice.inc), sa_offset; blocks/ (one short bench per block) |
| revmeas/ | measurement code run after the decks: pattern scorer, largest-square SNM, write margin, sense offset, model parameters |
| scripts/ | deck and array generators, the model bench (model.py), crossings, plots and the results table |
| tests/ | pytest tests of the measurement code, the benches' generators, the model, the sequencer bench and the flow's report reader; tests/cases/ inputs written here; tests/faults/ the layout fault patches |
| signoff/ | revtencell.toml (kind models) and array.toml (kind analog) with their locked limits copies, faults/ (circuit and logic fault patches), pending |
| crossings/ | the configuration of the corner crossings (outside CI) |
| doc/ | datasheet.md, results.md (every row at every corner, generated), design-notes.md (design notes and failures met, with cause and fix), design_review.rst (the review table), crossings.md, plots |
