# LNA core

The LNA is a differential inductively degenerated cascode. Each input device carries 2 mA, and its gate sits at vg through a 21 k rppd. A MIM from gate to source adds to Cgs, so the input resonates with the gate and source coils at 1.3 GHz while gm·Ls/C stays near 50 ohm a side. The cascode gates sit at vdd. The load is the Ld coil pair, a fixed MIM between tank_p and tank_n, a 4-bit bank and a PMOS varactor pair.

## Ports

| Port | Description |
|---|---|
| vdd, vss | supply, cascode gates at vdd |
| g_p, g_n | input gates, after the gate coils |
| s_p, s_n | input sources, to the source coils |
| d_p, d_n | cascode drains, joined to the tank at the top level |
| tank_p, tank_n | bank and varactor node, to the load coils |
| vg | gate bias from the replica in the bias block |
| vtune | varactor control, static, 0 V gives the highest capacitance |
| b3 to b0 | bank code, b3 is the MSB, a bit at vdd adds its capacitance |

## Coils

| Coil | Value (per side) |
|---|---|
| Lg | 12 nH |
| Ls | 2.1 nH |
| Ld | 4 nH |

We took Lg below 15 nH because the LNA gain reached 22.7 dB with Lg = 15 nH, which leaves too little of the IIP3 budget. A smaller Lg needs a larger Cgs extension, lowers the input Q and so the gain, and adds less coil noise.

## Bias

The input devices are w=160u l=0.13u ng=80. The bias block sets vg from a 1/5 copy of one input device under a 1/5 copy of its cascode, with the cascode copy's gate at vdd, so the copy runs at the input device's own drain voltage. The replica, its level shift and its mismatch are described in the bias notes.

Bench bias_current (`signoff sim signoff/blaze_rx.toml bias_current`, merged C-only extraction of the core, bias as schematic) gives the current a side below.

| Corner | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| LNA current a side (mA) | 1.980 | 1.872 | 1.912 | 2.019 |
| vg (V) | 0.561 | 0.656 | 0.594 | 0.536 |

At the crossings it spans 1.843 mA (ss, 1.08 V, −40 °C, best-case passives) to 2.077 mA (ff, 1.32 V, 85 °C, worst-case passives), and ten mismatch samples at the latter give 1.978 to 2.176 mA.

## Tuning

Each bank unit is two 111 fF MIMs (8.6u) with an NMOS switch between them, and the switch nodes are held at ground by rhigh when off. Bit n is 2^n repeated units. One unit moves the resonance by about 1.3 %. A unit has about 7.5 fF of differential capacitance when off. Its Q when on was 72 (55 at ss_cold) with 101 fF MIMs, and scales to about 65 (50 at ss_cold) with the larger ones, since the switch resistance is unchanged. The MIM size is set by the bottom of the range at 1.08 V and best-case MIMs, as described in the layout note.

The varactor is an accumulation-mode PMOS with its gate on the tank and its source, drain and n-well on vtune. It was chosen over an inversion-mode NMOS because its C-V is smoother and less dependent on the threshold, and because the well junction then loads vtune rather than the tank.

### Reading the load peak

