# LNA core layout

The core is drawn by `layout/lna_core.py` from the kit's own PCells. `layout/pcells.py` runs each PCell once under KLayout's Python and writes it to `build/pcells/`, and gdstk places the devices and adds every wire as a straight rectangle. `make layout` writes `build/gds/lna_core.gds`, and `make layout-plot` redraws `doc/plots/lna_core_layout.png`. The coils stay off the core, as in the chain's netlist.

![lna_core layout, drawn from build/gds/lna_core.gds](plots/lna_core_layout.png)

## Floorplan

The p side lies left of the vertical axis at x = 0 and the n side right of it. From the bottom up:

- Gate resistors (rppd, 0.5u x 40u), lying along x with their vg ends joined on the axis.
- Gate and source buses on Metal3, then the input row: four halves of 80u ng=40 in the order p n n p.
- A ptap row, the xp and xn buses, a second ptap row, then the cascode row: four halves of 40u ng=20, each centred over the input half of its side.
- The d_p, d_n and vdd buses, the ntap row on vtune, and the two varactors (210u/0.5u ng=42), mirrored in one n-well.
- The fixed capacitor (26.4u MIM) centred on the axis.
- The bank: 15 units at a pitch of 10.8 um stacked along the axis, each with its 8.6u MIMs Ca left and Cb right of the switch.

The Cgs capacitors (24.2u) sit at the two outer edges beside the input row. The tank nets run up the bank as two TopMetal1 spines over the unit capacitors' top plates, and vss runs as two Metal2 spines at x = ±56 um that collect every ptap. The bank's bit lines run on Metal3 at the left of the bank.

Every transistor has a poly gate bar with one contact per finger. Sources reach a Metal2 rail at one end of the fingers and drains a rail at the other end, each rail a single via row. Metal2 stubs carry the rails to the Metal3 buses, and Metal1 stubs carry the gate bars. Only the nets of one side cross the other side's buses, and always on another metal.

| Port | Metal | Place |
|---|---|---|
| g_p, g_n, s_p, s_n | Metal3 | buses below the input row |
| d_p, d_n, vdd | Metal3 | buses above the cascode row |
| vg | Metal1 | joined ends of the gate resistors |
| vtune | Metal1 | ntap row under the varactors |
| tank_p, tank_n | TopMetal1 | spines over the bank |
| b3, b2, b1, b0 | Metal3 | bit lines left of the bank |
| vss | Metal2 | spines at x = ±56 um |

## Matching

- Each input device is drawn as two halves in a p n n p row, so both sides share the row's centre as centroid. The netlist lists the halves as two devices a side (XM1pa and XM1pb, for example), which LVS merges.
- The cascodes follow the same order and are split the same way.
- The bank units are stacked in the order 1 2 2 3 3 3 3 0 3 3 3 3 2 2 1 from the bottom. The eight MSB units fill the middle, and the single LSB unit sits at the exact centre because 15 units cannot be mirrored otherwise.
- The Cgs capacitors, the varactors, the unit capacitors and the bank resistors are mirror images about the axis.

Two asymmetries remain. The fixed capacitor's bottom plate (Metal5) is tank_n, which gives tank_n about 7 fF more to vss than tank_p. Every switch gate also reaches its bit line on the p side. Both are small against the tank's 3 pF a side.

## Results

From `signoff run signoff/lna_core.toml` on the layout with 8.6u bank MIMs and a 26.4u fixed MIM (all checks pass, the planted fault is caught by LVS):

| Figure | Value |
|---|---|
| DRC, kit deck (density and antennas not run) | 0 errors |
| LVS | unique match after netgen merges parallel fingers |
| Area | 36,270 um² (155.0 um x 234.0 um) |
| Wiring capacitance, C extraction | 836 fF in all |
| tank_p, tank_n | 70 fF, 77 fF (25 fF of each to vtune) |
| d_p, d_n | 22 fF, 26 fF |
| Each bank switch node | 7.7 to 8.1 fF, of which 3.2 fF to the unit's other node |

