# hc_ctrl through the OpenROAD flow

hc_ctrl is taken from its SystemVerilog through synthesis, floorplan, placement, clock tree synthesis, global and detailed routing on ihp-sg13g2 with the platform's stock standard cells, using OpenROAD-flow-scripts as installed. `flow/run_flow.sh OUTPUT_DIR` calls the flow's own Makefile with `DESIGN_CONFIG=flow/hc_ctrl/config.mk`, with `WORK_HOME` set to the given folder, so that every result lands there. It then times the routed database at the slow and the fast corner, one OpenROAD session each, and reads its area. The folder is emptied first, and the script refuses a folder that holds anything but an earlier run.

The bench `flow` of the sign-off configuration runs the script into its own run folder and prints the figures below. `make flow` runs the same bench into build/flow. It takes about 2.5 minutes of CPU time on one core.

| figure | meaning |
|---|---|
| flow.setup_slack_ns | worst setup and recovery slack of both corners, every path group and exception included |
| flow.hold_slack_ns | worst hold and removal slack of both corners |
| flow.route_violations | the detailed router's DRC count after its last iteration, checked against its report |
| flow.area_um2 | standard-cell area in the core, fill left out |
| flow.die_area_um2 | die area |
| flow.cells | standard cells in the core, fill left out |
| flow.electrical_violations | Liberty's slew, capacitance and fanout limits broken, at the worse corner |
| flow.setup_slack_CORNER_ns, flow.hold_slack_CORNER_ns | the same slack at one corner |
| flow.register_setup_slack_CORNER_ns | setup slack between registers clocked by clk, without exceptions |

The bench exits non-zero when a flow step fails, when a report or figure is missing, when the router's count and its report disagree, when a slack is infinite because no path was timed, and when `check_setup` finds an unconstrained endpoint or a loop at either corner.

## Flow settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | reads the SystemVerilog directly |
| CORNERS | slow fast | repair sees both corners (SLOW_LIB_FILES 1.08 V 125 C, FAST_LIB_FILES 1.32 V -40 C, the platform's defaults) |
| CORE_UTILIZATION, CORE_ASPECT_RATIO | 35 %, 1 | a small square die, with the platform's CORE_MARGIN of 17.5 um for the supply ring |
| PLACE_DENSITY | 0.55 | |
| MAKE_TRACKS | 0.48 um across and 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 also binds the clock tree |
| CTS_BUF_DISTANCE | 50 um | with 100 um the root buffer drove all 16 leaf buffers |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/hc_ctrl/post_cts.tcl | the constraints are read again once the tree is built, so that the port budgets count from the mean clock arrival, before repair_timing and detailed placement |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.2 ns | |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells. The fill is placed before detailed routing (PRE_DETAIL_ROUTE_TCL), so the router's count covers it |

The routed database is timed with the corner's Liberty alone, the constraints below, propagated clocks and parasitics extracted by OpenRCX from the platform's rules. The rules are nominal, so the extraction is scaled by 1.1 at the slow corner and by 0.9 at the fast corner (adjust_rc on resistance, coupling and ground capacitance).

## Constraints

flow/hc_ctrl/constraint.sdc names ports and clocks only. Every port budget counts from the mean clock arrival at the registers (`at_mean_arrival` of the sign-off's SDC helpers), which is the clk port itself before the tree is built.

| item | value | reason |
|---|---|---|
| clk | 50 ns (20 MHz) | |
| hitl, hith | clocks of their own on their ports, 50 ns | each clocks its capture flop, and the period only serves the pulse-width check |
| uncertainty | 0.25 ns setup, 0.10 ns hold, every clock | |
| derate | 0.95 early, 1.05 late, on cells and nets | |
| drivers and loads | sg13g2_buf_4 on every input, 10 fF on every output | |
| rst_n | input delay 0 to 10 ns | released by the bench's power-on reset up to 10 ns after a clk edge, and keeps its recovery and removal checks |
| en, biasok, quiet | input delay 0 ns | asynchronous, each taken by a two-flop synchroniser |
| every output | output delay 0 to 10 ns | sampled by the bench on the next clk edge, with 10 ns for the board and its setup. fast and prst drive the holder and the preamplifier, which need no tighter bound |

| exception | reason |
|---|---|
| set_max_delay 10 ns and set_false_path -hold from en, biasok and quiet | the inputs reach only the first synchroniser stage. The bound (a fifth of the period) leaves the synchroniser its resolution time, and a hold check has no meaning without a related edge |
| set_max_delay 10 ns -ignore_clock_latency and set_false_path -hold from hitl and hith to clk | hitl itself and the captured flags enter clk's synchronisers |
| set_max_delay 10 ns -ignore_clock_latency and set_false_path -hold from clk to hitl and hith | capture_clear clears the capture flops asynchronously to their own clocks |
| set_false_path from quiet to fast | once the freeze is armed, fast follows the raw quiet input through one gate and no clock, on purpose |

The capture clocks are bounded against clk rather than cut by clock groups, so that each crossing keeps a maximum delay.

## Results

The figures come from `signoff sim signoff/hoardcount.toml flow --corner tt`, run on 2026-12-22 with the design as committed. The run took 156 s of wall time and 156 s of CPU time (user and system) on one core.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 9.40 | 9.61 |
| worst hold slack (ns) | 0.372 | 0.096 |
| setup slack between clk registers (ns) | 47.04 | 48.62 |
| Liberty limits broken | 0 | 0 |
| unconstrained endpoints (check_setup) | 0 | 0 |

The worst setup slack at both corners is that of the 10 ns bound on the asynchronous inputs (quiet into its first synchroniser stage). The worst hold slack at both corners is that of a count register to its output port, which has a minimum output delay of 0 ns.

| figure | value |
|---|---|
| detailed-route violations | 0 |
| die | 157.4 x 157.4 um (24781 um2) |
| core | 121.9 x 121.0 um (14747 um2) |
| standard-cell area | 6483 um2 (44 % of the core) |
| standard cells | 359 |
| registers (sg13g2_dfrbpq_1) | 66 |
| hold delay cells (sg13g2_dlygate4sd3_1) | 27 |
| buffers (port, clock tree and repair) | 62 |
| logic gates and tie cells | 204 |
| fill cells | 2347 |

The cell kinds were counted from the routed database of `make flow` with OpenROAD's report_cell_usage and a count of masters, run on the same day.

![routed hc_ctrl](plots/flow_hc_ctrl.png)

The picture is made by doc/plots/flow_layout_png.py (run with `$PYTHON_EXE` from the project root after `make flow`), which writes a DEF of the routed database and draws it in KLayout with the kit's cell layouts.

## Limitations

The flow stops after detailed routing and fill. No GDS is streamed, and neither KLayout's DRC nor an LVS runs on this layout, so the violation count is the router's own. The RC scaling at the two corners is an estimate of the kit's extraction corners, not a separate rule set. Pulse-width checks of the capture clocks are not part of the figures.