The tune benches (tune in the main and crossings configurations, core_tune in the core's own) drive the tank by an AC current through 2 × 50 k, with the RF source held at AC ground through its 100 ohm. The peak is read from the tank's differential voltage over that current. Because the current enters at the tank, the cascode drains' junction and overlap capacitance and the drain wiring count as the tank sees them, and the input loop stays out of the reading (R4). The earlier benches divided by the drain current through 0 V sources between the drains and the tank, which left the drain side out and read f_max 1.1 to 1.3 % high.

The figures below are from `signoff sim signoff/blaze_rx.toml tune`, `signoff sim signoff/crossings.toml tune` and `signoff sim signoff/lna_core.toml core_tune` at commit 8b6d753, on the merged C-only extraction of the core (make extract) with the bias, mixer and detector as schematics. The last column is the old drain-current reading of the same netlist.

| Bench, corner | f_min (GHz) | f_max (GHz) | f_max, drain-current reading (GHz) |
|---|---|---|---|
| tune, tt | 1.1147 | 1.4815 | 1.4992 |
| tune, ss_cold | 1.0899 | 1.4319 | 1.4473 |
| tune, ss_hot | 1.0878 | 1.4288 | 1.4447 |
| tune, ff_cold | 1.1433 | 1.5400 | 1.5596 |
| tune, ss_lv_cold | 1.1305 | 1.4842 | 1.5013 |
| tune, ff_lv_hot | 1.1214 | 1.4781 | 1.4961 |
| tune, ss_bcs_lv_cold | 1.1760 | 1.5429 | 1.5623 |
| tune, ss_bcs_lv_hot | 1.1734 | 1.5391 | 1.5591 |
| tune, ss_bcs_hv_cold | 1.1526 | 1.5433 | 1.5626 |
| tune, ss_bcs_hv_hot | 1.1553 | 1.5393 | 1.5593 |
| tune, ff_wcs_lv_cold | 1.0842 | 1.4294 | 1.4450 |
| tune, ff_wcs_lv_hot | 1.0818 | 1.4264 | 1.4426 |
| tune, ff_wcs_hv_cold | 1.0637 | 1.4297 | 1.4453 |
| tune, ff_wcs_hv_hot | 1.0659 | 1.4266 | 1.4427 |
| core_tune, tt | 1.1213 | 1.4972 | 1.5154 |
| core_tune, ss_cold | 1.0961 | 1.4463 | 1.4621 |
| core_tune, ss_hot | 1.0939 | 1.4429 | 1.4592 |
| core_tune, ff_cold | 1.1504 | 1.5577 | 1.5779 |

Every row holds, but the top of the range keeps only 1.6 % over 1.404 GHz at ff, 1.08 V, 85 °C with worst-case passives, and 1.8 % at ss_hot, against the 2 % that we hold for layout changes. The bottom keeps 1.7 % under 1.196 GHz at its worst crossing (ss, 1.08 V, −40 °C, best-case passives).

### Fixed capacitor trim

A smaller XCf restores the margin. We tried it on a scratch copy of the schematic and of the merged extraction, with only the MIM's side changed, in the same three commands:

| XCf side (um) | Least f_max (GHz), at | Highest f_min (GHz), at |
|---|---|---|
| 26.4 (first drawn core) | 1.4264, ff_wcs_lv_hot | 1.1760, ss_bcs_lv_cold |
| 26.3 | 1.4304, ff_wcs_lv_hot | 1.1778, ss_bcs_lv_cold |
| 26.25 | 1.4325, ff_wcs_lv_hot | 1.1787, ss_bcs_lv_cold |
| 26.2 | 1.4345, ff_wcs_lv_hot | 1.1796, ss_bcs_lv_cold |
| 26.1 | 1.4385, ff_wcs_lv_hot | 1.1815, ss_bcs_lv_cold |

At 26.2u (about 16 fF less at typical MIM density) the least f_max is 2.2 % over 1.404 GHz and the highest f_min stays 1.4 % under 1.196 GHz. With 26.2u core_tune gives 1.4512 GHz at ss_hot and tune 1.4369 GHz at ss_hot. The core redrawn for its wiring resistance adds tank and drain capacitance of its own, so it takes 26.0u, which keeps 2.6 % at ff_wcs_lv_hot (the layout notes, section Results, give every corner and crossing).

## Results

Extracted core (merged fingers), with the mixer and detector as schematic loads (detector off, LO off), coils as above. From the full `signoff run signoff/blaze_rx.toml` on a clean clone of commit b25fb77 that the README's table also comes from, benches tune, noise, sparam and bias_current (the same figures as in the run of fba927b). The tune rows are the drain-current reading, which the current drive above replaces, and the bias_current row is the 1/20 replica that the bias section above replaces.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tune f_min_ghz | 1.122 | 1.097 | 1.095 | 1.151 |
| tune f_max_ghz | 1.499 | 1.447 | 1.445 | 1.560 |
| noise nf_db | 2.41 | 2.02 | 3.00 | 1.82 |
| sparam s11_db | −20.7 | −26.6 | −36.7 | −14.0 |
| sparam mu_min | 1.0051 | 1.0052 | 1.0050 | 1.0048 |
| bias_current lna_ma | 2.005 | 1.837 | 1.896 | 2.124 |

The least mu sits at 10 GHz, the top of the judged range, and clears 1 by under 0.5 %. It does not come from a feedback loop. Above a few GHz the two-port is almost unilateral (|S12·S21| is 5e-6 at 10 GHz), and then mu reduces to 1/|S22|. The output port is the tank, whose 2 pF of MIM, varactor and bank capacitance is nearly lossless at 10 GHz, so |S22| is 0.9955 and mu is 1.0045. The input side agrees: mu' (the same factor taken from port 1) is 1.030 there. A small margin on this row therefore measures how lossless the tank is at high frequency, not how close the amplifier is to oscillation. From `signoff sim signoff/blaze_rx.toml sparam --corner tt` on the schematic at commit 4890a9a, with the S-parameters read from its sparam.txt.
