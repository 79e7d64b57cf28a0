# Sequencer flow

The sequencer (rtl/yerzo_sequencer.sv) is taken from RTL to a routed, filled GDS by the stock OpenROAD flow at $FLOW_HOME on the ihp-sg13g2 platform. `make flow` (the bench sequencer_flow) runs it from scratch under build/flow with two threads, takes about a minute and prints its figures. Yosys reads the SystemVerilog through read_slang (SYNTH_HDL_FRONTEND = slang).

## Setup

- The core is 60 um by 60 um (3600 um2) inside a 95 um die, which leaves room for the platform's TopMetal ring.
- The flow times and repairs two corners at once, slow (1.08 V, 125 C) and fast (1.32 V, -40 C). Hold is repaired to a margin of 0.1 ns.
- CLK is a 2000 ns clock (500 kHz). Every other input and every output has 400 ns outside the block, and outputs drive 10 fF.
- The 5% derate is set in the SDC (`set_timing_derate -early 0.95` and `-late 1.05`). The flow writes it into every stage's SDC, so repair and the final report both see it, on cell and wire delays of data and clock paths alike.
- The clock tree keeps the kit's fanout of 8 (CTS_CLUSTER_SIZE = 8, CTS_BUF_DISTANCE = 100).
- Tracks on Metal1 to Metal5 follow the cells' grid (0.48 um in x, 0.42 um in y), with a global-routing layer adjustment of 0.3.
- Fill is fill_1 and fill_2 only, followed by metal density fill.
- The flow's `make lvs` fails as installed and is not run.

## Figures

flow/bench.py runs the flow, reads its own reports and fails on any report that is missing or unreadable.

| figure | source |
|---|---|
| setup_slack_ns | worst of the two corners in 6_corner_slack.rpt, checked against finish__timing__setup__ws |
| hold_slack_ns | the same for hold, against finish__timing__hold__ws |
| route_violations | detailedroute__route__drc_errors, checked against the entries of 5_route_drc.rpt |
| antenna_violations | finish__antenna__violating__nets, from check_antennas on the final design |

6_corner_slack.rpt and the final check_antennas are written by final_checks.tcl, which the flow runs at the end of its final report.

## Results

From the bench sequencer_flow in the CI run of commit 71efcc6 on 2026-12-25 (.ci/run, clean clone),
after the sequencer's range fix (doc/failures.rst):

| figure | value |
|---|---|
| setup_slack_ns | 599.47 |
| hold_slack_ns | 0.1255 |
| route_violations | 0 |
| antenna_violations | 0 |

In the first run, on the RTL before that fix (`signoff sim`, setup 599.48 ns, hold 0.1152 ns), the
worst setup path was CLK through the PH gate to the PH output, launched on the falling edge, every
path into a register had more than 1500 ns, and the worst hold path was the RANGE synchroniser
(range_meta to range_sync) at the fast corner. The paths of the later run were not read.
