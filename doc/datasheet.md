# RevTenCell datasheet

RevTenCell is a 256-bit SRAM macro on IHP SG13G2 with sg13_lv devices: 64 words of 4 bits,
four-way bit-interleaved, on a single supply of 0.9 to 1.32 V from -40 to 85 C. It is built on the
fully differential write-assist 10T cell (FDWA10T) for a wireless sensor-node chip, and reads in
8 ns or less at 0.9 V. Each column carries its own pair of assist lines (VSSL, VSSR), and a write
raises the one chosen by the bit's data in the selected column only.

The macro is driven by a small access sequencer in synthesisable SystemVerilog, which turns a
request into the eight 5 ns slots of an access. A real-number SystemVerilog model of the macro,
timed from block simulations at each corner, runs march tests and longer system simulations.

Every figure below names its netlist and the run that made it. "Extracted" means the drawn array,
extracted by Magic (capacitance only), inside the schematic periphery; "schematic" means the
xschem cells; "model" means the real-number model. CI-6 is the whole sign-off run of this release
(`bash .ci/run` on a clean clone of commit 6f8668e, 2026-12-25, see README).

## Macro pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.32 V |
| A5..A0 | in | word address: A5..A2 select the row, A1..A0 the column of each bit |
| D3..D0 | in | write data |
| Q3..Q0 | out | read data, held by an output latch from SAE's rise until the next read |
| PCH_N | in | bitline and data-line precharge, active low |
| WLE | in | word-line enable |
| CSLE | in | column-select enable for a write (CSL of the selected columns) |
| AE | in | write-driver and assist enable (raises VSSL or VSSR of the selected columns by the data) |
| SAE | in | sense-amplifier enable |

Bit b of column address c sits in physical column 4b + c, so the four bits of a word are four
columns apart. Every input is a gate input and can be driven from a 1.2 V logic supply (see the
sequencer).

## Access sequencer

| pin | direction | function |
|---|---|---|
| clk | in | 200 MHz, one slot a cycle |
| rst_n | in | asynchronous assertion, release through a two-register synchroniser |
| req, we | in | access request (we = 1 for a write), taken on a rising edge while ready = 1 |
| addr[5:0], wdata[3:0] | in | taken with req (wdata on writes only) |
| ready | out | 1 in idle and in slot 7 |
| rvalid | out | 1 in slot 3 of a read, when Q holds the read word |
| A[5:0], D[3:0] | out | registered address and data, held from slot 0 through slot 7 |
| PCH_N, WLE, CSLE, AE, SAE | out | registered controls by the slot table; idle and reset equal slots 4-7 |

The edge that takes a request starts slot 0. ready is 1 in slot 7, so back-to-back accesses take
exactly eight cycles (40 ns). A request given while ready = 0 is ignored and never queued. After
rst_n rises, ready is 0 for three rising edges and the first request is taken at the fourth.
Q is undefined until the first read, because the output latch has no reset.

The sequencer is 111 cells (24 registers) of sg13g2_stdcell, placed and routed by the kit's
OpenROAD flow in a 140 by 140 um block (the platform's power ring sets the 100 um core). The kit
gives the cells' timing at 1.08 to 1.32 V only, so the sequencer belongs on the chip's 1.2 V logic
supply, from which it drives the macro's gate inputs at 0.9 V. At a 5 ns clock with a 5% derate:

| figure | slow (1.08 V 125 C) | fast (1.32 V -40 C) |
|---|---|---|
| setup slack | 0.445 ns | 1.069 ns |
| hold slack | 0.120 ns | 0.103 ns |
| routing violations | 0 (one routed block) | |

The figures are the flow's own timing after its extraction of the routed block (bench seq_flow,
CI-6). Inputs from the user's registers may arrive up to 2 ns after the clock edge, ready and
rvalid leave 2 ns of the cycle to the user's logic, and every macro-side output reaches its pin
within 1.5 ns of the clock edge at the slow corner (50 fF assumed on each).

## Timing

| slot (5 ns) | 0 | 1 | 2 | 3 | 4-7 |
|---|---|---|---|---|---|
| read | PCH_N = 0 | WLE | SAE | rvalid | PCH_N = 0 |
| write | PCH_N = 0 | AE | AE, WLE, CSLE | AE | PCH_N = 0 |

Inside a write, AE raises the assist line and the write driver drives the bitlines a slot before
CSL and WL rise, and CSL and WL fall a slot before AE. Read access is the time from WL's 50% rise
to Q's 50% swing.

![A write, then a read, driven by the sequencer at tt 0.9 V](timing.png)

