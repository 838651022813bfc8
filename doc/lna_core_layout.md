# LNA core layout

The core is drawn by `layout/lna_core.py` from the kit's own PCells. `layout/pcells.py` runs each PCell once under KLayout's Python and writes it to `build/pcells/`, and gdstk places the devices and adds every wire as a straight rectangle. `make layout` writes `build/gds/lna_core.gds`, and `make layout-plot` redraws `doc/plots/lna_core_layout.png`. The coils stay off the core, as in the chain's netlist.

![lna_core layout, drawn from build/gds/lna_core.gds](plots/lna_core_layout.png)

## Floorplan

The p side lies left of the vertical axis at x = 0 and the n side right of it. From the bottom up:

- Gate resistors (rppd, 0.5u x 40u) in one row below the input's bands.
- Under each input half, from the bottom up: its own Cgs MIM (17.1u, half of the side's 0.88 pF), its source band and its gate band, each as wide as the half and stacked on Metal3 to Metal5 with filled via arrays. The gate band also carries TopMetal1 down over the Cgs top plate.
- The input row: four halves of 80u ng=40 in the order p n n p, with 0.75 um source and drain rails of two via rows.
- A ptap row, the xp and xn buses, a second ptap row, then the cascode row: four halves of 40u ng=20, each centred over the input half of its side.
- The d_p, d_n and vdd buses, the ntap row on vtune, and the two varactors (210u/0.5u ng=42), mirrored in one n-well, their gate bars strapped on Metal1 to Metal5 along their length with TopVia1 into the tank plates.
- The fixed capacitor (26.0u MIM) centred on the axis.
- The bank: 15 units at a pitch of 10.8 um stacked along the axis, each with its 8.6u MIMs Ca left and Cb right of the switch.

The tank nets run up the bank as two TopMetal1 spines over the unit capacitors' top plates, and vss runs as two Metal2 spines at x = ±56 um that collect every ptap. The bank's bit lines run on Metal3 at the left of the bank.

Every transistor has a poly gate bar with one contact per finger. Sources reach a Metal2 rail at one end of the fingers and drains a rail at the other end, each rail a single via row. Metal2 stubs carry the rails to the Metal3 buses, and Metal1 stubs carry the gate bars. Only the nets of one side cross the other side's buses, and always on another metal.

| Port | Metal | Place |
|---|---|---|
| g_p | TopMetal2 | strap joining the p halves' gate bands, on the axis |
| g_n | TopMetal1 | joined n gate bands, on the axis |
| s_p, s_n | Metal5 | source bands, on the axis |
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

## Input wiring

The first drawn core ran 0.6 um gate and source buses on Metal3 along the whole p n n p row and took its ports at one end, so the fingers far from the port saw tens of squares of thin metal in series with the gate and the degeneration. The redrawn core feeds each input half from the middle:
- The source rail of every half is 0.75 um wide with two via rows, and Metal2 runs from it down past the gate feeds to the half's source band.
- Eight via stacks a half carry the gate from its band up through that Metal2 to the Metal1 strip under the poly bar, so the gate current of a finger travels at most an eighth of the half along Metal1.
- The gate and source bands are as wide as the half and stacked on Metal3 to Metal5 with filled via arrays. The gate band continues on TopMetal1 over the half's own Cgs MIM (17.1u), whose bottom plate joins the source band.
- The two n halves meet across the axis on their bands. The p halves, at the outer ends, join on a TopMetal2 strap for the gate and a stacked band under their MIMs for the source. Every port sits on the axis, so both halves of a side see the same wiring and the common centroid holds for the wiring too.

On the tank side the varactor gate bars are strapped on Metal1 to Metal5 along their length, with TopVia1 into the tank plate above, and the fixed capacitor and the bank reach the tank spines through filled TopVia1 arrays. Via arrays of more than three rows and columns keep the wider cut spacing of rules V2.b1 to V4.b1.

## Results

Magic's resistance and capacitance extraction (`parasitics = "rc"`, fingers as drawn) is what the core is judged on for its noise, gain and match. Magic ties each piece of conductor that reaches no device terminal to ground through 1e15 ohm (`Rfloat`), so that every node has a DC path. In this core these are the 32 bodies of the rhigh and rppd resistors, which carry only their capacitance. A net's other pieces are named NET__labelNxtM.

Before the redraw, on commit 5da08a6 (`signoff extract` and `signoff sim` of a copy of the configuration with `parasitics = "rc"`; chain_gain at tt only):

| Figure | tt | ss_hot |
|---|---|---|
| LNA noise figure (dB) | 5.07 | 6.14 |
| LNA gain (dB) | 15.76 | 14.72 |
| S11 (dB) | −14.05 | −13.71 |
| Conversion gain at the best code (dB) | 20.00 (code 6) | |

The redrawn core, from `signoff run signoff/lna_core_rc.toml` on the commit that merged it (the bias, mixer, detector and comparator as schematics):

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| LNA noise figure (dB) | 2.68 | 2.25 | 3.35 | 2.01 | 4.5, design target 3.5 |
| LNA gain (dB) | 19.2 | 19.1 | 18.3 | 20.1 | 16 (own row) |
| S11 (dB) | −22.8 | −17.4 | −16.3 | −26.5 | −7 |
| Least stability factor mu | 1.0106 | 1.0097 | 1.0103 | 1.0106 | 1 |
| Conversion gain at the best code (dB) | 23.3 | 24.2 | 21.8 | 24.4 | 18 |

The same configuration's planted fault, lna_source_band_one_via, joins each half's source Metal2 to its band through a single Via2. It gives 3.66 dB at ss_hot, which row core_nf_target (3.5 dB) catches. Two other slips were tried on the way and stay under every row, because the wiring has margin: a 2 x 2 Via2 array in place of the filled one gave 3.43 dB at ss_hot, and one single-cut gate stack a half instead of eight 2 x 4 arrays gave 3.46 dB (`signoff sim signoff/lna_core_rc.toml noise --corner tt,ss_hot` on each patched layout).

`signoff run signoff/lna_core.toml` on the same commit passes DRC (kit deck, density and antennas not run), LVS and the RC extraction, with an area of 28,677 um² against 36,270 um² before, and its planted fault lna_bank_stack_short is caught by LVS. Its row core_tuning_high, bench core_tune on the RC netlist with fingers unmerged, gives f_max 1.486, 1.438, 1.434 and 1.544 GHz at tt, ss_cold, ss_hot and ff_cold.

The tune benches of the main and crossings configurations drive the tank by current (see the LNA notes) and run on the merged C-only netlist. With the fixed MIM trimmed to 26.0u (below) they give, from `signoff sim signoff/blaze_rx.toml tune` and `signoff sim signoff/crossings.toml tune` on the same commit:

| Corner | f_min (GHz) | f_max (GHz) |
|---|---|---|
| tt | 1.121 | 1.495 |
| ss_cold | 1.096 | 1.446 |
| ss_hot | 1.094 | 1.442 |
| ff_cold | 1.149 | 1.553 |
| ss_lv_cold | 1.137 | 1.498 |
| ff_lv_hot | 1.128 | 1.492 |
| ss_bcs_lv_cold | 1.182 | 1.556 |
| ss_bcs_lv_hot | 1.180 | 1.552 |
| ss_bcs_hv_cold | 1.158 | 1.557 |
| ss_bcs_hv_hot | 1.161 | 1.553 |
| ff_wcs_lv_cold | 1.090 | 1.443 |
| ff_wcs_lv_hot | 1.088 | 1.440 |
| ff_wcs_hv_cold | 1.070 | 1.443 |
| ff_wcs_hv_hot | 1.072 | 1.440 |

The lowest f_max is 1.440 GHz at ff_wcs_lv_hot, 2.6 % over 1.404 GHz, and the highest f_min 1.182 GHz at ss_bcs_lv_cold, 1.2 % under 1.196 GHz.

## Simulated netlist

Magic writes every gate finger as its own transistor, nearly 500 in the core, and the chain benches then ran about five times slower than on the schematic (bench chain_gain at tt took over 3 CPU minutes against under a minute). `make extract` therefore runs `signoff extract` and `layout/merge_fingers.py`, which joins the fingers of each device into one instance with the total width, ng equal to the finger count, and the drain and source areas and perimeters of all its fingers. Every parasitic capacitor of Magic's netlist is kept. Both configurations name the merged netlist as `extracted`, and in `signoff run signoff/lna_core.toml` it passes LVS and pex against the schematic.

The merged netlist is the form the kit's models expect for a multi-finger PCell. They divide the outer fringe capacitance by ng, so Magic's one-finger devices carry it once per finger and read about 1.4 % lower in frequency. Bench core_tune on Magic's own netlist gave f_max 1.492 GHz at tt and 1.438 GHz at ss_hot, and on the merged one 1.513 and 1.456 GHz (`signoff sim` of each, at the commit that added the merge). Both meet 1.404 GHz.

## Failures met

### Via arrays at the single-cut spacing

The first redraw filled the bands with Via2 to Via4 arrays at the 0.22 um spacing of a single row. DRC reported 1,804 V2.b1 and 5,299 each of V3.b1 and V4.b1, the wider spacing that arrays of more than three rows and three columns need. The fill now spaces those cuts 0.29 um apart.

### The top of the range lost its margin to the wiring and the drain side

With the drains counted by the current-driven tune benches, the redrawn core with the 26.4u fixed MIM gave f_max 1.4234 GHz at ff_wcs_lv_hot, 1.4 % over 1.404 GHz, against the 2 % that we keep (the wider drain rails and the strapped varactor gates add tank capacitance). The fixed MIM was trimmed to 26.0u, which gives 1.440 GHz there and moves the highest f_min from 1.175 to 1.182 GHz.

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
