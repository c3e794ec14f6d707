# RevTenCell

RevTenCell is a 256-bit SRAM macro (64 words of 4 bits, four-way bit-interleaved) on IHP SG13G2 with
sg13_lv devices, built on the fully differential write-assist 10T cell (FDWA10T), for a wireless
sensor-node chip: one supply of 0.9 to 1.32 V, -40 to 85 C, read access 8 ns or less at 0.9 V. Its
write assist is column-interleaved and data-driven: each column has its own VSSL/VSSR pair, and the
column driver raises VSSL (data 1) or VSSR (data 0) of the selected column only, so a word such as
1010 is assisted bit by bit while half-selected columns keep both lines at ground.

This is the fifth release. Every leaf of the macro is drawn: the array with its 16 row tails and
the seven periphery leaves (predecoder, row driver, precharge, column mux, write driver, column
driver and sense amplifier), one Magic Tcl script each under the kit's logic rules, kit DRC clean and
LVS matched (signoff/array.toml, signoff/periphery.toml). Every bench that uses a leaf simulates its
extraction (capacitance only): the whole-macro benches, the margin slices, the sense offset, the
model and the gate-level sequencer. The levels above the leaves (bit slice, row decoder, top) are
still SPICE with wire estimates; the assembled macro comes in the sixth release. Between accesses
the macro sits in a retention state (RET high): the bitlines and data lines float and the periphery
sits behind PMOS headers with clamped outputs. The macro, its sequencer and the user's logic share
one supply. The datasheet is doc/datasheet.md.

## Block diagram

```
  clk rst_n req we addr wdata          ready rvalid
        |                                   ^
  +-----v-----------------------------------+----+
  | revtencell_seq (rtl/, sg13g2_stdcell)        |
  +-----+-----------------+-------------+--------+
        | A5..A0          | D3..D0      | PCH_N WLE CSLE AE SAE RET
        v                 |             |
        A5 A4 A3 A2       |            WLE, RET
            |             |             |
    +-------v-------------+-------------v-+      PD0..15 (tails held on)
    | rowdec: 2 x predec (2-to-4, header) |-------------------------+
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
  | 4 x bitslice (word bit b = 0..3), headers under RET:                         |
  |   4 x colpre (PMOS precharge/equalize)   4 x coldrv (CSL = CSLE*S,           |
  |   colmux (4:1 transmission gates)            VSSL = AE*S*D, VSSR = AE*S*!D)  |
  |   wrdrv (cross-coupled, AE, PCH_N)        sa (StrongARM + output latch)      |
  +------------------------------------------------------------------------------+
        D3..D0 in               PCH_N AE CSLE SAE RET               Q3..Q0 out
```

The macro's top subcircuit is `revtencell` (spice/revtencell.spice), with ports VDD VSS A5..A0
D3..D0 Q3..Q0 PCH_N WLE CSLE AE SAE RET. The sequencer (rtl/revtencell_seq.sv) registers req, we,
addr and wdata with no gate ahead of them and runs an access in eight 5 ns slots of a 200 MHz clock,
starting at the edge after the one that takes the request:

| slot | idle | 0 | 1 | 2 | 3 | 4-7 |
|---|---|---|---|---|---|---|
| read | PCH_N = 1, RET = 1 | PCH_N = 0 | WLE | SAE | rvalid | PCH_N = 0 |
| write | PCH_N = 1, RET = 1 | PCH_N = 0 | AE | AE, WLE, CSLE | AE | PCH_N = 0 |

RET is 0 from slot 0 to slot 7 and through back-to-back accesses. ready is 1 in idle and in slot 6
and 0 in the cycle after every take, so back-to-back accesses take 40 ns. Address and data are held
from slot 0 through slot 7, and Q holds from SAE's rise until the next read, retention included.

## Results

Figures come from the whole sign-off run of `bash .ci/run` on a clean clone of commit 93247ca
(run "CI-10", 2026-12-26, 8 cores, empty HOME). The whole-macro rows simulate the extracted array
(Magic, capacitance only) inside the schematic periphery, and signoff labels them "on the
schematic" because the periphery is not drawn. The margin, offset and block rows simulate the
schematic cells, with 40 fixed-seed mismatch samples at each listed corner. Corners: tt 0.9 V
27 C, ss 0.9 V -40 C, ff 1.32 V 85 C, sf 0.9 V -40 C, fs 0.9 V 85 C. doc/results.md has every row
at every corner.