The timing diagram is taken from the pattern bench at tt 0.9 V 27 C (CI-6): the sequencer runs in
Icarus inside ngspice (d_cosim) and drives the extracted array and the schematic periphery
through kit buffers, each behind a 40 ps RC that rounds its bridge's ramp. It shows a write of
1111 to word 3 (row 0) and reads of words 0 (0000) and 1 (1111).

![Read of a 1 at ss 0.9 V -40 C, extracted array](read_ss.png)

The read waveform is from the read bench at ss 0.9 V -40 C (CI-6, extracted array), where the
split at SAE is 694 mV and read access 5.57 ns. The model bench's block runs at ss (extracted
column, schematic row driver and sense amplifier, model bench in CI-6) give WL 0.56 ns after
WLE, a data-line slope of 165 mV/ns (4.82 uA over 29.2 fF) and Q 1.13 ns after SAE.

## Operating conditions

| condition | range |
|---|---|
| VDD | 0.9 to 1.32 V |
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

Binding rows of the specification, worst over their corners (CI-6):

| row | limit | figure (worst) | where | netlist |
|---|---|---|---|---|
| patterns at the typical corner, bit errors | 0 | 0 | tt 0.9 V | extracted, driven by the sequencer |
| patterns, bit errors and half-select upsets | 0 | 0 and 0 | every corner at 0.9 and 1.32 V | extracted, driven by the sequencer |
| read access, WL rise to latched Q | <= 8 ns | 5.57 ns | ss 0.9 V -40 C (5.45 ns at 85 C) | extracted |
| split at SAE | >= 0 | 570 mV | ss 0.9 V 85 C | extracted |
| split over the sense-offset sigma (goal) | >= 5 | 68.0 | 570 mV over 8.38 mV | extracted, schematic sa |
| write time, WL/CSL to the node at 90% | <= 4 ns | 1.03 ns | ss 0.9 V | extracted |
| RSNM mean - 4 sigma (goal) | >= 120 mV | 303 mV | worst mean at ff, worst sigma at fs | schematic |
| write margin mean - 4 sigma (goal) | >= 80 mV | 105 mV | worst mean and sigma at sf | schematic |
| hold leakage | <= 5 nA a bit | **5.92 nA a bit (missed)** | ff 1.32 V 85 C | extracted |
| macro power, writes and reads alternating | <= 100 uW | 80.7 uW | tt 1.2 V 27 C | extracted |
| model against transistors, read access error | <= 15% | 0.24% | sf 0.9 V | model, extracted |
| model, march errors | 0 | 0 | every corner at 0.9 V | model |
| sequencer testbench failures | 0 | 0 (628 accesses, 330 reads scored) | Icarus | RTL |
| sequencer outputs unknown after reset | 0 | 0 (10 checks) | Icarus | RTL |
| sequencer setup and hold slack | >= 0 | 0.445 ns and 0.103 ns | slow and fast, 5% derate | routed block |
| sequencer routing violations | 0 | 0 | | routed block |

Stretch rows: patterns at ss 0.8 V -40 C give 0 errors and 0 upsets (extracted), and the sense
offset sigma is at most 8.38 mV (ff) against 10 mV (schematic). Every block budget of the
architecture is met at every corner (CI-6, schematic), for example WLE to WL 0.52 ns at ss against 1 ns
and SAE to Q 1.29 ns at ss against 1.5 ns.

The figure of every row at every corner is in doc/results.md, generated from the same run.

## Energy, leakage and area

| figure | value | condition | netlist, run |
|---|---|---|---|
| energy of a write, checkerboard | 3.67 pJ | tt 1.2 V 27 C, one 40 ns access | extracted, CI-6 |
| energy of a write into an all-opposite column | 5.54 pJ | the same; 4.06 pJ of it in the array | extracted, CI-6 |
| energy of a read | 0.93 pJ | the same; colpre 0.45 pJ, sa 0.30 pJ | extracted, CI-6 |
| power, writes and reads alternating every 40 ns | 80.7 uW | tt 1.2 V 27 C, writes into all-opposite columns | extracted, CI-6 |
| hold leakage | 5.92 nA a bit (1,514 nA in all) | ff 1.32 V 85 C | extracted, CI-6 |
| hold leakage of the array alone | 3.93 nA a bit | ff 1.32 V 85 C | extracted, CI-6 (array configuration) |
| bit cell | 4.40 by 3.37 um (14.83 um2) | drawn | layout |
| array with its 16 row tails | 4,291 um2 | drawn, signoff's bounding box | layout, CI-6 |
| sequencer | 2,126 um2 of cells in a 140 by 140 um block | placed and routed | OpenROAD, CI-6 |

