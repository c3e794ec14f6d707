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

Figures come from the whole sign-off run of `bash .ci/run` on a clean clone of commit e87e415
(run "CI-12", 2026-12-26, 8 cores, empty HOME), with every leaf drawn and extracted (Magic,
capacitance only; colmux with wire resistance in its own configuration). signoff labels a row "on
the schematic" when any cell in its bench is a schematic one (the kit's buffers, or the bit cells of
the margin and block benches). The margin and offset rows take 40 fixed-seed mismatch samples at
each listed corner. Corners: tt 0.9 V 27 C, ss 0.9 V -40 C, ff 1.32 V 85 C, sf 0.9 V -40 C, fs 0.9 V
85 C. doc/results.md has every row at every corner, generated from CI-15 (below).

In CI-12 five of the eleven pattern runs (tt 0.9 V, sf 0.9 V, ss at 0.8, 0.9 and 1.32 V) stopped with
'timestep too small' at a background cell's floating Y node, so CI-12 ended in SIGNOFF FAIL for
signoff/revtencell.toml. The pattern deck now keeps the sign-off's reltol (commit d30f349); the pattern
rows below come from the six runs that CI-12 completed and from those five points rerun with the
fixed deck (`signoff sim signoff/revtencell.toml pattern --corner` tt, sf and ss, 2026-12-26, nine runs with
the 0.8 V row at each of those corners; 0 errors and 0 upsets in each, 21 to 24 CPU-minutes a run with
nine runs on eight cores). CI-15 (`bash .ci/run` as CI runs it, on a clean clone of commit 7aa0512,
2026-12-26, whose circuits and benches differ from CI-12's only in the pattern deck's tolerances and a
rewrite of layout/devices.tcl) ran all eleven pattern points whole: 0 bit errors and 0 upsets in
each, SIGNOFF PASS for the array, SIGNOFF OPEN for the periphery and the macro with only pending rows
open, and every row of doc/results.md that CI-12 measured has the same figure in CI-15.

