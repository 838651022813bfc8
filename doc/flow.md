# cal_ctrl through the kit's OpenROAD flow

We take `rtl/cal_ctrl.sv` through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) with `bash flow/run_flow.sh`, the command of bench `flow`. The script runs the flow with `flow/config.mk` into the run folder (or `build/flow`), from an empty work folder each time because ORFS does not track its configuration. It then times `6_final.odb` with the flow's `6_final.spef` in one OpenROAD session (`flow/sta.tcl`), reads the route step's own reports and prints `setup_slack_ns`, `hold_slack_ns` and `violations`. A failed step or a figure that can't be read stops it with a message and exit 1. Rows flow_setup, flow_hold and flow_route judge the three figures.

This is the flow's own view of the block, not a block sign-off. We run no KLayout DRC or LVS on it (the flow's `make lvs` fails as installed), and the SDC does not follow signoff's port-budget scheme.

## Set-up

- Yosys reads the RTL with its built-in `read_slang` and maps it against the typical Liberty. The result has 29 registers and 189 cells (2,945 um²) with no warnings. The negedge `latch_arm` becomes a rising-edge flop behind its own clock inverter, and the set-to-1 registers of the start synchroniser become reset flops with inverted data.
- The floorplan is at 35 % utilisation (die 126.7 by 126.7 um, core 91.2 by 86.9 um) with a placement density of 0.60. The platform's 17.5 um core margin holds the power rings.
- The clock is 20 MHz on `clk`, with 0.2 ns of setup and 0.05 ns of hold uncertainty. The tree uses a cluster size of 8, because Liberty's fanout limit of 8 binds the tree too, and a root buffer distance of 100 um.
- The inputs rst_n, cal_start and start_code get 10 ns of input delay at most and 0 at least. cmp gets 30 ns, because it settles after the latch strobe, which rises on the falling clock edge (25 ns), plus the comparator's regeneration. The outputs get 10 ns and a 10 fF load each, and the inputs are driven by sg13g2_buf_4.
- The flow repairs at both Liberty corners (`CORNERS = slow fast`, slow at 1.08 V and 125 °C, fast at 1.32 V and −40 °C) with a hold margin of 0.05 ns and a setup margin of 0.1 ns. The 5 % derate (`set_timing_derate -early 0.95 -late 1.05`) is in the SDC, so the flow repairs against the timing that the bench checks, and `flow/sta.tcl` sets it again after reading the SDC. The timer reads the flow's one RCX extraction for both corners, with propagated clocks.
- Routing uses tracks on the cells' grid on Metal1 to Metal5 (0.48 um in x, 0.42 um in y) and a global-routing layer adjustment of 0.3. Fill cells without decaps (sg13g2_fill_1, 2, 4 and 8) are placed before detailed routing, so the router's DRC count covers them, and the stock fill step after routing places none.
- Setup slack is the worst at the slow corner and hold slack the worst at the fast corner. Both include recovery and removal of the asynchronous reset. `violations` is the router's last violation count (DRT-0199), checked against the entries of `5_route_drc.rpt`, plus the net violations of the antenna check after detailed routing (ANT-0002).

## Figures

From `signoff sim signoff/blaze_rx.toml flow` at commit 333bac8 (1 min 8 s, 1 min 24 s of CPU on 2 cores). The CI run's figures are in the README.

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow corner, derated (ns) | 13.919 | ≥ 0 |
| Hold slack, fast corner, derated (ns) | 0.066 | ≥ 0 |
| Routing and antenna violations | 0 | 0 |

After routing there are 228 logic cells (3,344 um², 42 % of the core): 29 registers, 9 clock buffers, 4 clock inverters, 37 buffers from port buffering and timing repair (8 of them hold delay cells) and 149 gates and inverters, plus 457 fill cells. The worst setup path runs from `latch_arm` through the AND gate to output `latch` against its 10 ns output budget. The worst hold path at the fast corner is start_sync[0] to start_sync[1], which has no cell between the two stages. Setup at the fast corner is 14.43 ns and hold at the slow corner 0.224 ns. Detailed routing went from 113 violations to 0 in four iterations, and no antenna violation was found. Repeated runs gave the same figures.

## Tool trouble

- With a hold margin of 0.1 ns the repair also put delay cells between the stages of both synchronisers (reset_sync, and start_sync to start_seen), for 0.135 ns of hold slack. At 0.05 ns every hold cell lies on an input path and setup does not move.
- The platform's own tracks alternate between 0.48 and 0.42 um by layer and so miss the cells' grid. With them and the platform's layer adjustment of 0.05, the same design took 83 s in detailed routing and 26 s in global routing, against 29 s and 7 s with ours.
- The router warns `DRT-0349 LEF58_ENCLOSURE with no CUTCLASS is not supported` for every cut layer of the kit's tech LEF, so those enclosure rules are not in its count. KLayout's deck would judge them, and we have not run it.
- CTS adds three dummy loads (`clkload0` to `clkload2`) whose outputs float. They are the three unannotated drivers in `sta.log`, and OpenSTA lists them as min-capacitance violators of 0 against 0, so `flow/sta.tcl` reports only max slew, capacitance and fanout.