The hold leakage splits into the array 676 nA, colpre with the cells' bitline leakage 311 nA,
coldrv 231 nA, the row decoder 172 nA, wrdrv 69 nA and sa 56 nA. The periphery is not drawn, so
the macro's area is that of the array plus an undrawn periphery.

![Corner of the drawn array with the row tails](array_corner.png)

## Margins

The margins are measured on the schematic cell in its real column and row (15 more cells on each,
colpre, coldrv and the row tail), with 40 fixed-seed mismatch samples at each corner and 0.9 V
(CI-6, schematic).

![Read static noise margin, 40 samples at each corner](rsnm.png)

![Write margin with the column assist, 40 samples at each corner](wm.png)

| figure | tt | ss | ff | sf | fs | goal of mean - 4 sigma |
|---|---|---|---|---|---|---|
| RSNM mean (mV) | 380.9 | 406.6 | 341.1 | 385.3 | 348.7 | 303 mV (limit 120) |
| RSNM sigma (mV) | 6.48 | 5.23 | 7.58 | 7.74 | 9.43 | |
| write margin mean (mV) | 272.6 | 193.9 | 344.9 | 177.4 | 359.2 | 105 mV (limit 80) |
| write margin sigma (mV) | 15.7 | 15.8 | 15.8 | 18.1 | 15.1 | |
| half-select margin mean (mV) | | | 288.3 | | 212.4 | 112 mV (project's own, 100) |
| half-select margin sigma (mV) | | | 25.1 | | 17.2 | |
| sense offset sigma (mV), stretch | 7.55 | 6.71 | 8.38 | 7.08 | 8.11 | limit 10 |

The goals take the worst mean less four times the worst sigma over the corners. The half-select
margin is the project's own row, at the two corners where the hold of a column-half-selected cell
is hardest, and no sample flipped when CSL rose after a read (80 samples). The sense offset is
measured on the schematic sense amplifier behind its column mux, 40 samples a corner.

## Model

The model (model/revtencell_model.sv) times an access from nine parameters that the command bench
`model` measures at each corner: WL rises T_WL after WLE, the read stack starts T_ON after WL 50%,
the low data line falls at I_READ / C_BL until V_KNEE, the sense amplifier returns the word T_SA
after SAE if the split is at least 50 mV (else X), and a write flips a cell once WL and CSL have both
been high for T_WRITE. Column-half-selected cells keep their data. The same command simulates the
extracted macro's read at that corner and compares.

| corner | read access, model / macro | split at SAE, model / macro | WL 50% to 50 mV split, model / macro | march errors |
|---|---|---|---|---|
| tt 27 C | 5.317 / 5.326 ns (0.17%) | 815.7 / 795.0 mV (2.6%) | 0.356 / 0.371 ns (4.1%) | 0 |
| ss -40 C | 5.571 / 5.573 ns (0.03%) | 706.3 / 694.1 mV (1.8%) | 0.463 / 0.483 ns (4.1%) | 0 |
| ff 85 C | 5.199 / 5.205 ns (0.11%) | 839.1 / 812.2 mV (3.3%) | 0.291 / 0.297 ns (1.9%) | 0 |
| sf -40 C | 5.333 / 5.346 ns (0.24%) | 820.1 / 795.1 mV (3.1%) | 0.368 / 0.381 ns (3.5%) | 0 |
| fs 85 C | 5.317 / 5.321 ns (0.08%) | 803.4 / 782.7 mV (2.6%) | 0.342 / 0.364 ns (6.0%) | 0 |

All at 0.9 V. These come from the model bench in CI-6. The macro side is the extracted array in the schematic periphery.

The model runs March C- and a checkerboard march over all 64 words through the sequencer with
each corner's parameters, with no error at any corner. Read access agrees closely because it is
mostly slot timing, so the split at SAE and the time to a 50 mV split are held to 15% as well.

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
- **No standby mode.** The tail gate PD is held at VDD by each row driver in every mode.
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
stability or start-up row applies. The sense amplifier is a clocked latch, reset by SAE = 0 in
every access.

## Open items

- Hold leakage is 5.92 nA a bit at ff 1.32 V 85 C (extracted, CI-6) against the limit of 5 nA,
  after three attempts (doc/design-notes.md). The remaining levers are the gate current of the long
  MN7/MN8 (1.2 nA a cell) and lines parked at VDD in hold, which need a standby mode.
- The periphery is schematic. Its wire loads are estimates, and the macro's area is not yet
  known.
- The macro is judged through its own benches and the model, and has no Liberty view.
