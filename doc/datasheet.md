# RevTenCell datasheet (second-release draft)

256 bits as 64 words of 4 bits, four-way bit-interleaved; IHP SG13G2, sg13_lv devices; one supply
VDD = 0.9 to 1.32 V; -40 to 85 C. The array with its row tails is drawn (4,291 um2, bit cell 4.40 by
3.37 um, CI-2); the periphery is still a schematic. The whole-macro figures come from ngspice runs of the
extracted array inside the schematic periphery, the margins from the schematic cell with mismatch.
The release that closes the datasheet is the third.

## Interface

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.9 to 1.32 V |
| A5..A0 | in | word address: A5..A2 row, A1..A0 column (word bit b of column address c sits in physical column 4b + c) |
| D3..D0 | in | write data |
| Q3..Q0 | out | read data, held by an output latch from SAE's rise until the next read |
| PCH_N | in | bitline and data-line precharge, active low |
| WLE | in | word-line enable |
| CSLE | in | column write-select enable (CSL of the selected columns) |
| AE | in | write-driver and assist enable (raises VSSL or VSSR of the selected columns by the data) |
| SAE | in | sense-amplifier enable |

Timing: eight 5 ns slots an access, one access every 40 ns (README, slot table). Address and data
are held from slot 0 through slot 7.

## What changed from the published cell, and why

The cell is the published fully differential write-assist 10T cell ("A fully differential
write-assist 10T SRAM cell for wireless sensor networks", Microsystem Technologies, Section 2), with
its device names.

- **Supply.** The cell was published at 300 mV on a predictive 16 nm model. SG13G2's sg13_lv
  thresholds cannot reach that supply; the macro runs from 0.9 V (headline read access 8 ns or less
  at 0.9 V) to 1.32 V.
- **Column-interleaved assist lines.** The macro interleaves four words' bits, so VSSL and VSSR run
  down each column, and a column driver raises one of them from that bit's data and its column
  select. Half-selected columns keep both lines at ground. The assist is per bit, per column.
- **The row tail (D13).** The specification places the row tail "under the read stacks, sinking a
  whole row's read current". In the published cell the read stacks (MN5-MN7 and MN6-MN8) return
  through VSSL/VSSR, and the tail MN9 sits under the two inverter pull-downs. The macro keeps the
  published cell: with VSSL/VSSR on the columns, each column driver sinks its selected cell's read
  current, and the row tail carries the row's core current (hold leakage and the flip current of the
  four written cells). Every margin is still measured through the real tail and column drivers.
- **No standby mode (D12).** The tail gate PD is held at VDD by each row driver in every mode; a
  standby mode with its interlock is later work.
- **Sizes.** MP1/MP2 0.15/0.2 um (minimum width, a little long: weak, so that the write wins at
  sf -40 C, and better matched); MN5/MN6 0.4/0.13 um (strong); MN3/MN4 0.2/0.13 um, narrow because
  they carry the disturb current of column-half-selected cells; MN7/MN8 0.15/1 um, long so that in
  strong inversion they limit that disturb current (power), although on this kit a longer NMOS leaks
  more and draws gate current in hold; MN1/MN2 0.3/0.13 um. Reasons are beside each device in
  xschem/bitcell.sch, and the attempts behind them are in doc/design-notes.md.
- **Q after power-up.** The output latch has no reset, so Q is undefined until the first read.

## Figures

See the README's results table: every figure there names its corner, its source (schematic) and the
run that made it.
