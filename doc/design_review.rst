Design review
=============

Every finding of the reviews of RevTenCell is kept here: the architecture's review (D1-D13), the
second review of the plan (R1, R2), and the review of the first release and of the plans for the
second and third (D14-D24). Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status in this release. Figures name the run that
made them. CI-1 is the whole sign-off run of the first release; CI-2 is the run of this release
recorded in the README.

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
     - STATUS_D1
   * - D2
     - After a read, the floating Y nodes kick column-half-selected cells when CSL rises in a later
       write
     - high
     - AE and the bitlines settle a slot before CSL and WL rise, CSL and WL fall a slot before AE;
       the pattern reads the background rows before writing their columns
     - hsel transient from preconditioned Y nodes; pattern bench
     - STATUS_D2
   * - D3
     - Power left out the disturb current of column-half-selected cells (45-113 uW at one write
       every 80 ns with CSL high for 10 ns)
     - high
     - CSL high for one slot, MN7/MN8 long, the power bench writes into all-opposite columns
     - power bench (power_cb_uw, power_opp_uw)
     - STATUS_D3
   * - D4
     - 128 accesses of the whole macro make 20-50 minutes a pattern run, 11 runs overrun CI
     - medium
     - at most 40 accesses (36 used); run times recorded
     - README: per-run and whole CI times
     - STATUS_D4
   * - D5
     - With VSSL/VSSR grounded in hold, MN6, MN4, a core NMOS and a PMOS leak at full drain voltage
     - high
     - per-device and per-block leakage tables; levers tried in order (doc/design-notes.md)
     - leak bench at ff 1.32 V 85 C, row hold_leakage
     - STATUS_D5
   * - D6
     - A write margin by bitline sweep has a hard ceiling and does not see the assist
     - medium
     - wm by word-line sweep with the assist on
     - wm bench, rows wm_mean and wm_sigma, goal wm_mean_minus_4sigma_mv
     - STATUS_D6
   * - D7
     - A column ground sized for one read current rises 0.15-0.3 V under 15 disturbed cells
     - high
     - line pull-down for the written cell and 15 opposite cells at <= 30 mV rise
     - blk_coldrv_line_rise at every corner; write bench prints line_rise_mv and vt_rise_mv
     - STATUS_D7
   * - D8
     - Without precharge control, a read in another column can start from the wrong DL/DLB level
     - high
     - wrdrv ports D, AE, PCH_N; address and column selects held through the access
     - pattern: a read of column 0 follows the write of column 3 of the same bits
     - STATUS_D8
   * - D9
     - Storage nodes compared only at the end; checkerboard undefined under interleaving
     - high
     - all 256 nodes compared before the first access and after each; physical checkerboard
       (r + p) mod 2; background rows read first
     - pattern bench, tests/test_pattern.py
     - STATUS_D9
   * - D10
     - A failed measure keeps its old value; a read returning the held Q has no edge
     - high
     - complement read before each timed read, signed split, no crossing prints a failing value,
       offset ramp both ways
     - tests/test_*.py; failed measures void the run
     - STATUS_D10
   * - D11
     - A failed operating point falls back to a transient one and scrambles the initial state
     - high
     - the scorer refuses a run whose initial map differs from the .ic map or whose operating
       point fell back
     - pattern, read, write, leak and power benches
     - STATUS_D11
   * - D12
     - A tail-enable port at 0 or undriven turns off all 16 tails
     - medium
     - no tail-enable port; the row drivers hold PD at VDD
     - blk_rowdrv_pd at every corner
     - STATUS_D12
   * - D13
     - The specification's tail "under the read stacks" does not match the published cell
     - low
     - the published cell is kept; the datasheet states the change and why
     - datasheet, section "What changed from the published cell, and why"
     - STATUS_D13
   * - R1
     - An invalid sample is averaged away in a mean and sigma row (39 samples at 400 mV and one
       failing value at 0 give mean - 4 sigma = 137 mV)
     - high
     - every sampled bench treats an invalid sample as a failed run and prints no figure
     - tests/test_wm.py, tests/test_offset.py, tests/test_snm.py
     - STATUS_R1
   * - R2
     - The plan gave the sequencer no start or ready, so a user could change the address in slot 2
       of a write
     - high
     - ports clock, reset, request, write and ready; a request is taken only while ready is 1
     - seq_bench (third release)
     - not built (signoff/pending: sequencer)
   * - D14
     - The pattern bench's cost was set by a reltol that was never applied; two waves of 20-minute
       pattern runs made CI 2,990 s
     - high
     - STATUS_D14_FIX
     - STATUS_D14_TEST
     - STATUS_D14
   * - D15
     - 98.4 uW of 100 uW leaves no room for the extracted array's line capacitance
     - high
     - STATUS_D15_FIX
     - power bench at tt 1.2 V 27 C, energy per access and per-block breakdown
     - STATUS_D15
   * - D16
     - sa_offset strobed every 2.5 ns with SAE high for 1.5 ns; 7 of 200 samples ended undecided
     - high
     - STATUS_D16_FIX
     - sa_offset, 40 samples at five corners; goal read_split_sigmas
     - STATUS_D16
   * - D17
     - 112 estimated wire loads sat inside the array subcircuit that LVS compares
     - high
     - STATUS_D17_FIX
     - array LVS (signoff/array.toml)
     - STATUS_D17
   * - D18
     - The periphery's leakage was known only as a remainder (777 nA)
     - medium
     - STATUS_D18_FIX
     - leak bench at ff 1.32 V 85 C
     - STATUS_D18
   * - D19
     - The write driver in high impedance, the PD bump during a four-cell write and the sense
       amplifier behind the real colmux were never simulated
     - medium
     - STATUS_D19_FIX
     - blk_wrdrv, blk_rowdrv, blk_sa at every corner
     - STATUS_D19
   * - D20
     - The benches set .ic on 512 storage nodes by schematic names, which may not reach the
       extracted array
     - medium
     - STATUS_D20_FIX
     - STATUS_D20_TEST
     - STATUS_D20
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
     - seq_bench and the pattern bench through d_cosim (third release)
     - not built (signoff/pending: sequencer)
   * - D23
     - A model with no physics passes the 15% access agreement, because read access is slot-timed
     - medium
     - the model command also compares the split at SAE and the time to a 50 mV split; the sense
       bound is 50 mV
     - model rows (third release)
     - not built (signoff/pending: model)
   * - D24
     - A bitcell fault goes blind once the whole-macro benches simulate the extracted array
     - medium
     - circuit faults are planted in leaves that stay schematic; array slips go into the layout fault
     - the fault entries of signoff/revtencell.toml and signoff/array.toml
     - STATUS_D24
