# RevTenCell datasheet

RevTenCell is a 256-bit SRAM macro on IHP SG13G2 with sg13_lv devices: 64 words of 4 bits,
four-way bit-interleaved, on one supply of 0.9 to 1.32 V from -40 to 85 C. It is built on the
fully differential write-assist 10T cell (FDWA10T) for a wireless sensor-node chip, and reads in
8 ns or less at 0.9 V. Each column carries its own pair of assist lines (VSSL, VSSR), and a write
raises the one chosen by the bit's data in the selected column only.

The macro is driven by a small access sequencer in synthesisable SystemVerilog, which turns a
request into the eight 5 ns slots of an access and holds the macro in its retention state between
accesses. The macro, the sequencer and the user's logic share VDD. A real-number SystemVerilog model
of the macro, timed from block simulations at each corner, runs march tests and longer system
simulations.

Every figure below names its netlist and the run that made it. "Extracted" means the drawn array
and the drawn periphery leaves, extracted by Magic (capacitance only), with the levels above the
leaves in SPICE with wire estimates; "schematic" means the xschem cells; "model" means the
real-number model; "routed" means the sequencer's routed gate netlist simulated with the kit's
standard-cell SPICE. CI-12 is the whole sign-off run of this release (`bash .ci/run` on a clean
clone of commit e87e415, 2026-12-26, see README); its pattern bench stopped at five of its eleven
points, which were rerun with the fixed deck (README, Results). CI-15 is the same command, run as CI
runs it, on a clean clone of commit 7aa0512 (2026-12-26), whose circuits and benches differ from
CI-12's only in the pattern deck's tolerances and a rewrite of the Magic device library
(layout/devices.tcl); the sequencer's gate-level figures below are from it.

## Supply

The macro has one supply, VDD = 0.9 to 1.32 V. Its inputs drive PMOS gates directly (PCH_N, SAE,
CSLE, AE and the retention headers' RET), so a driver below VDD would leave the precharge and the
sense amplifier's reset devices weakly on, and Q swings from VSS to VDD. The sequencer and the
user's logic that drives req, addr and wdata and reads Q, ready and rvalid must therefore be on the
same VDD. Level shifters are not provided.

## Macro pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.32 V, shared with the sequencer and the user's logic |
| A5..A0 | in | word address: A5..A2 select the row, A1..A0 the column of each bit |
| D3..D0 | in | write data |
| Q3..Q0 | out | read data, held by an output latch from SAE's rise until the next read, retention included |
| PCH_N | in | bitline and data-line precharge, active low |
| WLE | in | word-line enable |
| CSLE | in | column-select enable for a write (CSL of the selected columns) |
| AE | in | write-driver and assist enable (raises VSSL or VSSR of the selected columns by the data) |
| SAE | in | sense-amplifier enable |
| RET | in | retention: 1 turns off the headers of the periphery and clamps its outputs; 0 in every access, falling with PCH_N at least the wake time (3.58 ns) before the first WLE, AE or CSLE rise |

Bit b of column address c sits in physical column 4b + c, so the four bits of a word are four
columns apart. Q is undefined until the first read, because the output latch has no reset.

Wake time: after retention, RET and PCH_N must both have fallen (50%) at least 3.58 ns before the
first WLE, AE or CSLE rise (50%). It is the longest of three block figures at their worst corner, ss
0.9 V -40 C: both bitlines of a column precharged from 0 V to VDD - 10 mV (blk_colpre t_wake_ns, 3.58
ns), every gated rail back at VDD - 10 mV (blk_ret t_rail_ns, 2.56 ns) and the selected predecoder
output at 90% (blk_ret t_select_ns, 1.67 ns), all on the drawn leaves' extraction (runs of
2026-12-26, `signoff sim signoff/revtencell.toml blk_colpre blk_ret` at tt, ss, ff, sf and fs, fifth
release).

