Design review
=============

Every finding of the reviews of RevTenCell is kept here: the architecture's review (D1-D13), the
second review of the plan (R1, R2), the review of the first release and of the plans for the second
and third (D14-D24), the findings of the third release's own work (D25-D29), and the review of the
third release and of the plans for the fourth and fifth (D30-D39), and the review of the fourth
release and of the plans for the fifth and sixth (D40-D51), and the project's own findings after
the fifth release (F1). Each row gives the
failing case, its severity, the fix or the reason for none, the test or run that covers it, and its
status. Figures name the run that made them. CI-1, CI-2 and CI-4 are the whole sign-off runs of the
first, second and third releases; CI-6, after the pattern bench's cut (D29), is recorded in the
README; every row of doc/results.md that CI-4 measured has the same figure in CI-6. CI-10 is the
whole sign-off run of the fourth release (CI-11, on the landing commit, took 2,922 s), CI-12 that of
the fifth; CI-15 is the whole run on commit 7aa0512 (README).

Status words: met (the run was made and holds), open (the run was made and misses, with its figure),
not built (the part does not exist yet, and signoff/pending lists it).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 20 13

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - D1
     - Write 1 at fs 85 C: a cell of the same column in another row holding 0 is pulled down
       through MN3-MN7 against MP2 alone; the nominal pattern bench cannot see a 4-sigma flip
     - high
     - bench hsel (butterfly under CSL = 1, WL = 0, assist on, opposite data, then a 5 ns
       transient); wm fails a sample that flips before WL leaves ground
     - rows hsel_mean, hsel_sigma, hsel_flips at fs and ff, 40 samples; goal mean - 4 sigma >= 100 mV;
       tests/test_wm.py
     - met: hsel mean - 4 sigma 112 mV, no flip in 80 samples (CI-2, schematic cell)
   * - D2
     - After a read, the floating Y nodes kick column-half-selected cells when CSL rises in a later
       write
     - high
     - AE and the bitlines settle a slot before CSL and WL rise, CSL and WL fall a slot before AE;
       the pattern reads the background rows before writing their columns
     - hsel transient from preconditioned Y nodes; pattern bench
     - met: hsel_flips 0 after a preconditioning read; patterns 0 upsets at every corner (CI-2, extracted array)
   * - D3
     - Power left out the disturb current of column-half-selected cells (45-113 uW at one write
       every 80 ns with CSL high for 10 ns)
     - high
     - CSL high for one slot, MN7/MN8 long, the power bench writes into all-opposite columns
     - power bench (power_cb_uw, power_opp_uw)
     - met: 80.7 uW all-opposite, 56.9 uW checkerboard (CI-2, extracted array); the 50 uW budget is open
   * - D4
     - 128 accesses of the whole macro make 20-50 minutes a pattern run, 11 runs overrun CI
     - medium
     - at most 40 accesses (36 used); run times recorded
     - README: per-run and whole CI times
     - recorded: pattern runs 1,049-1,358 s each, CI 3,271 s on 8 cores (CI-2)
   * - D5
     - With VSSL/VSSR grounded in hold, MN6, MN4, a core NMOS and a PMOS leak at full drain voltage
     - high
     - per-device and per-block leakage tables; levers tried in order (doc/design-notes.md)
     - leak bench at ff 1.32 V 85 C, row hold_leakage
     - met: 3.82 nA a bit at ff from the retention state of the fourth release (D32; CI-10, extracted
       array); 5.92 nA a bit in the third release (CI-6), after three attempts
   * - D6
     - A write margin by bitline sweep has a hard ceiling and does not see the assist
     - medium
     - wm by word-line sweep with the assist on
     - wm bench, rows wm_mean and wm_sigma, goal wm_mean_minus_4sigma_mv
     - met: wm mean - 4 sigma 105 mV, nominal wm at sf 187.5 mV (schematic cell)
   * - D7
     - A column ground sized for one read current rises 0.15-0.3 V under 15 disturbed cells
     - high
     - line pull-down for the written cell and 15 opposite cells at <= 30 mV rise
     - blk_coldrv_line_rise at every corner; write bench prints line_rise_mv and vt_rise_mv
     - met: line rise 9.9 mV, VT rise in a four-cell write 6.5 mV (ff, CI-2)
   * - D8
     - Without precharge control, a read in another column can start from the wrong DL/DLB level
     - high
     - wrdrv ports D, AE, PCH_N; address and column selects held through the access
     - pattern: a read of column 0 follows the write of column 3 of the same bits
     - met: patterns 0 bit errors at every corner (CI-2)
   * - D9
     - Storage nodes compared only at the end; checkerboard undefined under interleaving
     - high
     - all 256 nodes compared before the first access and after each; physical checkerboard
       (r + p) mod 2; background rows read first
     - pattern bench, tests/test_pattern.py
     - met: scorer with its tests; patterns clean at every corner (CI-2)
   * - D10
     - A failed measure keeps its old value; a read returning the held Q has no edge
     - high
     - complement read before each timed read, signed split, no crossing prints a failing value,
       offset ramp both ways
     - tests/test_*.py; failed measures void the run
     - met: tests of each measurement; failed measures void the run
   * - D11
     - A failed operating point falls back to a transient one and scrambles the initial state
     - high
     - the scorer refuses a run whose initial map differs from the .ic map or whose operating
       point fell back
     - pattern, read, write, leak and power benches
     - met: every whole-macro run passed the initial-map check on the extracted array, and the pattern
       bench holds the sequencer in reset from time 0 with its inputs low (CI-4)
   * - D12
     - A tail-enable port at 0 or undriven turns off all 16 tails
     - medium
     - no tail-enable port; the row drivers hold PD at VDD
     - blk_rowdrv_pd at every corner
     - met: PD droop at most 1.13 mV (ff, CI-2)
   * - D13
     - The specification's tail "under the read stacks" does not match the published cell
     - low
     - the published cell is kept; the datasheet states the change and why
     - datasheet, section "What changed from the published cell, and why"
     - met: datasheet section present
   * - R1
     - An invalid sample is averaged away in a mean and sigma row (39 samples at 400 mV and one
       failing value at 0 give mean - 4 sigma = 137 mV)
     - high
     - every sampled bench treats an invalid sample as a failed run and prints no figure
     - tests/test_wm.py, tests/test_offset.py, tests/test_snm.py
     - fixed: an invalid sample fails its row (tests)
   * - R2
     - The plan gave the sequencer no start or ready, so a user could change the address in slot 2
       of a write
     - high
     - ports clock, reset, request, write and ready; a request is taken only while ready is 1
     - seq_bench (third release)
     - met: seq_bench_failures 0 and seq_reset_unknowns 0 (CI-15, RTL in Icarus)
   * - D14
     - The pattern bench's cost was set by a reltol that was never applied; two waves of 20-minute
       pattern runs made CI 2,990 s
     - high
     - the pattern scorer prints the hold and Q margins; block benches take a 25 ps step in place of the 5 ps that tstep forced; KLU in the slice decks; the array's configuration runs beside the models one. A looser pattern tolerance (chgtol 1e-13, trtol 10) halved the runs and moved the margins by at most 0.14 mV on the first-release cell, but stopped the present cell with 'timestep too small' and was taken out
     - per-run times, CI wall and CPU time in the README (CI-2)
     - met for 8 cores: CI-6 took 2,712 s (45 minutes; CI-4 4,335 s) after the pattern deck's cut
       of D29; open for 2 cores: 341 CPU-minutes against the 200 aimed at (signoff/pending: ci_time)
   * - D15
     - 98.4 uW of 100 uW leaves no room for the extracted array's line capacitance
     - high
     - MN3/MN4 0.2 um wide and MN7/MN8 1 um long cut the disturb current of column-half-selected cells; the power bench prints energy per write and read by block
     - power bench at tt 1.2 V 27 C, energy per access and per-block breakdown
     - met: 77.7 uW on the schematic before extraction, 80.7 uW on the extracted array (CI-2)
   * - D16
     - sa_offset strobed every 2.5 ns with SAE high for 1.5 ns; 7 of 200 samples ended undecided
     - high
     - sa_offset strobes for a whole 5 ns slot and reads Q twice; the SN/RN inverters are skewed so that SET and RST are never high together
     - sa_offset, 40 samples at five corners; goal read_split_sigmas
     - met: 200 valid samples, sigma 6.71-8.38 mV; read_split_sigmas 68 (CI-2)
   * - D17
     - 112 estimated wire loads sat inside the array subcircuit that LVS compares
     - high
     - spice/array.spice holds transistors only; the estimates left the top once the extraction took their place
     - array LVS (signoff/array.toml)
     - met: LVS match, 2,576 devices and 114 ports (CI-2)
   * - D18
     - The periphery's leakage was known only as a remainder (777 nA)
     - medium
     - each block's VDD through its own 0 V source in a bench copy of the top netlist, read from the hand-written files
     - leak bench at ff 1.32 V 85 C
     - met: parts recorded for three attempts; residual 0 nA (CI-2)
   * - D19
     - The write driver in high impedance, the PD bump during a four-cell write and the sense
       amplifier behind the real colmux were never simulated
     - medium
     - blk_wrdrv reads with AE = 0, blk_rowdrv writes four cells of its row, blk_sa sits behind the real colmux
     - blk_wrdrv, blk_rowdrv, blk_sa at every corner
     - met at every corner (CI-2)
   * - D20
     - The benches set .ic on 512 storage nodes by schematic names, which may not reach the
       extracted array
     - medium
     - signoff maps schematic names one level deep only (a tool row in signoff/pending), so the decks use the extracted names (xdut.xarr.xr0c0_l)
     - the initial-map check of every whole-macro bench on the extracted array
     - met: 512 nodes set and checked in every run (CI-2)
   * - D21
     - Two folders of documents held two review tables
     - low
     - one folder, doc/, and this table
     - this file
     - met
   * - D22
     - A registered ready that is 1 only in idle stretches an access to nine slots
     - high
     - ready is 1 in idle and in slot 7; 0 from reset until one edge after release
     - seq_bench: back-to-back accesses at eight cycles, a request on the first edge after release,
       a request at the slot-7 edge; tests/test_stimulus.py; the pattern bench through d_cosim
     - met: seq_bench 0 failures in 628 accesses, the pattern's requests taken at the edges the
       generator expects, patterns 0 errors at every corner through the sequencer (CI-4)
   * - D23
     - A model with no physics passes the 15% access agreement, because read access is slot-timed
     - medium
     - the model command also compares the split at SAE and the time to a 50 mV split; the sense
       bound is 50 mV
     - model rows model_access_agreement, model_split_agreement, model_t50_agreement, model_march;
       tests/test_model.py
     - met: worst errors 0.24% (access), 3.3% (split), 6.0% (50 mV time) over five
       corners, march 0 errors (model bench in signoff sim after CI-4, where it had stopped on a merge fault); the tenfold C_bl case is D28
   * - D24
     - A bitcell fault goes blind once the whole-macro benches simulate the extracted array
     - medium
     - circuit faults are planted in leaves that stay schematic; array slips go into the layout fault
     - the fault entries of signoff/revtencell.toml and signoff/array.toml
     - met: sa_set_reset_swapped caught by sa_q_value and rowdrv_wl_pmos_long (the model's T_WL from
       0.41 to 2.49 ns) by blk_rowdrv_wle_wl at every corner; seq_csle_early by seq_bench_failures;
       layout_bl_swap by LVS; layout_taps_removed by the LU.b script (CI-4)
   * - D25
     - The kit gives the standard cells' timing at 1.08 to 1.32 V only, so a sequencer on the
       macro's 0.9 V supply would be untimed
     - medium
     - the sequencer belongs on the chip's 1.2 V logic supply and drives the macro's gate inputs
       at 0.9 V; the flow times it at slow 1.08 V 125 C and fast 1.32 V -40 C
     - seq_flow; datasheet, access sequencer
     - superseded by D35 and D36: the fix put the user's logic and the macro on two supplies; the
       fourth release puts them on one and times the routed sequencer at 0.9 V in seq_gates
   * - D26
     - The read bench timed the 50 mV split on DLB alone, while DL sits about 20 mV above VDD after
       the precharge, so the figure was that of a 70 mV split
     - low
     - t_split50_ns is timed on DL - DLB (a behavioural source in the bench)
     - read bench; model bench, which times the same split on the macro
     - met: 0.483 ns at ss 0.9 V -40 C, equal to the model bench's macro figure
   * - D27
     - d_cosim with an output delay shorter than the analog step put the sequencer's outputs
       behind accepted steps; Icarus saw time reversals and ngspice voided the run. Any XSPICE
       device also lowers trtol from 7 to 1 and doubles the time points
     - high
     - d_cosim output delay 4.8 ns under a 2.5 ns maximum step, 500 ps bridge ramps into the kit
       buffers, `set xtrtol=7` in the pattern deck (14 since D29, with an RC behind each bridge)
     - pattern bench through d_cosim at every corner; step counts in doc/design-notes.md
     - met: 1,848 time points against 1,793 with PWL sources on the short deck; 0 errors and 0 upsets at every corner (CI-4, and CI-6 with the deck of D29)
   * - D28
     - The issue's test "C_bl ten times too large gives X" fails on this macro: at 0.9 V a tenth of
       the bitline slope still leaves 70.5 mV at SAE (ss), above the 50 mV bound
     - low
     - none in the design, which is right to return data; the test is kept as an expected failure
       and listed in signoff/pending (model_cbl_tenfold); X appears from 15.7 times, and the split
       agreement row fails a wrong C_bl long before
     - tests/test_model.py
     - listed miss
   * - D29
     - Through the sequencer's DAC bridges the pattern deck stops with 'timestep too small' at an
       access's first edge as soon as its step control is loosened (trtol 14 alone stopped it at
       747.6 ns at tt), where the same accesses from PWL sources run to the end; the cut of D14 was
       blocked by the bench's interface, not by the macro
     - medium
     - each bridge drives its kit buffer through 2 kOhm and 20 fF (40 ps against the 500 ps ramp);
       the pattern deck then runs at reltol 3e-4 and trtol 14 with 44 to 46% fewer time points; why
       the bridge's ramp stopped the step was not found (doc/design-notes.md)
     - the pattern deck at all ten corner points and ss 0.8 V -40 C: counts 0, hold margins within
       0.6 mV of CI-5 where CI-5 has the point
     - met: CI-6, patterns 0 errors and 0 upsets at every corner point and 0.8 V, 2,712 s on 8 cores
   * - D30
     - The write margin was measured with kit buffers on the bitlines, stronger than the macro's path
       through the wrdrv pull-down and the colmux NMOS; the flip current lifts the low bitline and
       the WL at the flip with it
     - high
     - the wm, hsel and rsnm slices drive the bitlines through one colmux and one wrdrv from D, AE,
       S and PCH_N; colmux NMOS 0.8 to 1.6 um and wrdrv MN7/MN8 2 to 4 um hold the low bitline
       under 10 mV at the flip
     - wm 40 samples at every corner with the new figure bl_low_mv and row wm_bl_low (10 mV at sf);
       tests/test_wm.py
     - met: low bitline 9.26 mV at sf (worst of 40 samples); write margin mean - 4 sigma 103.1 mV
       against 80 (schematic cell, CI-10). The architecture's 120 mV budget is open
       (signoff/pending: wm_budget) because the path itself costs only about 2 mV
   * - D31
     - The slices carried 10 fF and 5 fF line estimates below the drawn array's wiring, and the
       levels above the leaves had no wire load at all
     - medium
     - the slices take the extracted wiring per line with the couplings that move in a write; the
       levels above get estimates at 0.26 fF/um (the drawn bitline's 13.9 fF over 53.9 um) on DL/DLB,
       PA/PB, S/S_N, PCH_N, AE, CSLE, SAE, RET and WLE
     - rsnm, wm, hsel, read and power rerun; tests/test_supply_split.py keeps the loads in the leak and
       power decks' split copies
     - met: RSNM 302.9 mV, half-select 115.5 mV (schematic cell), read split 383 mV at ss 85 C, 44.8
       offset sigmas (extracted array, CI-10); power 84.3 uW at tt 1.2 V, under the 90 uW budget
   * - D32
     - The hold-leakage row was left out of reach while its cheapest lever, floating bitlines, was
       never tried, and parking the assist lines at VDD would have added the line pull-downs' leakage
     - high
     - a retention state under RET: bitlines and DL/DLB float, headers with clamped outputs on the
       predecoders, coldrv's logic, wrdrv and sa; in retention VSSL/VSSR are held by 2 um keepers and
       the 16 um line pull-downs are off (held on, each drew about 5 nA of gate current); the S_N
       inverters and row drivers stay on VDD; each lever measured and recorded; tail source bias not
       tried, since the budget is met without it
     - leak bench from the settled retention state (DC operating point without the transient
       fallback, drift of the floating lines printed, every bit checked), parts by block
     - met: 3.82 nA a bit at ff 1.32 V 85 C (extracted array, CI-10) against 5, budget 4.0; the goal
       of 2.5 nA is open (signoff/pending: hold_leakage_goal)
   * - D33
     - A retention state decoded from PCH_N high with every enable low is also read slot 3, when Q is
       sampled
     - high
     - the sequencer's registered output RET (1 in idle and reset, 0 from the accepting edge to the end
       of the access) and the macro input RET; slot 0 restores every gated rail before slot 1
     - pattern bench with two idle intervals in retention; a wake read and a wake write from the
       settled retention state in the read and write decks; blk_ret rows (rail shortfall at slot 1,
       held lines through entry and exit); fault coldrv_header_off
     - met: patterns 0 errors and 0 upsets at every corner point and 0.8 V, wake accesses inside
       read_access and write_time, blk_ret at every corner, the fault caught (CI-10)
   * - D34
     - The pattern deck's loosened step control was accepted on a hold margin sampled on the 5 ns grid,
       which cannot see a sub-nanosecond kick at CSL rise
     - medium
     - the scorer also prints hold_margin_raw_mv, the smallest \|L - H\| of every cell not being
       accessed over the raw time points, computed in the deck's control block
     - tests/test_pattern_raw.py (a 0.4 ns dip between two grid points must be caught); trtol 14
       against 7 at fs 0.9 V and ff 1.32 V
     - met: the raw figure moved by at most 1.6 mV (733.04 and 734.66 mV at fs 85 C, 1,104.30 and
       1,105.46 mV at ff 1.32 V, extracted array, runs of this release), so trtol 14 stays
   * - D35
     - The datasheet let 1.2 V logic drive the macro, whose PMOS gate inputs then sit 0.24 V below VDD
       at the supply ends
     - high
     - one supply: the macro, its sequencer and the user's logic on VDD (0.9 to 1.32 V); no level
       shifters are provided
     - datasheet, pins and supply
     - met (datasheet of the fourth release)
   * - D36
     - With one supply the sequencer is untimed at 0.9 V, a late input can reach some registers and
       not others, and PCH_N and WLE may land at the macro in either order
     - high
     - req, we, addr and wdata go straight into registers, ready is 1 in idle and slot 6 and 0 after
       every take; the input budget at 0.9 V is 2.5 ns after the clock edge; the flow sizes each macro
       pin's driver for its measured load, and PCH_N gets 1.0 ns at the slow corner so that a
       sg13g2_buf_8 drives it
     - seq_gates: the routed gate netlist with the flow's wire capacitance and the macro's input charge
       at every corner at 0.9 V (1.32 V at ff); rows seq_gates_setup, seq_gates_hold (0.25 ns) and
       seq_gates_pch_wl (PCH_N at 90% before WL at 10%)
     - met: setup slack 0.960 ns (ss), hold slack 0.291 ns (ff 1.32 V), PCH_N ahead of WL by
       0.111 ns (ff 1.32 V) at the 0.9 V input budget of 2.5 ns (CI-10). With a sg13g2_buf_1 on PCH_N
       the precharge-to-word-line time had been -0.024 ns at ff and -0.0003 ns at fs
   * - D37
     - req = X made the RTL show no access where silicon may start one, a reset check was dead code,
       and the mid-access reset fell in a slot with WLE and CSLE already low
     - medium
     - next-state logic that propagates X; reset_tb drives req = X; resets in write slot 2 and read
       slot 1 with every output checked 0.5 ns later; the dead check removed
     - seq_bench; nine planted testbench bugs in tests/test_seq_bench.py
     - met: 0 failures, 0 unknowns after reset (CI-10)
   * - D38
     - The model's read-access row mostly measures the 5 ns slot, so a model with no word-line or
       sense delay passes it
     - low
     - a row of the project's own on the part of the read beyond the slot (access - 5 ns), model
       against the extracted macro, 15%
     - model bench, row model_beyond_slot_agreement at every corner
     - met: at most 5.0% (ff); the split row, at most 13.0% at ss, is now the tightest of the model's
       rows (CI-10)
   * - D39
     - The fourth and fifth releases add runs without a CPU budget
     - medium
     - the README's CPU table gives each bench's estimate and measured CPU-minutes; the wake accesses
       run inside the read and write decks; seq_gates is a short deck of its own, never inside the
       pattern bench
     - CI wall time and CPU-minutes recorded (README)
     - met for 8 cores: 2,899 s and 358 CPU-minutes (CI-10); the 2-core aim stays open
       (signoff/pending: ci_time); seq_gates took 26.8 CPU-minutes against its estimate of 5
   * - D40
     - RET falling in the same edge as WLE or AE leaves the assist-line keepers dropping while VDDV
       returns and the bitlines near 0 V; the pin table states no wake time and the model precharges
       instantly
     - medium
     - the pin table states 3.53 ns from RET and PCH_N falling to the first WLE, AE or CSLE rise (worst
       of blk_colpre_wake and blk_ret's t_rail_ns, ss, schematic); the model returns X for an enable
       sooner than T_WAKE after RET falls and for bitlines precharged for less than T_WAKE
     - model/wake_tb.sv with five tests in tests/test_model.py (one slot early gives X, T_WAKE +/-
       50 ps, a short precharge, an early AE, a sequencer with RET a slot late)
     - met: the tests pass; datasheet pin table. The drawn colpre wakes in 3.58 ns at ss (0.4 um
       devices, extracted leaves)
   * - D41
     - The gate-level bench takes the first failing offset of a 40 ps comb as a register's
       requirement, so a hold slack of 0.291 ns may hide up to 40 ps
     - medium
     - the last good offset (setup) and the first good offset (hold), refined inside the comb to
       5 ps or better in at most three runs; the resolution printed beside each slack
     - tests/test_gates.py (a boundary between comb points, both orders, bounded rounds, garbled
       runs); seq_gates at every corner
     - met: requirements to 4.8 ps or better; setup slack 0.949 ns (ss), hold slack 0.262 ns (ff
       1.32 V), routed netlist with the schematic leaves; 0.263 ns with the extracted leaves
   * - D42
     - Size reasons made stale by the retention work (colpre MP1/MP2, the coldrv CSL inverter's load,
       the sa's SAE inverter, coldrv MND, the coldrv_header_off patch's text)
     - low
     - each comment rewritten against the present rows; the patch's text says that MND is off once
       RET is 0 and VDDV floats near ground
     - reading the leaves; the four fault patches apply and are caught
     - met; the fifth release rewrote colpre's, predec's and the sa's reasons again for their new
       sizes
   * - D43
     - The model's split agreement drifted to 13.0% at ss, for a cause not measured
     - medium
     - the column run and the macro agree on sense timing and the bitline's shape; the model's
       constant slope I_READ / C_BL was fitted in the 50-150 mV window, while DLB stalls behind the
       column mux near mid-rail; I_READ and C_BL now come from the 50 mV split to the sense instant
     - model bench at every corner, split error printed; known-answer test with a lagging column
     - met: split error at most 2.2% (ff), 1.6% at ss, with the schematic leaves (model bench runs,
       2026-12-26); on the drawn leaves the model also takes the early slope below 50 mV and the
       macro's SAE load, and the split error is at most 4.1% (ff), 1.7% at ss (CI-12)
   * - D44
     - The assist line's rise before CSL is asserted, not measured
     - low
     - the write deck prints t_assist_csl_ns, CSL at 10% less the raised line at VDD - 10 mV, the
       least over both writes and four bits
     - write deck at every corner
     - open: 0.868 ns at ss on the schematic leaves, but -1.70 ns at ss on the drawn leaves (CI-12;
       0.45 ns at fs, 0.87 to 1.39 ns elsewhere): the drawn column driver raises the line in 3.77 ns
       at ss, so the assist is not in place when CSL rises; the write still completes in 1.31 ns and
       every margin row is met (signoff/pending: assist_before_csl)
   * - D45
     - A write's energy is mostly the half-selected cells of the written columns
     - medium
     - the power bench splits the array's energy of a write into the written cells and the
       half-selected cells, from ammeters on the written columns' assist lines (revmeas/energy.py)
     - tests/test_energy.py; power bench
     - met: half-selected 3.94 of 3.99 pJ of the array's share (all-opposite), written cells
       0.05 pJ, tt 1.2 V, schematic leaves; the pulsed CSL that would cut it is not built
       (signoff/pending: pulsed_csl)
   * - D46
     - The run-folder set-up is written twice
     - low
     - one module, revmeas/runfolder.py, for the model and seq_gates benches
     - tests/test_runfolder.py; the model and seq_gates benches
     - met
   * - D47
     - The circuit faults sit in leaves that this release draws; a patched schematic alone would
       fail LVS or change nothing once the leaf is extracted
     - high
     - rowdrv_wl_pmos_long, coldrv_header_off and sa_set_reset_swapped each make the same slip in the
       leaf's schematic and its Magic script; one new layout fault, layout_sa_inputs_crossed (the sa's
       input pair drawn crossed), in signoff/periphery.toml
     - the faults in signoff/revtencell.toml and signoff/periphery.toml; each patch checked to keep
       LVS matching (the layout fault to break it)
     - met: CI-12 catches every fault
   * - D48
     - The assembled macro cannot pass LVS while its SPICE levels hold wire estimates
     - high
     - assembly moves to the sixth release; the fifth keeps the estimates above the leaves, and only
       leaves are keyed
     - the sixth release's macro LVS
     - not built (sixth release; signoff/pending: macro_assembly)
   * - D49
     - New configurations need locked limits of their own name
     - high
     - signoff/periphery.toml includes the locked signoff/periphery.limits.toml (tt, ss, ff, no rows)
       and lists the seven leaves with one row each
     - signoff run signoff/periphery.toml
     - met: DRC, LVS and extraction of every leaf pass; every row but sa_delay is met; SIGNOFF OPEN
       with sa_delay pending (CI-12)
   * - D50
     - The CI has no room for the extracted periphery
     - high
     - one run of each bench class timed with all seven leaves extracted before the keys were set
       (README, CPU table): pattern +14%, power +12%, model +27%, seq_gates +6%, margin slice and
       offset samples about +30%
     - CPU table (estimate, then measured) and the clean-clone CI record
     - open: CI-12 took 3,251 s and 400 CPU-minutes with five pattern runs stopped early; CI-15,
       with the fixed pattern deck, 3,995 s and 502 CPU-minutes; nothing was bought back this release
       (signoff/pending: ci_time)
   * - D51
     - Power and sense delay have less room than extraction takes
     - medium
     - power and blk_sa rerun on the drawn leaves; the sa sized with a wiring allowance and its
       layout redrawn five times; past 88 uW the pulsed CSL was to come forward
     - power and blk_sa on the extracted leaves
     - open: sa_delay 1.76 ns at ss against 1.5 ns (CI-12); power 91.5 uW against the 90 uW budget
       (100 uW met, CI-12); the pulsed CSL is not built (signoff/pending)
   * - F1
     - Read-access figures omit their drive: SAE from a sg13g2_buf_4 in the benches, a sg13g2_buf_1
       in the routed sequencer
     - medium
     - each figure names its SAE drive (datasheet, Timing)
     - reading the documents
     - met; not measured through the routed drivers
