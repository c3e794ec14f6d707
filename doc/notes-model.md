# Real-number model and its bench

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

## The model bench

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

## Results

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

## Design failures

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

## Planted fault rowdrv_wl_pmos_long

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
