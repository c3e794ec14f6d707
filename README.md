# RevTenCell

RevTenCell is a 256-bit SRAM macro (64 words of 4 bits, four-way bit-interleaved) on IHP SG13G2 with
sg13_lv devices, built on the fully differential write-assist 10T cell (FDWA10T), for a wireless
sensor-node chip: one supply of 0.9 to 1.32 V, -40 to 85 C, read access 8 ns or less at 0.9 V. Its
write assist is column-interleaved and data-driven: each column has its own VSSL/VSSR pair, and the
column driver raises VSSL (data 1) or VSSR (data 0) of the selected column only, so a word such as
1010 is assisted bit by bit while half-selected columns keep both lines at ground.

This is the fourth release. Between accesses the macro sits in a retention state: the sequencer
holds RET high, the bitlines and data lines float, and the predecoders, the column drivers' logic,
the write drivers and the sense amplifiers sit behind PMOS headers with their outputs clamped, so
the hold leakage is 3.8 nA a bit at ff 1.32 V 85 C. The margin slices drive the bitlines through the
macro's own write path with the drawn array's line loads, and the routed sequencer is simulated at
gate level at 0.9 V, because the macro, the sequencer and the user's logic share one supply. The
array with its 16 row tails is drawn (one Magic Tcl script, kit DRC clean, LVS match), and the
whole-macro benches simulate its extraction inside the schematic periphery. The datasheet is
doc/datasheet.md.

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

Figures come from the whole sign-off run of `bash .ci/run` on a clean clone of commit @COMMIT@
(run "CI-9", 2026-12-25, 8 cores, empty HOME). The whole-macro rows simulate the extracted array
(Magic, capacitance only) inside the schematic periphery, and signoff labels them "on the
schematic" because the periphery is not drawn. The margin, offset and block rows simulate the
schematic cells, with 40 fixed-seed mismatch samples at each listed corner. Corners: tt 0.9 V
27 C, ss 0.9 V -40 C, ff 1.32 V 85 C, sf 0.9 V -40 C, fs 0.9 V 85 C. doc/results.md has every row
at every corner.

@RESULTS@

@CI@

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
| flow/ | the sequencer's OpenROAD flow: config.mk, SDC, seq_flow.py (runs the flow, reads its reports, and checks the committed routed netlist); routed/ (the routed netlist and its wire capacitance, generated by seq_flow.py --update) |
| benches/ | ngspice decks: pattern, read, write, leak, power (hand-written, each including its part generated by scripts/gen_benches.py in benches/generated/, with their .expect.json); cosim/ (the sequencer's d_cosim wrapper); seq/ (the sequencer's self-checking testbench and reset test); array_leak (generated by scripts/gen_array.py); rsnm, wm, hsel (+ slice.inc), sa_offset; blocks/ (one short bench per block, ret.sp for the retention path) |
| revmeas/ | measurement code run after the decks: pattern scorer, largest-square SNM, write margin, sense offset, model parameters, the gate-level sequencer's timing (gates.py) |
| scripts/ | deck and array generators, the model bench (model.py), the sequencer's gate-level bench (seq_gates.py), crossings, plots and the results table |
| tests/ | pytest tests of the measurement code, the benches' generators, the model, the sequencer bench and the flow's report reader; tests/cases/ inputs written here; tests/faults/ the layout fault patches |
| signoff/ | revtencell.toml (kind models) and array.toml (kind analog) with their locked limits copies, faults/ (circuit and logic fault patches), pending |
| crossings/ | the configuration of the corner crossings (outside CI) |
| doc/ | datasheet.md, results.md (every row at every corner, generated), design-notes.md (design notes and failures met, with cause and fix), design_review.rst (the review table), crossings.md, plots |