| row | limit | figure (worst) | where | netlist | status |
|---|---|---|---|---|---|
| patterns, bit errors and half-select upsets | 0 | 0 and 0 | every corner at 0.9 and 1.32 V, two retention intervals in each run | extracted array and leaves, sequencer through d_cosim | met (six CI-12 runs, five reruns; all eleven in CI-15) |
| read access, WL rise to latched Q | <= 8 ns | 6.16 ns (SAE from a sg13g2_buf_4; longer from the routed sequencer's sg13g2_buf_1, see the datasheet, Timing) | ss 0.9 V -40 C | extracted array and leaves | met |
| split at SAE | >= 0 | 301 mV | ss 0.9 V 85 C | extracted array and leaves | met |
| split over the offset sigma (goal) | >= 5 | no figure (40 from the 199 decided samples) | one undecided strobe of 200 at ss | extracted sa | open (pending) |
| write time (the first write wakes from retention) | <= 4 ns | 1.31 ns | ss 0.9 V | extracted array and leaves | met |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean ff, worst sigma fs | schematic cell, extracted periphery | met |
| write margin mean - 4 sigma (goal) | >= 80 mV | 103 mV | sf | schematic cell, extracted periphery | met (the architecture's 120 mV budget is pending) |
| own: half-select mean - 4 sigma | >= 100 mV | 132 mV, no flip in 80 samples | worst mean fs, worst sigma ff | schematic cell, extracted periphery | met |
| own: low bitline at the flip | <= 10 mV | 8.70 mV | sf, 40 samples | schematic cell, extracted periphery | met |
| hold leakage, from the settled retention state | <= 5 nA/bit (budget 4.0, goal 2.5) | 3.95 nA/bit | ff 1.32 V 85 C | extracted array and leaves | met (the goal is pending) |
| macro power; own budget | <= 100 uW; <= 90 uW | 91.5 uW | tt 1.2 V 27 C | extracted array and leaves | met; budget missed (pending) |
| model: read access error; march errors | <= 15%; 0 | 1.37%; 0 | every corner at 0.9 V | model against extracted array and leaves | met |
| own: model split, 50 mV time and beyond-slot errors | <= 15% | 4.1%; 7.2%; 11.2% (all ff) | | model against extracted array and leaves | met |
| sequencer bench failures; unknowns after reset | 0; 0 | 0; 0 | Icarus | RTL and model | met |
| sequencer setup; hold slack (flow) | >= 0 ns | 0.081; 0.287 ns | slow 1.08 V; fast 1.32 V, 5% derate | routed block | met |
| sequencer routing violations | 0 | 0 | | routed block | met |
| own: sequencer setup; hold slack at 0.9 V | >= 0.25 ns | 0.949; 0.263 ns (each to 5 ps or better) | ss; ff 1.32 V | routed netlist, extracted leaves | met |
| own: PCH_N at 90% before WL at 10% | > 0 ns | 0.099 ns | ff 1.32 V | routed netlist, extracted leaves | met |
| own: SAE to Q (sa_delay) | <= 1.5 ns | 1.76 ns | ss 0.9 V -40 C | extracted sa | missed (pending) |
| own: retention exit, rail shortfall at slot 1; held lines | <= 10 mV; <= 30 mV | 0.064 mV; 16.5 mV | ss; ff | extracted leaves | met |
| own: precharge from 0 V within slot 0 | <= 5 ns | 3.58 ns | ss | extracted leaves | met |
| own: other block budgets | architecture | all met | every corner | extracted leaves | met |
| stretch: patterns at 0.8 V | 0 | 0 errors, 0 upsets | ss 0.8 V -40 C | extracted array and leaves | met (rerun) |
| stretch: sense offset sigma | <= 10 mV | 7.46 mV from the 199 decided samples (ff) | every corner | extracted sa | no figure (one undecided sample) |
| array (signoff/array.toml): DRC, LVS, array hold leakage | 0, match, <= 5 nA/bit | 0, match, 3.93 nA/bit | ff 1.32 V 85 C | layout | SIGNOFF PASS |
| periphery (signoff/periphery.toml): DRC, LVS, one row a leaf | 0, match, own rows | 0, match, 7 of 8 rows met (sa_delay 1.75 ns) | tt, ss, ff | layout | SIGNOFF OPEN |

Planted faults, all caught in CI-12: sa_set_reset_swapped (sa_q_value), rowdrv_wl_pmos_long
(blk_rowdrv_wle_wl at every corner), seq_csle_early (seq_bench_failures) and coldrv_header_off
(blk_ret_rail at every corner), each now the same slip in the leaf's schematic and its Magic script;
in the array's configuration layout_bl_swap (LVS) and layout_taps_removed (the project's LU.b
script); in the periphery's, layout_sa_inputs_crossed (LVS).

## CI time

CI wall time: 3,995 s (67 minutes) on 8 cores, 502 CPU-minutes (CI-15, every pattern run whole);
CI-12 took 3,251 s and 400 CPU-minutes with five pattern runs stopped early (see below). Budget: under
60 minutes on 8 cores (hard limit 120); aim for a 2-core machine: 200 CPU-minutes; the plan for this
release: at or under CI-10's 2,900 s and 360 CPU-minutes.

Before the leaves were keyed, one run of each bench class was timed with all seven leaves extracted
and again with the same leaves on their schematics, side by side on this machine (2026-12-26, user
and system time of `signoff sim`, which includes its own netlisting and extraction):

| bench class | schematic leaves (CPU-s) | extracted leaves (CPU-s) | ratio |
|---|---|---|---|
| pattern, two runs at ss 0.9 V | 1,637 | 1,874 | 1.14 |
| power, tt 1.2 V | 923 | 1,036 | 1.12 |
| model bench, tt | 225 | 286 | 1.27 |
| seq_gates, tt | 343 | 362 | 1.06 |
| wm, two samples at sf | 21.5 | 28.4 | 1.32 |
| sa_offset, two samples at tt | 22.8 | 29.4 | 1.29 |
| blk_sa, ss | 2.9 | 5.0 | 1.7 |

The table gives each bench's CPU-minutes in a whole run: CI-10's, the estimate for this release
(CI-10 times the ratio above; hsel and rsnm as wm, write, read, leak and the block benches 1.3), and
CI-12's, measured from its run folders (start of the deck to its last output, one thread a run).

| bench | runs | CI-10 | estimate | CI-12 |
|---|---|---|---|---|
| pattern | 11 | 150.3 | 172 | 123.9 (five runs stopped early) |
| sa_offset | 200 | 34.5 | 44.5 | 46.5 |
| hsel | 80 | 30.5 | 40 | 44.1 |
| wm | 200 | 29.6 | 39 | 41.4 |
| seq_gates | 5 | 26.8 | 29 (with the refining comb of D41) | 32 |
| model | 5 | 21.3 | 27 | 24 |
| rsnm | 200 | 20.9 | 27 | 31.7 |
| power | 1 | 15.9 | 17.8 | 18.4 |
| write | 5 | 12.1 | 15.7 | 15.4 |
| read | 2 | 5.2 | 6.8 | 7.6 |
| leak | 1 | 3.7 | 4.8 | 4.0 |
| seq_flow | 1 | 0.9 | 0.9 | under 1 |
| seq_bench | 1 | 0.0 | 0.0 | under 0.1 |
| block benches (revtencell) | 36 | 4.6 | 6 | 7.0 |
| periphery leaves' benches (periphery.toml, new) | 22 | | 6 | 12.3 |
| sum of the run folders | | 356 | 437 | 410 (about 520 with eleven whole pattern runs) |

CI-12 took 3,251 s and 400 CPU-minutes, over the plan's 2,900 s and 360 CPU-minutes, and five of
its pattern runs stopped early. The pattern deck now runs at the sign-off's reltol (1e-4) with trtol
14: to 340 ns at tt 0.9 V that took 244 CPU-s against 211 with reltol 3e-4 (+16%), and the nine reruns
of the stopped points took 21 to 24 CPU-minutes each, so a whole run is
estimated at about 520 CPU-minutes and 65 to 70 minutes on 8 cores. CI-15 measured 3,995 s and 502
CPU-minutes, under the 120-minute limit and over the 60-minute aim, the plan's 2,900 s and 360
CPU-minutes and the 2-core aim of 200 CPU-minutes. Its pattern run folders span 342.6 minutes for
the eleven runs, but the spans count time spent waiting for a core (all benches' spans sum to 608
minutes against the 502 CPU-minutes that .ci/run measured), so the table keeps CI-12's column and
the reruns' 21 to 24 CPU-minutes a pattern run. Nothing was bought back in this release;
signoff/pending: ci_time.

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