| corner | bitlines from 0 V (blk_colpre) | gated rails (blk_ret) | selected S (blk_ret) |
|---|---|---|---|
| tt 0.9 V 27 C | 2.49 ns | 2.15 ns | 1.11 ns |
| ss 0.9 V -40 C | 3.58 ns | 2.56 ns | 1.67 ns |
| ff 1.32 V 85 C | 1.03 ns | 1.13 ns | 0.43 ns |
| sf 0.9 V -40 C | 2.19 ns | 1.75 ns | 1.06 ns |
| fs 0.9 V 85 C | 2.76 ns | 2.44 ns | 1.28 ns |

The sequencer leaves a whole slot (5 ns). An enable sooner than the wake time is outside the
datasheet: coldrv's keepers let go of VSSL and VSSR while their rail returns, the predecoders are
not up and the bitlines are still low. The model gives X for it (see Model).

## Access sequencer

| pin | direction | function |
|---|---|---|
| clk | in | 200 MHz, one slot a cycle |
| rst_n | in | asynchronous assertion, release through a two-register synchroniser |
| req, we | in | access request (we = 1 for a write), taken at a rising edge where req = 1 and ready = 1 |
| addr[5:0], wdata[3:0] | in | taken with req (wdata on writes only) |
| ready | out | 1 in idle and in slot 6, 0 in the cycle after every take |
| rvalid | out | 1 in slot 3 of a read, when Q holds the read word |
| A[5:0], D[3:0] | out | registered address and data, held from slot 0 through slot 7 |
| PCH_N, WLE, CSLE, AE, SAE | out | registered controls by the slot table; PCH_N = 1 in idle and reset |
| RET | out | 1 in idle and reset, 0 from slot 0 to slot 7 and through back-to-back accesses |

req, we, addr and wdata go straight into registers, and slot 0 starts at the edge after the one
that takes the request. ready is 1 in slot 6, so back-to-back accesses take exactly eight cycles
(40 ns), and a request held high is taken again every eight cycles. A request given while ready = 0
is ignored and never queued. After rst_n rises, ready first rises at the third edge and the first
request can be taken at the fourth. An unknown req, or an unknown we with req = 1, at an edge where
ready = 1 makes the sequencer's state unknown in RTL simulation.