The row core_tuning_high (bench/core_tune.spice) judges the core alone with the coils, the bias block and a source, but no mixer or detector, at code 0 and vtune at vdd, against the limit of tuning_high (at least 1.404 GHz). The extracted column is the merged netlist in that same run. The schematic column is from `signoff sim signoff/lna_core.toml core_tune --corner tt,ss_hot --schematic -j 2`, with the wire estimates already removed from the netlist.

| Corner | f_max extracted (GHz) | f_max schematic (GHz) |
|---|---|---|
| tt | 1.515 | 1.536 |
| ss_cold | 1.462 | |
| ss_hot | 1.459 | 1.479 |
| ff_cold | 1.578 | |

The chain's tune bench runs on the merged extracted core. From `signoff sim signoff/blaze_rx.toml tune --corner tt,ss_cold,ss_hot,ff_cold -j 2` and `signoff sim signoff/crossings.toml tune` at all ten crossings:

| Corner | f_min (GHz) | f_max (GHz) |
|---|---|---|
| tt | 1.122 | 1.499 |
| ss_cold | 1.097 | 1.447 |
| ss_hot | 1.095 | 1.445 |
| ff_cold | 1.151 | 1.560 |
| ss_lv_cold | 1.138 | 1.501 |
| ff_lv_hot | 1.129 | 1.496 |
| ss_bcs_lv_cold | 1.185 | 1.562 |
| ss_bcs_lv_hot | 1.182 | 1.559 |
| ss_bcs_hv_cold | 1.161 | 1.563 |
| ss_bcs_hv_hot | 1.164 | 1.559 |
| ff_wcs_lv_cold | 1.091 | 1.445 |
| ff_wcs_lv_hot | 1.089 | 1.443 |
| ff_wcs_hv_cold | 1.070 | 1.445 |
| ff_wcs_hv_hot | 1.073 | 1.443 |

The highest f_min is 1.185 GHz at ss_bcs_lv_cold, 0.96 % under the 1.196 GHz of tuning_low. The lowest f_max is 1.443 GHz at ff_wcs_lv_hot, 2.7 % over the 1.404 GHz of tuning_high.

The extracted core's f_max is about 1.4 % under the schematic's (table above), because the bank's off state is sensitive to the capacitance of its switch nodes (estimated at 2 fF, extracted at 8 fF) and the tank carries more wiring than the 60 fF a side that was estimated. The bottom of the range barely moves, since at code 15 the switches are on and those nodes no longer count.

On the same extracted core, bench chain_gain gives a calibrated gain of 24.53 dB at tt (code 7) and 22.93 dB at ss_hot (code 4) (`signoff sim signoff/blaze_rx.toml chain_gain --corner tt,ss_hot -j 2`). At tt, bench noise gives an LNA noise figure of 2.41 dB and a front-end estimate of 3.04 dB, and bench sparam gives S11 of −20.7 dB and mu_min of 1.0051 at 10 GHz (`signoff sim signoff/blaze_rx.toml noise --corner tt` and `... sparam --corner tt`). The other corners of these benches, and top and cal, were not run on this layout.

## Simulated netlist

Magic writes every gate finger as its own transistor, nearly 500 in the core, and the chain benches then ran about five times slower than on the schematic (bench chain_gain at tt took over 3 CPU minutes against under a minute). `make extract` therefore runs `signoff extract` and `layout/merge_fingers.py`, which joins the fingers of each device into one instance with the total width, ng equal to the finger count, and the drain and source areas and perimeters of all its fingers. Every parasitic capacitor of Magic's netlist is kept. Both configurations name the merged netlist as `extracted`, and in `signoff run signoff/lna_core.toml` it passes LVS and pex against the schematic.

The merged netlist is the form the kit's models expect for a multi-finger PCell. They divide the outer fringe capacitance by ng, so Magic's one-finger devices carry it once per finger and read about 1.4 % lower in frequency. Bench core_tune on Magic's own netlist gave f_max 1.492 GHz at tt and 1.438 GHz at ss_hot, and on the merged one 1.513 and 1.456 GHz (`signoff sim` of each, at the commit that added the merge). Both meet 1.404 GHz.

