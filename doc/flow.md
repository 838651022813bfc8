# cal_ctrl through the kit's OpenROAD flow

We take `rtl/cal_ctrl.sv` through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) with `bash flow/run_flow.sh`, the command of bench `flow` in `signoff/blaze_rx.toml`. The script runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk` into `$SIGNOFF_DIR` (or `build/flow`), from an empty work folder each time, then times `6_final.odb` with the flow's `6_final.spef` in one OpenROAD session (`flow/sta.tcl`) and reads the route step's own reports. It prints `setup_slack_ns`, `hold_slack_ns` and `violations`, and exits 1 with a message on stderr when a step fails or a figure can't be read. Rows flow_setup, flow_hold and flow_route judge them. This is the flow's own view, not a block sign-off: we run no KLayout DRC or LVS here (the flow's `make lvs` fails as installed), and signoff's port-budget scheme (`signoff help timing`) is not in the SDC.

## Set-up

- Synthesis: Yosys with its built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`). 29 registers, 189 cells, 2,945 um² (48 % of it registers). No warnings. The negedge `latch_arm` becomes a rising-edge flop behind its own clock inverter (the flow's `repair_clock_inverters`). The set-to-1 registers of the start synchroniser become reset flops with inverted data, with no logic between the two stages.
- Floorplan: `CORE_UTILIZATION = 35`, die 126.7 x 126.7 um, core 91.2 x 86.9 um (the platform's 17.5 um core margin holds the power rings), `PLACE_DENSITY = 0.60`. After routing: 228 logic cells, 3,344 um², 42 % of the core. They are 29 registers, 9 clock buffers, 4 clock inverters, 37 buffers from port buffering and timing repair (8 of them hold delay cells) and 149 gates and inverters. Also 457 fill cells.
- Clock: 20 MHz (50 ns) on `clk`, 0.2 ns setup and 0.05 ns hold uncertainty. `CTS_CLUSTER_SIZE = 8` (Liberty's fanout limit of 8) and `CTS_BUF_DISTANCE = 100`. Latency at the slow corner is about 0.36 ns.
- Ports (`flow/constraint.sdc`): rst_n, cal_start and start_code get 10 ns max and 0 min. cmp gets 30 ns max, because it settles after the latch strobe, which rises at the falling edge (25 ns), plus the comparator's regeneration. Outputs get 10 ns max, 0 min, and 10 fF each. Inputs are driven by sg13g2_buf_4.
- Corners: `CORNERS = slow fast` with `SLOW_LIB_FILES` (1.08 V, 125 °C) and `FAST_LIB_FILES` (1.32 V, -40 °C), so the flow repairs at both. We set `HOLD_SLACK_MARGIN = 0.05` and `SETUP_SLACK_MARGIN = 0.1`. At a hold margin of 0.1, the repair also put delay cells between the stages of both synchronisers (reset_sync, start_sync to start_seen). That gave 0.135 ns of hold slack, against 0.066 ns now. At 0.05 (and at 0.02, which gave the same figures and hold cells), all hold cells are on input paths, and setup does not move. Synthesis maps against the typical Liberty (the platform's `LIB_FILES`).
- Derate: `set_timing_derate -early 0.95 -late 1.05` is in the SDC, so the flow repairs against it. `flow/sta.tcl` sets it again after reading the SDC. The timer reads the flow's one RCX extraction (IHP's rules have one corner) for both corners, with propagated clocks.
- Routing: Metal1 to Metal5 tracks on the cells' grid (`flow/make_tracks.tcl`, 0.48 um in x, 0.42 um in y) and a global-routing layer adjustment of 0.3 (`flow/fastroute.tcl`), from `signoff help closing`. The fill cells (`sg13g2_fill_1/2/4/8`, no decaps) go in before detailed routing (`PRE_DETAIL_ROUTE_TCL = flow/fill_before_route.tcl`), so the router's DRC count covers them. The stock fill step after routing then places none.
- Figures: setup is `worst_slack -max` at slow, and hold is `worst_slack -min` at fast. Both include recovery and removal of the asynchronous reset. `violations` is the route log's last `Number of violations` (DRT-0199), checked against the entries of `5_route_drc.rpt`, plus the net violations of the `check_antennas` that follows detailed routing (ANT-0002). `drt_antennas.log` must exist.

## Figures

These come from `signoff sim signoff/blaze_rx.toml flow` at commit 333bac8 (exit 0, 1 min 8 s wall, 1 min 24 s CPU, 2 cores):

| figure | value | limit |
|---|---|---|
| flow.setup_slack_ns (slow, derated) | 13.919 | >= 0 |
| flow.hold_slack_ns (fast, derated) | 0.066 | >= 0 |
| flow.violations | 0 | <= 0 |

The worst setup path runs from `latch_arm` (falling edge) through the AND gate to output `latch`, with the 10 ns output budget. The worst hold path at fast is start_sync[0] to start_sync[1], which has no cell between the two stages. For the log, setup at the fast corner is 14.43 ns and hold at the slow corner is 0.224 ns. At CTS, 14 endpoints failed hold (with the margin) at fast. The flow fixed them with 8 delay cells, all on input paths with a 0 ns minimum delay against the tree's latency: cal_start, rst_n (removal), cmp, start_code and its all-ones decode. Detailed routing went from 113 violations to 0 in four iterations. No antenna violations were found. Repeated runs gave the same figures.

## Tool trouble

- The platform's tracks alternate between 0.48 and 0.42 um by layer, so they miss the cells' grid. With them (and the platform's adjustment of 0.05), the same design (at a hold margin of 0.1) took 83 s in detailed routing and 26 s in global routing, against 29 s and 7 s with ours. It went through 137 first-iteration violations and also reached 0. With the present settings, detailed routing takes 25 s.
- The router warns `DRT-0349 LEF58_ENCLOSURE with no CUTCLASS is not supported` for every cut layer of the kit's tech LEF. Those enclosure rules are therefore not in its DRC count. KLayout's deck would judge them. We have not run it here.
- CTS adds three dummy loads (`clkload0..2`) whose outputs float. They are the 3 unannotated drivers in `sta.log`, and OpenSTA lists them as "min capacitance" violators of 0 against 0. `flow/sta.tcl` reports only max slew, capacitance and fanout.
- ORFS does not track its configuration, so `run_flow.sh` deletes its own results, logs, reports and objects before each run. Otherwise a changed `config.mk` would leave a stale layout in `build/flow`.

Products (ODB, GDS, SPEF, reports) stay under `build/flow` or the signoff run folder and are not committed.