| row | limit | figure (worst) | where | netlist | status |
|---|---|---|---|---|---|
| patterns, bit errors and half-select upsets | 0 | 0 and 0 | every corner at 0.9 and 1.32 V, two retention intervals in each run | extracted array, sequencer through d_cosim | met |
| read access, WL rise to latched Q | <= 8 ns | 5.68 ns (the wake read 5.50 ns) | ss 0.9 V -40 C | extracted array | met |
| split at SAE; over the offset sigma (goal) | >= 0; >= 5 | 383 mV; 44.8 | ss 0.9 V 85 C; offset sigma at ff | extracted array, schematic sa | met |
| write time (the first write wakes from retention) | <= 4 ns | 1.24 ns | ss 0.9 V | extracted array | met |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean ff, worst sigma fs | schematic cell, real write path | met |
| write margin mean - 4 sigma (goal) | >= 80 mV | 103 mV | sf | schematic cell, real write path | met (the architecture's 120 mV budget is pending) |
| hold leakage, from the settled retention state | <= 5 nA/bit (budget 4.0, goal 2.5) | 3.82 nA/bit | ff 1.32 V 85 C | extracted array | met (the goal is pending) |
| macro power; own budget | <= 100 uW; <= 90 uW | 84.3 uW | tt 1.2 V 27 C | extracted array | met |
| model: read access error; march errors | <= 15%; 0 | 0.34%; 0 | every corner at 0.9 V | model against extracted array | met |
| own: model split, 50 mV time and beyond-slot errors | <= 15% | 13.0% (split, ss); 7.6% (50 mV time, fs); 5.0% (beyond the slot, ff) | | model against extracted array | met |
| sequencer bench failures; unknowns after reset | 0; 0 | 0; 0 | Icarus | RTL and model | met |
| sequencer setup; hold slack (flow) | >= 0 ns | 0.081; 0.287 ns | slow 1.08 V; fast 1.32 V, 5% derate | routed block | met |
| sequencer routing violations | 0 | 0 | | routed block | met |
| own: sequencer setup; hold slack at 0.9 V | >= 0.25 ns | 0.960; 0.291 ns | ss; ff 1.32 V | routed netlist, kit cell SPICE | met |
| own: PCH_N at 90% before WL at 10% | > 0 ns | 0.111 ns | ff 1.32 V | routed netlist, schematic rowdrv | met |
| stretch: patterns at 0.8 V | 0 | 0 errors, 0 upsets | ss 0.8 V -40 C | extracted array | met |
| stretch: sense offset sigma | <= 10 mV | 8.54 mV | ff | schematic sa | met |
| own: half-select mean - 4 sigma | >= 100 mV | 116 mV, no flip in 80 samples | worst mean fs, worst sigma ff | schematic cell, real write path | met |
| own: low bitline at the flip | <= 10 mV | 9.26 mV | sf, 40 samples | schematic cell, real write path | met |
| own: retention exit, rail shortfall at slot 1; held lines | <= 10 mV; <= 30 mV | 0.095 mV; 16.7 mV | ss; ff | schematic | met |
| own: precharge from 0 V within slot 0 | <= 5 ns | 3.53 ns | ss | schematic | met |
| own: block budgets | architecture | all met | every corner | schematic | met |
| array (signoff/array.toml): DRC, LVS, array hold leakage | 0, match, <= 5 nA/bit | 0, match, 3.93 nA/bit | ff 1.32 V 85 C | layout | SIGNOFF PASS |

Planted faults, all caught in CI-10: sa_set_reset_swapped (sa_q_value), rowdrv_wl_pmos_long
(blk_rowdrv_wle_wl at every corner), seq_csle_early (seq_bench_failures), coldrv_header_off (a
column driver's header left off: blk_ret_rail at every corner), and in the array's configuration
layout_bl_swap (LVS) and layout_taps_removed (the project's LU.b script).

CI-10 ended in SIGNOFF PASS for both configurations. The hold leakage row is met, so it left the
pending list. What signoff/pending still lists is the project's own: the write margin's 120 mV
budget, the 2.5 nA leakage goal, the 2-core CPU aim, a tool row and a listed test miss. An earlier
whole run of this release (CI-9, commit 36a1e9e) stopped at the model bench, whose column deck
lacked the bit slice's new RET input; every other figure of CI-9 equals CI-10's.

## CI time

CI wall time: 2,899 s (48 minutes) on 8 cores, 358 CPU-minutes (CI-10). Budget: under 60 minutes
on 8 cores (hard limit 120); aim for a 2-core machine: 200 CPU-minutes.

CI-10 took 2,899 s (48 minutes) on 8 cores and 358 CPU-minutes (user and system time of every
process that .ci/run started). The aim of 60 minutes on 8 cores is met. The aim of 200 CPU-minutes,
which a 2-core machine needs to stay under two hours, is not (signoff/pending: ci_time). The table
gives each bench's CPU-minutes in one whole run: the estimate made before this release changed or
added it (architecture, CPU section), and the time measured from CI-10's run folders (start of the
deck to its last output, one thread a run).

| bench | runs | estimate | measured |
|---|---|---|---|
| pattern | 11 | 169 in CI-6; at most 10% more with the retention intervals | 150.3 |
| sa_offset | 200 | unchanged | 34.5 |
| hsel | 80 | about 20 more for the three slices than in CI-6, with the write path and line loads | 30.5 |
| wm | 200 | (with hsel) | 29.6 |
| seq_gates | 5 | 5 (new) | 26.8 |
| model | 5 | about 20 (unchanged bench) | 21.3 |
| rsnm | 200 | (with hsel) | 20.9 |
| power | 1 | 15 in CI-6 (unchanged bench) | 15.9 |
| write | 5 | about 10 more with read, for the wake accesses | 12.1 |
| read | 2 | (with write) | 5.2 |
| leak | 1 | 2 (the settled retention state) | 3.7 |
| seq_flow | 1 | 1 | 0.9 |
| seq_bench | 1 | under 0.1 | 0.0 |
| block benches (blk_coldrv, blk_colpre, blk_predec, blk_ret, blk_rowdrv, blk_sa, blk_wrdrv) | 36 | blk_ret 0.1 (new) | 4.6 |
| sum of the run folders | 748 | | 356 |

seq_gates took five times its estimate: its 112 ns gate deck needs about 20,000 Newton iterations of
1,900 transistors at every corner. The three margin slices, now with the write path and the line
loads, took 81 CPU-minutes together; CI-6's run folders were not kept, so their growth against the
20 estimated is not measured. The pattern runs took 150 CPU-minutes against 169 in CI-6 although
each run is 5.5% longer, which we have not explained.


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

While designing, one bench at one corner:
`make && signoff sim signoff/revtencell.toml BENCH --corner tt`.
Outside CI: `make crossings` (corner crossings, writes doc/crossings.md) and `make plots RUN=...`
(the datasheet's plots and doc/results.md from the last whole sign-off run in build/signoff).

## Repository

| path | what |
|---|---|
| xschem/ | leaf cells (xschem): bitcell, rowtail, predec, rowdrv, colpre, colmux, wrdrv, coldrv, sa |
| spice/ | rowdec, bitslice, revtencell (hand-written); array.spice (generated by scripts/gen_array.py, transistors only) |
| layout/ | Magic scripts: array.tcl (bit cell, row tail, 16 x 16 array with its tails) and one a periphery leaf (predec, rowdrv, colpre, colmux, wrdrv, coldrv, sa), devices.tcl (the painted devices, ties and wires they share); rules.py (LU.b and wide-metal spacing on each GDS), plot.py and plot_leaves.py (layout plots) |
| rtl/ | revtencell_seq.sv, the access sequencer |
| model/ | revtencell_model.sv, the real-number model, and its march, read and wake testbenches |
| flow/ | the sequencer's OpenROAD flow: config.mk, SDC, seq_flow.py (runs the flow, reads its reports, and checks the committed routed netlist); routed/ (the routed netlist and its wire capacitance, generated by seq_flow.py --update) |
| benches/ | ngspice decks: pattern, read, write, leak, power (hand-written, each including its part generated by scripts/gen_benches.py in benches/generated/, with their .expect.json); cosim/ (the sequencer's d_cosim wrapper); seq/ (the sequencer's self-checking testbench and reset test); array_leak (generated by scripts/gen_array.py); rsnm, wm, hsel (+ slice.inc), sa_offset; blocks/ (one short bench per block, ret.sp for the retention path) |
| revmeas/ | measurement code run after the decks: pattern scorer, largest-square SNM, write margin, sense offset, model parameters, the gate-level sequencer's timing (gates.py), a write's energy split (energy.py), the command benches' run folder (runfolder.py) |
| scripts/ | deck and array generators, the model bench (model.py), the sequencer's gate-level bench (seq_gates.py), crossings, plots and the results table |
| tests/ | pytest tests of the measurement code, the benches' generators, the model, the sequencer bench and the flow's report reader; tests/cases/ inputs written here; tests/faults/ the layout fault patches (array and sa) |
| signoff/ | revtencell.toml (kind models), array.toml and periphery.toml (kind analog) with their locked limits copies, faults/ (circuit and logic fault patches), pending |
| crossings/ | the configuration of the corner crossings (outside CI) |
| doc/ | datasheet.md, results.md (every row at every corner, generated), design-notes.md (design notes and failures met, with cause and fix), design_review.rst (the review table), crossings.md, plots |
