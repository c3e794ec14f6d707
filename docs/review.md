# Design review table (findings D1-D13 of the architecture's review)

One row for each finding: the test or run that answers it, and its status in this release. Status
words: **met** (the run was made and holds), **open** (the run was made and misses, figure given),
**not yet built**. Figures name the run that made them; all are schematic simulations (nothing is
drawn). CI-1 is the whole sign-off run recorded in the README's results table.

| id | finding | test or run in the project | status |
|---|---|---|---|
| D1 | Half-select under mismatch never measured; wm could reward breaking it | bench hsel (butterfly under CSL = 1, WL = 0, assist on, opposite data, plus a 5 ns transient), own rows hsel_mean / hsel_sigma / hsel_flips at fs and ff, 40 samples, goal mean - 4 sigma >= 100 mV; wm fails a sample that flips before WL leaves ground (revmeas.wm, tests/test_wm.py) | met: mean - 4 sigma 132 mV (CI-1), hsel_flips 0 in all 80 samples |
| D2 | Charge sharing from floating Y nodes when CSL rises; AE/CSL order | slot order in every whole-macro bench (AE and data a slot before CSL/WL; CSL/WL fall a slot before AE); hsel transient from preconditioned Y nodes (a read first); pattern reads one word of each pattern row before writing | met: hsel_flips 0 after a preconditioning read (fs, ff); patterns 0 upsets at every corner (CI-1) |
| D3 | Power left out the disturb current of column-half-selected cells | power bench: power_cb_uw (checkerboard background) and power_opp_uw (writes into all-opposite columns); power_uw is the larger | met against the limit: 98.4 uW all-opposite, 65.4 uW checkerboard (tt 1.2 V, CI-1); the 50 uW budget is open |
| D4 | CI run time did not add up | pattern bench of 36 accesses; wall time of one tt pattern run and of the whole CI run recorded in the README | recorded: tt pattern 1,208 s on one thread; whole CI 2,990 s on 8 cores (CI-1) |
| D5 | Hold leakage with VSSL/VSSR grounded may miss 5 nA a bit | leak bench at ff 1.32 V 85 C, per-device parts of two cells, array/periphery estimate, all 256 bits checked at the end (hold_upsets) | open: 6.54 nA a bit at ff (CI-1), parts recorded in the README; pending |
| D6 | Write margin by bitline sweep has a hard ceiling and misses the assist | wm by word-line sweep with the assist on; nominal wm at sf -40 C recorded | met: nominal wm at sf 206.5 mV; 40-sample goal 140 mV (CI-1) |
| D7 | Column ground and row tail budgeted for the wrong currents | blk_coldrv (written cell + 15 opposite cells, line rise <= 30 mV at every corner incl. ff 1.32 V); wm and hsel slices with an all-opposite column; write bench prints line_rise_mv and vt_rise_mv | met: line rise 14.3 mV worst (ff, blk_coldrv); write bench line 5.1 mV, VT 4.4 mV (ff, CI-1) |
| D8 | Write driver had no precharge control | wrdrv ports D, AE, PCH_N (DL/DLB precharged and equalized); pattern: a read of column 0 follows the write of column 3 of the same bits | met: patterns 0 bit errors at every corner (CI-1) |
| D9 | Pattern bench could not see what it claims | revmeas.pattern compares all 256 cells before the first access and after every access; physical checkerboard (r + p) mod 2; background rows read first; tests/test_pattern.py | met: scorer and its tests (tests/test_pattern.py); patterns clean at every corner |
| D10 | A measurement that finds nothing could pass | complement read before each timed read; split signed by the expected data; a missing crossing fails the run (ngspice failed measure that others rest on); vanished lobe gives 0 (revmeas.snm); offset ramp both ways (revmeas.offset); each with tests | met: tests of each measurement (tests/test_*.py); failed measures void the run |
| D11 | Initial state never checked | revmeas.pattern refuses a run whose map before the first access differs from the .ic map, or whose operating point fell back to a transient one, or whose analysis stopped early; the same scorer checks the read, write, leak and power benches | met: every whole-macro run passed the initial-map check (CI-1) |
| D12 | Tail-enable port had no interlock | no tail-enable port: rowdrv holds PD at VDD with a tie-high; blk_rowdrv prints pd_droop_mv in every slot | met: PD droop at most 0.50 mV (ff, blk_rowdrv, CI-1) |
| D13 | The specification's tail "under the read stacks" does not match the published cell | the published cell is kept (read stacks return through VSSL/VSSR, MN9 under the core); the datasheet's section "What changed and why" states it | met: datasheet section "What changed from the published cell, and why" |