At 0.9 V the kit gives no standard-cell timing, so the routed sequencer is simulated at gate level
(bench seq_gates: the routed netlist with the flow's wire capacitance, the kit's cell SPICE and the
macro's measured input charge) at every corner's own supply. The interface it holds (seq_gates in
CI-15, routed netlist, extracted leaves):

| figure | value |
|---|---|
| input window | req, we, addr and wdata stable from 2.5 ns after a rising edge of clk until 0.1 ns after the next |
| setup and hold slack in that window | at least 0.949 ns setup (ss) and 0.263 ns hold (ff 1.32 V), against 0.25 ns, each to 5 ps or better |
| clock to the macro's pins | at most 2.16 ns (ss, 0.53 ns at ff 1.32 V) |
| clock to ready and rvalid (10 fF) | at most 2.42 ns (ss, ready) |
| PCH_N at 90% at the precharge gates before WL at 10% | at least 0.099 ns (ff 1.32 V), 0.54 ns at ss |

Each register's setup requirement is the last offset of data before the clock that it still takes
within 10% of its clock-to-Q, and its hold requirement the first offset after the clock that no longer
upsets it: a comb of 40 ps steps, refined inside the boundary to 5 ps or better, so each slack is
pessimistic by at most its resolution. Setup and hold slack at every corner (seq_gates in CI-15,
routed netlist, extracted leaves):

| corner | setup slack (resolution) | hold slack (resolution) |
|---|---|---|
| tt 0.9 V 27 C | 1.256 ns (4.4 ps) | 0.755 ns (3.9 ps) |
| ss 0.9 V -40 C | 0.949 ns (3.2 ps) | 0.985 ns (2.6 ps) |
| ff 1.32 V 85 C | 1.910 ns (4.3 ps) | 0.263 ns (3.9 ps) |
| sf 0.9 V -40 C | 1.293 ns (4.8 ps) | 0.805 ns (1.4 ps) |
| fs 0.9 V 85 C | 1.196 ns (2.9 ps) | 0.745 ns (4.5 ps) |

The hold slack at ff 1.32 V is 12.5 ps above the 0.25 ns row. On the schematic leaves (run of
2026-12-26 on commit 677bb33) the clock to the macro's pins was 1.95 ns at ss and PCH_N led WL by
0.111 ns at ff.

The sequencer is 192 cells of sg13g2_stdcell, placed and routed by the kit's OpenROAD flow in a 140
by 140 um block (the platform's power ring sets the 100 um core). The flow times it at the kit's
slow (1.08 V 125 C) and fast (1.32 V -40 C) corners with a 5% derate, each macro pin loaded by its
measured input charge: setup slack 0.081 ns at the slow corner (the PCH_N path, whose pin is held to
1.0 ns so that a sg13g2_buf_8 drives it), hold slack 0.287 ns at the fast corner, no routing
violation, 3,825 um2 of cells (bench seq_flow, CI-12; the pin loads are the fourth release's measured
charges, see Open items).

## Timing

| slot (5 ns) | idle | 0 | 1 | 2 | 3 | 4-7 |
|---|---|---|---|---|---|---|
| read | PCH_N = 1, RET = 1 | PCH_N = 0 | WLE | SAE | rvalid | PCH_N = 0 |
| write | PCH_N = 1, RET = 1 | PCH_N = 0 | AE | AE, WLE, CSLE | AE | PCH_N = 0 |

Inside a write, AE raises the assist line and the write driver drives the bitlines a slot before
CSL and WL rise, and CSL and WL fall a slot before AE. Read access is the time from WL's 50% rise
to Q's 50% swing. The read-access figures are taken with SAE, WLE, CSLE and AE each driven by a
sg13g2_buf_4 and each Q loading one sg13g2_inv_1. The routed sequencer drives these pins through
sg13g2_buf_1, whose slower SAE edge makes SAE to Q and read access longer. Read access with it has
not been measured.

![A write, then a read, driven by the sequencer at tt 0.9 V](timing.png)

The timing diagram is taken from the pattern bench at tt 0.9 V 27 C (the rerun of CI-12's point with
the fixed deck, README): the sequencer runs in Icarus inside ngspice (d_cosim) and drives the
extracted array and leaves through
kit buffers, each behind a 40 ps RC that rounds its bridge's ramp. It shows a write of 1111 to word
3 (row 0), the 40 ns retention interval that follows (PCH_N high, every enable low), and reads of
words 0 (0000) and 1 (1111).

![Read of a 1 at ss 0.9 V -40 C, extracted array and leaves](read_ss.png)

The read waveform is from the read bench at ss 0.9 V -40 C (CI-12, extracted array and leaves). The
split at SAE is 350 mV there (301 mV at 85 C, the worst) and read access 6.16 ns (SAE from a
sg13g2_buf_4, see Timing). The wake read, the first access after retention, takes 5.85 ns.

## Retention and wake

Idle is the retention state. With PCH_N = 1 the bitlines and the data lines float and settle (at ff
1.32 V 85 C near 38 mV on the bitlines and 49 mV on DL/DLB, leak bench, extracted, CI-12), which
stops the cells' bitline leakage. With RET = 1 the predecoders, the column drivers' logic, the write
drivers and the sense amplifiers lose their supply through long-channel PMOS headers, and their
outputs are clamped: the predecoders' outputs low (no row or column selected), CSL low, VSSL and
VSSR held at ground by keepers, the write drivers' pull-downs off, and the sense amplifier's SET and
RST low. The row drivers, the S_N inverters, the precharge and the output latch stay on VDD, so WL
stays low, the column mux stays off and Q holds.

Slot 0 of every access (RET = 0, PCH_N = 0) restores the gated rails and precharges the bitlines
from their settled level before WLE or AE rises in slot 1. The retention path's block bench
(blk_ret, extracted leaves, CI-12) holds every gated rail within 0.1 mV of VDD when slot 1 starts
and every clamped line within 17 mV (ff) of ground through entry and exit, and the precharge brings
both bitlines of a column from 0 V to VDD - 10 mV in at most 3.58 ns (colpre bench, ss 0.9 V -40 C,
extracted leaves, CI-12). The read and write benches start from the settled retention state, so
their first access is a wake access, and it counts in read access and write time: the wake read
takes 5.85 ns at ss 0.9 V -40 C (5.72 ns at 85 C), and the write time with the wake write included
is 1.31 ns at ss (extracted, CI-12).

| figure | value | condition | netlist, run |
|---|---|---|---|
| hold leakage | 3.95 nA a bit (1,011 nA in all) | ff 1.32 V 85 C, settled retention state, every bit checked | extracted, CI-12 |
| of which | array 676 nA, column drivers 85, row drivers 83, colpre with the cells' bitline leakage 65, sa 58, wrdrv 20, predecoders 13, S_N inverters 12 (the headers' own off current counted in their blocks) | the same | extracted, CI-12 |
| hold leakage of the array alone | 3.93 nA a bit (bitlines held at VDD, as the array configuration specifies) | ff 1.32 V 85 C, array configuration | extracted, CI-12 |

The array's own core current is most of what remains. An access that follows another back to back
never enters retention, so the power row (writes and reads alternating) does not include it.

## Operating conditions

| condition | range |
|---|---|
| VDD | 0.9 to 1.32 V, one supply for the macro, the sequencer and the user's logic |
| temperature | -40 to 85 C |
| process corners | tt, ss, ff, sf, fs (sg13_lv), with worst- and best-case passives at ss and ff |
| clock | 200 MHz, one access every 40 ns |

| corner | process | VDD | temperature |
|---|---|---|---|
| tt | tt | 0.9 V | 27 C |
| ss | ss, wcs passives | 0.9 V | -40 C |
| ff | ff, bcs passives | 1.32 V | 85 C |
| sf | sf | 0.9 V | -40 C |
| fs | fs | 0.9 V | 85 C |

Rows that name their own supply or temperature run there at each of their corners.

## Results

Binding rows of the specification, worst over their corners (CI-12, pattern rows as stated):

| row | limit | figure (worst) | where | netlist |
|---|---|---|---|---|
| patterns, bit errors and half-select upsets | 0 | 0 and 0 | every corner at 0.9 and 1.32 V, with retention intervals | extracted, driven by the sequencer |
| read access, WL rise to latched Q | <= 8 ns | 6.16 ns (SAE from a sg13g2_buf_4; longer from the routed sequencer's sg13g2_buf_1, see Timing) | ss 0.9 V -40 C (6.00 ns at 85 C) | extracted |
| split at SAE | >= 0 | 301 mV | ss 0.9 V 85 C | extracted |
| split over the sense-offset sigma (goal) | >= 5 | no figure; 40 from the 199 decided samples | 301 mV over 7.46 mV | extracted |
| write time, WL/CSL to the node at 90% | <= 4 ns | 1.31 ns | ss 0.9 V | extracted |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean at ff, worst sigma at fs | schematic cell, extracted periphery |
| write margin mean - 4 sigma (goal) | >= 80 mV | 103 mV | worst mean and sigma at sf | schematic cell, extracted periphery |
| hold leakage | <= 5 nA a bit | 3.95 nA a bit | ff 1.32 V 85 C, retention | extracted |
| macro power, writes and reads alternating | <= 100 uW | 91.5 uW | tt 1.2 V 27 C | extracted |
| model against transistors, read access error | <= 15% | 1.37% | every corner at 0.9 V | model, extracted |
| model, march errors | 0 | 0 | every corner at 0.9 V | model |
| sequencer testbench failures | 0 | 0 | Icarus | RTL |
| sequencer outputs unknown after reset | 0 | 0 | Icarus | RTL |
| sequencer setup and hold slack | >= 0 | 0.081 ns and 0.287 ns | slow and fast, 5% derate | routed block |
| sequencer routing violations | 0 | 0 | | routed block |

The sense offset (stretch) has no figure in CI-12: at one strobe of one sample at ss the drawn
sense amplifier, with its input within a strobe's step of its offset, left Q at 0.699 V at the end
of its 5 ns slot, and the offset bench voids such a sample. The 199 samples that decided give
sigmas of 6.27 to 7.46 mV (ff) and mean offsets of 3.8 to 5.9 mV (extracted sa, CI-12). The
stretch patterns at ss 0.8 V -40 C give 0 errors and 0 upsets (rerun with the fixed deck). The
smallest storage-node difference of the cells not being accessed, over the simulator's own time
points, is 735 mV at fs 0.9 V (CI-12) and 712 mV at ss 0.8 V -40 C (rerun). The architecture's block budgets are met at every
corner (CI-12, extracted leaves) except SAE to Q, 1.76 ns at ss against 1.5 ns; WLE to WL is 0.53 ns
at ss against 1 ns.

The figure of every row at every corner is in doc/results.md, generated from CI-15; every row that
CI-12 measured has the same figure there, and CI-15 adds the eleven pattern runs.

## Energy, leakage and area

| figure | value | condition | netlist, run |
|---|---|---|---|
| energy of a write, checkerboard | 4.16 pJ | tt 1.2 V 27 C, one 40 ns access; 2.05 pJ of it in half-selected cells | extracted, CI-12 |
| energy of a write into an all-opposite column | 6.05 pJ | the same; 3.98 pJ in the array, 3.93 pJ of it in half-selected cells, 0.05 pJ in the written ones | extracted, CI-12 |
| energy of a read | 1.29 pJ | the same; colpre 0.54 pJ, sa 0.55 pJ | extracted, CI-12 |
| power, writes and reads alternating every 40 ns | 91.5 uW | tt 1.2 V 27 C, writes into all-opposite columns | extracted, CI-12 |
| hold leakage in retention | 3.95 nA a bit | ff 1.32 V 85 C | extracted, CI-12 |
| bit cell | 4.40 by 3.37 um (14.83 um2) | drawn | layout |
| array with its 16 row tails | 4,291 um2 | drawn, signoff's bounding box | layout, CI-12 |
| sequencer | 3,825 um2 of cells in a 140 by 140 um block | placed and routed | OpenROAD, CI-12 |

![Corner of the drawn array with the row tails](array_corner.png)

The periphery leaves are drawn one Magic Tcl script each and signed off in signoff/periphery.toml
(kit DRC clean, LVS matched, each leaf's block figure on its extraction). The macro is not assembled
yet, so its area is the sum of its leaves plus the wiring of the sixth release's assembly.

| leaf | copies | drawn size (um) | pitch |
|---|---|---|---|
| predec | 3 | 28.1 by 3.87 | free |
| rowdrv | 16 | 8.20 by 3.37 | one cell row; two rows mirrored share a rail |
| colpre | 16 | 4.40 by 2.30 | one column |
| coldrv | 16 | 4.40 by 27.9 | one column |
| colmux | 4 | 17.6 by 9.00 | one bitslice of four columns |
| wrdrv | 4 | 17.6 by 9.90 | one bitslice |
| sa | 4 | 17.6 by 30.7 | one bitslice |

The sense amplifier's input pair is drawn common-centroid (ABBAABBA, dummy poly at both ends) and
its latch NMOS as mirrored islands in ABBA order; the write driver, column mux and column driver
are drawn as mirror images across BL and BLB (or VSSL and VSSR).

![Row-decoder leaves: the predecoder and two row drivers mirrored about a shared rail](layout_rowdec.png)

![One bitslice's leaves as a column stacks them: sa, wrdrv, colmux, four coldrv and four colpre](layout_bitslice.png)

## Margins

The margins are measured on the schematic cell in its real column and row: 15 more cells on each,
colpre, coldrv, the row tail, and the write path of the macro (the column's colmux and wrdrv,
driven from D, AE, S and PCH_N), with the drawn array's wiring on every line; the periphery leaves
are their extractions. Each corner has 40 fixed-seed mismatch samples at 0.9 V (CI-12, schematic
cell, extracted periphery leaves).

![Read static noise margin, 40 samples at each corner](rsnm.png)

![Write margin with the column assist, 40 samples at each corner](wm.png)

| figure | tt | ss | ff | sf | fs | goal of mean - 4 sigma |
|---|---|---|---|---|---|---|
| RSNM mean (mV) | 381.3 | 406.7 | 340.4 | 385.4 | 349.0 | 303 mV (limit 120) |
| RSNM sigma (mV) | 6.43 | 5.23 | 7.64 | 7.70 | 9.36 | |
| write margin mean (mV) | 271.1 | 192.7 | 343.0 | 175.8 | 357.8 | 103 mV (limit 80) |
| write margin sigma (mV) | 15.8 | 15.9 | 15.9 | 18.2 | 15.1 | |
| low bitline at the flip, worst sample (mV) | | | | 8.70 | | limit 10 (project's own) |
| half-select margin mean (mV) | | | 284.8 | | 203.5 | 132 mV (project's own, 100) |
| half-select margin sigma (mV) | | | 17.8 | | 16.7 | |
| sense offset sigma (mV), stretch, decided samples | 6.65 | 6.27 (39) | 7.46 | 6.41 | 7.10 | limit 10 |

The goals take the worst mean less four times the worst sigma over the corners. The write margin
meets the specification's 80 mV but not the architecture's own budget of 120 mV, which it also
missed with buffer-driven bitlines. The low bitline at the flip shows that the write path costs
only a few millivolts of it (row wm_bl_low, at most 10 mV at sf). The half-select margin is the
project's own row, at the two corners where the hold of a column-half-selected cell is hardest. The
sense offset is measured on the extracted sense amplifier behind its extracted column mux; its mean
is 3.8 to 5.9 mV at every corner, which the drawing's XP/XN wiring (5.8 against 4.8 fF) would
explain, and one sample of the 40 at ss left an undecided strobe (see Results).

## Model

The model (model/revtencell_model.sv) times an access from eleven parameters that the command bench
`model` measures at each corner: WL rises T_WL after WLE, the read stack starts T_ON after WL 50%,
the low data line falls at I_EARLY / C_EARLY up to a 50 mV split and at I_READ / C_BL from there
until V_KNEE, the sense amplifier (timed with the macro's SAE load, driven by a sg13g2_buf_4)
returns the word T_SA after SAE if the split is at least 50 mV (else X), and a write flips a cell
once WL and CSL have both been high for T_WRITE. Column-half-selected cells keep their data. In retention (RET = 1) the
cells and Q hold, and a sense or a write gives X. After retention an access whose WLE (read) or AE,
WLE or CSLE (write) rises sooner than the wake time T_WAKE = 3.58 ns after RET falls, or whose
bitlines had less than T_WAKE of precharge after retention, gives X (model/wake_tb.sv). The same command simulates the extracted macro's
read at that corner and compares.

| corner | read access, model / macro | split at SAE, model / macro | WL 50% to 50 mV split, model / macro | beyond the slot, error | march errors |
|---|---|---|---|---|---|
| tt 27 C | 5.667 / 5.734 ns (1.17%) | 552.3 / 555.3 mV (0.53%) | 0.528 / 0.560 ns (5.7%) | 9.1% | 0 |
| ss -40 C | 6.078 / 6.162 ns (1.37%) | 346.2 / 352.1 mV (1.7%) | 0.698 / 0.722 ns (3.4%) | 7.3% | 0 |
| ff 85 C | 5.440 / 5.495 ns (1.01%) | 641.1 / 615.9 mV (4.1%) | 0.439 / 0.473 ns (7.2%) | 11.2% | 0 |
| sf -40 C | 5.676 / 5.748 ns (1.25%) | 518.6 / 517.9 mV (0.13%) | 0.546 / 0.570 ns (4.3%) | 9.6% | 0 |
| fs 85 C | 5.667 / 5.742 ns (1.31%) | 558.4 / 560.2 mV (0.32%) | 0.523 / 0.557 ns (6.2%) | 10.2% | 0 |

All at 0.9 V, from the model bench in CI-12. The macro side is the extracted array and leaves. The
model runs March C- and a checkerboard march over all 64 words through the
sequencer with each corner's parameters, through two retention intervals in which Q must hold.
Read access agrees closely because it is mostly slot timing, so the part of the read beyond the
5 ns slot, the split at SAE and the time to a 50 mV split are held to 15% as well.

## What changed from the published cell, and why

The cell is the published fully differential write-assist 10T cell ("A fully differential
write-assist 10T SRAM cell for wireless sensor networks", Microsystem Technologies, Section 2),
with its device names.

- **Supply.** The cell was published at 300 mV on a predictive 16 nm model. The thresholds of
  sg13_lv cannot reach that supply, so the macro runs from 0.9 to 1.32 V.
- **Column-interleaved assist lines.** Four words' bits are interleaved, so VSSL and VSSR run down
  each column and the column driver raises one of them from that bit's data and its column select.
  Half-selected columns keep both lines at ground.
- **The row tail.** We keep the published cell, whose read stacks (MN5-MN7, MN6-MN8) return
  through VSSL/VSSR and whose tail MN9 sits under the two inverter pull-downs. The column drivers
  therefore sink the read current, and the row tail carries the row's hold current and the flip
  current of the four written cells. Every margin is measured through the real tail and column
  drivers.
- **Hold.** The published cell parks VSSL and VSSR at VDD in hold. Here the lines stay at ground in
  retention, because the column drivers' 16 um line pull-downs would leak more at full drain
  voltage than the cells save. The retention state floats the bitlines and gates the periphery
  instead, and the tail gate PD stays at VDD in every mode.
- **Sizes.** MP1/MP2 0.15/0.2 um are weak, so that the write wins at sf -40 C. MN5/MN6 0.4/0.13 um
  are strong. MN3/MN4 0.2/0.13 um are narrow because they carry the disturb current of
  column-half-selected cells. MN7/MN8 0.15/1 um are long so that they limit that disturb current,
  although on this kit a longer NMOS leaks more and draws gate current in hold. MN1/MN2 are
  0.3/0.13 um. The reasons are beside each device in xschem/bitcell.sch, and the attempts behind
  them are in doc/design-notes.md.
- **Output latch.** Q is held by a latch after the StrongARM stage, from SAE's rise until the next
  read.

## Stability and start-up

The macro contains no feedback amplifier, bias generator or other self-biased block, so no
stability or start-up row applies. The retention headers are switches driven by RET, and the tail
source bias that would need a clamp with a start-up row is not built. The sense amplifier is a
clocked latch, reset by SAE = 0 in every access.

## Open items

- The sense amplifier's SAE to Q is 1.76 ns at ss 0.9 V -40 C on its drawing, against the 1.5 ns
  block budget (1.24 ns on the schematic); read access still meets 8 ns (6.16 ns, extracted,
  CI-12, SAE from a sg13g2_buf_4; longer from the routed sequencer's sg13g2_buf_1, see Timing).
  Near its offset it can leave Q undecided at the end of a slot, which voided one offset sample of
  200 in CI-12.
- Power is 91.5 uW at tt 1.2 V (extracted, CI-12): the specification's 100 uW is met, the
  architecture's 90 uW budget is not. The pulsed CSL that would cut the half-selected cells' share
  of a write is not built.
- The retention goal of 2.5 nA a bit is not met: 3.95 nA a bit (1,011 nA in all) at ff 1.32 V 85 C
  (extracted, CI-12). The array's core current is most of the rest, and only a tail source bias
  under RET would reach it.
- The write margin, 103 mV (schematic cell, extracted periphery, CI-12), misses the architecture's
  120 mV budget (the specification's 80 mV is met).
- The macro is not assembled: the levels above the leaves are SPICE with wire estimates where no
  leaf draws the line (SAE across a slice, PA and PB down the row decoder), and the macro's area is
  the leaves' sum until the sixth release.
- The macro is judged through its own benches and the model, and has no Liberty view.
