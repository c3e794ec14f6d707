# Access sequencer through the kit's OpenROAD flow

The access sequencer (rtl/revtencell_seq.sv) is placed and routed with sg13g2_stdcell by the kit's
stock OpenROAD flow (ORFS, platform ihp-sg13g2). One script, flow/seq_flow.py, runs the flow from
Verilog to the routed GDS in a work folder outside the sources (build/flow by hand, the run's own
folder under signoff) and prints the figures of the bench seq_flow. The flow's `make lvs` is not
used, because it fails as installed.

## Datasheet paragraph

The sequencer is 111 cells (24 registers) and 2,126 um2 of standard cells, routed in a 140 by
140 um block whose 100 um core is set by the platform's power ring. At a 5 ns clock with a 5%
derate (early and late), its worst setup slack is 0.445 ns at the slow corner (1.069 ns at fast)
and its worst hold slack 0.103 ns at the fast corner (0.120 ns at slow), with no routing
violation. Every control, address and data edge reaches its pin at most 1.05 ns after the clock
edge at the slow corner (A[5] is the latest), inside the 1.5 ns that the macro's slots allow. The
figures are the flow's own timing after its OpenRCX extraction of the routed layout (bench
seq_flow, no corners, `signoff sim signoff/revtencell.toml seq_flow --corner tt`).

## Constraints

The clock is 200 MHz on clk (flow/revtencell_seq.sdc). Budgets count from the clock at the
block's clk port, since the macro itself is not clocked and a control edge is only as exact as its
arrival at the macro's pin.

| ports | direction | delay max / min | drive or load | reason |
|---|---|---|---|---|
| req, we, addr[5:0], wdata[3:0] | in | 2.0 / 0.1 ns | sg13g2_buf_2 | the user's registers on the same clock, 40% of the slot outside |
| ready, rvalid | out | 2.0 / 0.0 ns | 10 fF | 40% of the slot left to the user's logic |
| A[5:0], D[3:0], PCH_N, WLE, CSLE, AE, SAE | out | 3.5 / 0.0 ns | 50 fF | every edge at the macro's pin within 1.5 ns of the clock edge |
| rst_n | in | false path | sg13g2_buf_2 | asynchronous assertion, release through the two-register synchroniser |

The 50 fF is our estimate of a macro control port (gates in all four bit slices and their wire),
not an extracted figure. The derates are set_timing_derate -early 0.95 and -late 1.05 on cell and
net delays alike.

## Flow settings

- Corners: CORNERS = slow fast, with the platform's sg13g2_stdcell_slow_1p08V_125C and
  sg13g2_stdcell_fast_1p32V_m40C Liberty, and HOLD_SLACK_MARGIN = 0.05 ns.
- Clock tree: CTS_CLUSTER_SIZE = 8 and CTS_BUF_DISTANCE = 100, because the Liberty fanout limit
  of 8 holds on the tree too. The tree is one root buffer and four leaf buffers for 24 registers.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl), and a
  global-route layer adjustment of 0.3 (flow/fastroute.tcl).
- FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2, without decap cells.
- OR_SEED = 42 and NUM_CORES = 2, so that CI can run the flow beside the simulations.
- A hook after the final report (flow/corner_slack.tcl) writes reports/6_finish_corners.rpt, the
  worst slack of each corner alone, because the final report gives only the worst of both. The
  script requires the worse of the two corners to equal the flow's own metric
  (finish__timing__setup__ws and __hold__ws in 6_report.json) to within 0.6 ps.

The script fails if the flow stops, if any of its reports is missing or garbled, if the period
or the derates that the flow wrote back into 6_final.sdc differ from 5 ns and 5%, or if the
router's DRC report (5_route_drc.rpt) and its last iteration in 5_2_route.log disagree.

## Results

| figure | slow (1.08 V 125 C) | fast (1.32 V -40 C) | worst |
|---|---|---|---|
| setup slack | 0.445 ns | 1.069 ns | 0.445 ns |
| hold slack | 0.120 ns | 0.103 ns | 0.103 ns |
| routing violations | - | - | 0 |

| record | value |
|---|---|
| cells (no fill) | 111: 24 registers, 37 logic cells (one the tie-high of the synchroniser's first stage), 2 inverters, 5 clock buffers, 43 repair cells (13 input and 17 output buffers, 3 fanout buffers, 10 hold delay cells) |
| standard-cell area | 2,126 um2 (23% of the core) |
| block | 140 by 140 um, core 100 um |
| flow run on 2 cores | 46 to 55 s wall, 56 to 65 s CPU (three runs, with the machine shared) |

The figures are identical in every run (bench seq_flow through signoff, and by hand).

The routed GDS was also run once through the kit's KLayout deck (run_drc.py --mp=2 --antenna
--no_density, 72 s): no violation. The flow's own minimal deck (make drc) gave 15 markers, all of
them density and fill rules over the whole block, which apply to a chip. The block gets no metal
fill, because it is placed inside the macro.

![Routed sequencer](seq_flow.png)

The picture (doc/seq_flow.png) shows Activ, poly and Metal1 to Metal5 with the fill cells removed
and the top-metal power ring hidden. It is drawn by `klayout -zz -r flow/plot.py` from
build/flow after `python3 flow/seq_flow.py`.

## Notes on the flow

- The first run met every row as it stands, so there was no design failure to record. The flow
  found no problem in rtl/revtencell_seq.sv: all 24 registers of the RTL survive synthesis.
- The trap of port budgets that follow the clock tree (SKIP_CTS_REPAIR_TIMING with the SDC read
  again after the tree) does not bear here. The SDC has no budgets taken from the mean clock
  arrival, and signoff does not time this block.