## Failures met

### The Cgs bottom plates were left open

LVS found each Cgs bottom plate (Metal5) on a net of its own. The via stack from the source bus was placed 0.3 um outside the plate's inner edge instead of inside it, because the sign of the offset was wrong. It now lands inside the plate.

### Varactor gate pads too close to the strips

DRC (M1.b, 0.18 um) flagged the Metal1 landing pads of the varactor gate stacks. A pad of 0.42 um centred on the gate bar reached within 0.17 um of the source and drain strips. The pads now sit on the bar's upper edge.

### TopMetal1 too close to the fixed capacitor

DRC (TM1.b, 1.64 um) flagged the tank_n plate and spine next to the fixed capacitor. The 26.5u MIM's PCell draws its TopMetal1 plate only 0.02 um inside the MIM, where the 8.2u unit's is 0.32 um inside, so the spacing planned from the unit was 0.3 um short. The tank_n TopMetal1 now keeps 1.64 um from the plate as drawn.

### Rails over the fingers loaded the bank's off state

The first layout ran each Metal2 rail over half of the finger, across every strip of the other terminal. The extraction then gave 4.3 fF between a bank switch's two nodes, and core f_max at tt was 1.487 GHz. With single via rows at the finger ends it is 3.2 fF and 1.492 GHz.

### The bottom of the tuning range missed at low supply and best-case MIMs

With 8.2u bank MIMs and a 26.5u fixed MIM, the crossings ss_bcs_lv_cold and ss_bcs_lv_hot gave f_min 1.201 and 1.198 GHz on the merged extracted core, over the 1.196 GHz of tuning_low (`signoff sim signoff/crossings.toml tune`). The varactor gives less capacitance at 1.08 V, and best-case MIMs shift the whole range up. The range ratio there was 1.30, so the code-15 end lacked capacitance while the code-0 end had none to spare at worst-case MIMs.

The bank MIMs were enlarged to 8.6u (about 111 fF), which adds about 3 % of capacitance at code 15 but almost nothing at code 0, where the off switches and their nodes set the unit's capacitance. The fixed MIM was trimmed to 26.4u so that the top of the range moved up a little instead of down. Before the redraw, we changed only the MIM sizes in the schematic and in the merged netlist and ran `signoff sim` of bench tune at ss_bcs_lv_cold, ss_bcs_lv_hot, tt and ss_hot. With the 26.5u fixed MIM, f_min at ss_bcs_lv_cold was 1.190 GHz for 8.45u units and 1.187 GHz for 8.5u, and f_max at ss_hot fell by under 1 MHz. With 8.5u units, trimming the fixed MIM to 26.3u raised f_min by 0.3 % and f_max by 0.6 %. The redrawn layout gives the figures above: f_min 1.185 GHz at ss_bcs_lv_cold and f_max 1.445 GHz at ss_hot, against 1.442 GHz before on the same merged netlist.

The unit pitch grew from 10.4 to 10.8 um and the core by 6 um in height. The PCell draws the unit's TopMetal1 plate 0.52 um inside an 8.6u MIM, where it was 0.32 um inside an 8.2u one, so the tank spines now take their x positions from the plate as drawn. The 26.4u PCell draws its plate 0.03 um outside the MIM, and the tank_n TopMetal1 keeps 1.77 um from it.

### make extract fails on the project's own netlist

With `extracted` set in a configuration, `signoff extract` checks that file against the schematic and against Magic's capacitance, then writes it back as `build/extracted/lna_core.spice` instead of Magic's netlist. `make extract` therefore fails in a fresh clone (the merged file does not exist yet) and after any layout change (layout/merge_fingers.py then gets the merged netlist and stops at its first merged device). The merged netlist of this layout was made from Magic's netlist written by `signoff extract` with a copy of the core configuration that leaves out `extracted`, followed by layout/merge_fingers.py. `signoff/lna_core.toml` now names the merged netlist through a variable, and `make extract` runs `signoff extract -D merged=` into `build/extracted/magic/`, so it reads Magic's own netlist in a fresh clone and after every layout change.
