# Search logic through OpenROAD

cal_fsm goes through the stock OpenROAD-flow-scripts flow on sky130_fd_sc_hd, from synthesis to
detailed route, and is then timed on the routed layout at a slow and a fast Liberty corner. The
design files are in `flow/`: the ORFS configuration (`config.mk`), the constraints
(`cal_fsm.sdc`), the timing repair that runs after the clock tree (`post_cts.tcl`), the timing
session of one corner (`sta.tcl`) and the script that runs it all (`run.tcl`). `make flow`
runs the script by hand, and the command bench `flow` of the rein_tank configuration runs it in
sign-off. Both work in `build/flow` under the project's root, so nothing is written into the
ORFS installation, and every run starts from an empty folder.

## Synthesis and floorplan

Yosys reads the RTL through its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`), because
cal_fsm uses a typedef enum and always_ff. The flow reads `rtl/cal_fsm.sv` as it stands, so a
change to the search is routed at the next run without any change here.

The core is sized for 35% utilisation at an aspect ratio of 1 with a 2 um margin, which gives a
die of 88.5 x 88.5 um. Port buffers, the clock tree and hold repair bring the core to 43%.
Placement density is 0.55, and the power grid is the platform's own. The first run, before the
short-wake capture, had 286 cells besides taps and fillers, 39 of them flip-flops.

## Constraints

The clock is 25 ns (40 MHz) on `clk`, with 0.2 ns of setup uncertainty and 0.05 ns of hold
uncertainty. A derate of 5% is set early and late (`set_timing_derate -early 0.95` and
`-late 1.05`), on cells and nets alike. Inputs are driven by a sky130_fd_sc_hd__buf_4 and every
output has a 10 fF load.

| port | clock edge | max delay (ns) | min delay (ns) |
|---|---|---|---|
| rst_n, mode_lo | rise | 5.0 | 0.5 |
| cmp_out | fall | 5.0 | 0.5 |
| every output | rise | 5.0 | 0.0 |

wake is a clock of its own in an asynchronous group with clk, because its rising edge sets the
short-wake capture flop directly and the two-flop synchronizer takes that flop into the clk
domain. cmp_out is timed from the falling edge because the comparator decides while clk is low. That
leaves the path from cmp_out into the next centre and code 7.5 ns less time than the others,
and it is the worst setup path at both corners.

The SDC calls `set_propagated_clock` only when `::clock_tree_built` is set, so the same file
serves before the tree, after it in the flow and in the timing sessions.

## Corners and timing repair

| corner | Liberty | used for |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 | setup, hold |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | setup, hold |

Synthesis maps to the typical library. From the floorplan on, the flow loads both corners
(`CORNERS = slow fast`) and repairs against both, with a hold margin of 0.1 ns. The stock
repair after the clock tree is turned off (`SKIP_CTS_REPAIR_TIMING = 1`). In its place,
`post_cts.tcl` sets `::clock_tree_built`, reads the SDC again, and runs `repair_timing_helper`
and `detailed_placement`, so the repair sees the propagated clocks. The flow unsets `SDC_FILE`
before that hook, so the SDC path is passed to it as `CAL_FSM_SDC`.

With both corners in one session, OpenSTA reports the worst over both, so the figures come from
separate sessions. For each corner, `sta.tcl` loads the routed database with only that corner's
Liberty, extracts parasitics from the routed wires with OpenRCX and the platform's rules (one
nominal RC corner), and reports the setup (with recovery) and hold (with removal) paths.
`flow/figures.tcl` takes the worst slack of each report and the route DRC count, and its cases
are in `tests/meas/flow.test.tcl`.

## Results

From `make flow` on the RTL with the short-wake capture, in 72 s of wall time on two threads
(`NUM_CORES = 2`, one thread for each timing session):

| figure | value | limit |
|---|---|---|
| setup_slack_slow_ns | 3.6622 | at least 0 |
| hold_slack_slow_ns | 0.5125 | at least 0 |
| setup_slack_fast_ns | 6.2139 | at least 0 |
| hold_slack_fast_ns | 0.1603 | at least 0 |
| route_drc_violations | 0 | at most 0 |

The worst setup path at the slow corner runs from cmp_out through the step decision to
code[3]. The worst hold path at the fast corner is the wake synchronizer's second flop. The
flow added one hold buffer (a dlygate4sd3) on rst_n, whose removal checks were short by up to
0.48 ns before repair.

## Problems met

- The stock flow takes the abc delay target from the SDC's `-period` with sed. With the period
  in a Tcl variable it got the text `$period`, and with a number it would pass 25 ps to abc.
  `ABC_CLOCK_PERIOD_IN_PS` is therefore set to 25000 in `config.mk`.
- `extract_parasitics` alone did not annotate the timer (312 drivers were reported
  unannotated), so the first timing runs had no wire parasitics. `sta.tcl` now writes the
  SPEF and reads it back. Seven drivers stay unannotated, and all are outputs with no load (four
  unused half-adder sums and the tree's three dummy loads).
- The detailed-route DRC report is empty when the route is clean, so an empty file alone cannot
  be told from a report that was never filled. The script requires the report to exist and its
  count to match `detailedroute__route__drc_errors` in the flow's route metrics.
- The flow stops at detailed route. It writes no GDS, and the flow's own `make lvs` is not
  used.
