# blaze-rx: 1.3 GHz receiver front end with a self-tuning load

blaze-rx converts a 1.3 GHz carrier to a 140 MHz IF in quadrature for a satellite-navigation receiver in IHP SG13G2, on sg13_lv devices at 1.2 V. A differential inductively degenerated cascode LNA drives two Gilbert mixers, I and Q. Each has an NMOS and a PMOS transconductor AC-coupled to the LNA's tank and an IF common-mode loop that sets its quad's current. One 1.16 GHz LO feeds a two-stage RC-CR polyphase and four limiting buffers (lo_quad), which drive the two quads 90° apart. The LNA's load is an LC tank whose capacitance is a 4-bit cap_cmim bank (about 1.2 % in frequency a step) and a MOS varactor on a static pin. Before use the chain tunes itself. With the LO and its buffers off and a −30 dBm tone at the input, a successive-detection detector measures the tank swing at each bank code, a comparator with output offset storage compares it with the held level of the previous code, and the hill-climb `cal_ctrl` keeps the best code. The conversion gain of each path then stays within 1 dB of the best code's over process, supply from 1.08 to 1.32 V, temperature from −40 to 85 °C, mismatch and coil spread.

```
 rf_p/n ─ Lg ─┬─ lna_core ─────────────── tank ─┬─ AC ─▶ mixer I ─▶ if_i_p/n
 (100 ohm)    │  input pair, cascode         Ld ┤               ▲ LO I
              Ls                 bank b[3:0] ───┤   lo_quad: polyphase, buffers ◀─ lo_p/n (1.16 GHz)
                                 varactor ──────┤               ▼ LO Q            (buffers off while cal_en is high)
                                                ├─ AC ─▶ mixer Q ─▶ if_q_p/n
                                                └─▶ detector ─▶ hold A / hold B ─▶ comparator ─▶ cal_ctrl ─▶ b[3:0]
 iref ─▶ bias ─▶ every gate bias, the IF common-mode reference    clk 20 MHz, rst_n, cal_start, start_code ─┘
```

For an RF tone above the LO the Q output lags the I output by 90°. An image-reject receiver combines the two after the IP. The image rejection quoted here is that of an ideal complex combiner, 10 log((1 + 2A cos φ + A²) / (1 − 2A cos φ + A²)) for a gain ratio A and a phase error φ of Q against I at 140 MHz, and leaves out the tank's own attenuation at the image (1.02 GHz).

The coils (Lg 12 nH, Ls 2.1 nH, Ld 4 nH a side) are lumped models with a Q of 7 at 1.3 GHz outside the drawn core.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | 100 ohm differential RF input, DC-blocked on the board, 100 pF a side |
| lo_p, lo_n | input | 1.16 GHz LO, 0 dBm available from 100 ohm differential, into lo_quad's polyphase (483 − j438 ohm differential at tt) |
| if_i_p, if_i_n | output | the I path's 140 MHz IF, for a load of 0.5 pF a side |
| if_q_p, if_q_n | output | the Q path's 140 MHz IF, for a load of 0.5 pF a side, lagging I by 90° |
| iref | input | 20 µA reference current into an NMOS diode |
| vtune | input | static varactor control, 0 V to vdd (0 V gives the lowest frequency) |
| clk | input | 20 MHz calibration clock |
| rst_n | input | asynchronous reset, active low, synchronised inside |
| cal_start | input | a rising edge after reset starts a calibration, no earlier than 40 µs after power-up (section Calibration) |
| start_code[3:0] | input | bank code before the first calibration and the climb's first code |
| done | output | high from the end of a calibration until the next accepted start |

The bank code `b[3:0]`, the phases `cal_en`, `trk_a`, `trk_b`, `az`, `latch` and the decision `cmp` run between `cal_ctrl` and the analog blocks, through kit buffers (sg13g2_buf_2).

## Calibration

Start a calibration no earlier than 40 µs after the supply and iref start to rise (bench bias_startup, which ramps both in 1 µs with 100 pF DC blocks and holds every bias current to its row at 40 µs). The LNA gates charge the blocks through the core's 21 k gate resistors, so a larger block needs a proportionally longer wait. A climb started while the gain is still rising ends on a wrong code, because each step looks better than the last.

The calibration tone is −30 dBm at 1.3 GHz with the LO off. A calibration runs as follows:
1. After reset the bank follows `start_code` and `cal_en` is low, so the detector and comparator draw no current.
   While `cal_en` is high the LO buffers are off, with their inputs pulled to a rail, so the quads do not switch and lo_quad draws only leakage.
2. A rising edge of `cal_start` (two clock cycles of synchronisation) raises `cal_en` and loads the start code. A start while a climb runs is ignored, and `rst_n` aborts a climb.
3. Each code takes a code period of three clock cycles (150 ns). In the first cycle the bank settles and the comparator stores its offset (`az`), in the second the free hold tracks the detector, and in the third it holds while the latch fires half a cycle later. The decision is read on the next edge.
4. In the first code period the detector and comparator settle while both holds track the start code's level. In the second both holds track it again after an offset storage.
5. The climb tries one step up, or down from code 15. While a step improves it goes on. When a step falls it returns to the last better code and stops. If the very first step falls it returns to the start code and climbs the other way, unless that is an end code. The code never leaves 0 to 15.
6. At the end `cal_en` falls and `done` rises, and the code holds until the next accepted start.

A climb takes at most 18 code periods, 54 clock cycles or 2.7 µs from the start. In the top bench at tt it took 0.87 µs from the rising edge of `cal_start` to `done` (start code 8, found code 7, bench top in the run named below).

## Electrical characteristics

| Parameter | Minimum | Typical (tt) | Maximum | Unit | Specification | Corners | From |
|---|---|---|---|---|---|---|---|
| Conversion gain, 1.3 GHz to 140 MHz, after calibration, weaker path | 22.5 | 23.4 | 24.5 | dB | ≥ 18 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Supply current in operation | 9.24 | 9.24 | 9.24 | mA | ≤ 10 | tt | LNA core extracted (C only), other blocks schematic |
| Calibrated gain below the best code, start codes 0 and 15 | 0 | 0 | 0 | dB | ≤ 1 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Calibrated gain below the best code, every start code, coils -5 to +5 % | 0 | 0.0109 | 0.0109 | dB | ≤ 1 | tt, ss_cold, ss_hot, ff_cold | model |
| The same over 10 mismatch samples at tt | 0 | 0 to 0.0286 | 0.0286 | dB | ≤ 1 | tt, 10 samples | model |
| Lowest load peak, code 15, vtune 0 | 1.09 | 1.12 | 1.15 | GHz | ≤ 1.196 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Highest load peak, code 0, vtune at vdd | 1.44 | 1.50 | 1.55 | GHz | ≥ 1.404 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| LNA noise figure at 1.3 GHz | 1.92 | 2.50 | 3.08 | dB | ≤ 4.5 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Front-end noise figure, an estimate from .noise | 2.39 | 3.16 | 3.96 | dB | ≤ 6.5 (stretch) | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| S11 at 1.3 GHz, 100 ohm differential | −28.2 | −28.2 | −18.1 | dB | ≤ −7 (≤ −10 stretch) | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Least stability factor mu, 0.1 to 10 GHz | 1.01 | 1.01 | 1.01 |  | ≥ 1 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (C only), other blocks schematic |
| Input IP3, two tones 1 MHz apart at 1.3 GHz | −15.2 | −10.3 | −9.66 | dBm | ≥ −20 | tt, ss_cold, ss_hot, ff_cold | model |
| Conversion gain, model against transistors | 0.0799 | 0.120 | 0.149 | dB | ≤ 1 | tt, ss_cold, ss_hot, ff_cold | model against LNA core extracted (C only), other blocks schematic |
| Input IP3, model against the transistors' two-tone | 0.685 | 0.685 | 0.685 | dB | ≤ 1.5 (own row) | tt | model against LNA core extracted (C only), other blocks schematic |
| Detector change for a 5.5 % swing rise, 35 to 250 mV | 4.14 | 6.31 to 9.87 | 15.5 | mV | ≥ 2 (own row) | tt, ss_cold, ss_hot, ff_cold | detector schematic |
| Comparator offset after storage, sigma of 10 samples | 0.142 | 0.142 | 0.142 | mV | ≤ 0.33 (own row) | tt, 10 samples | comparator schematic |
| Setup slack of cal_ctrl at 20 MHz, slow corner, 5 % derate | 13.9 | 13.9 | 13.9 | ns | ≥ 0 | slow Liberty | routed logic, OpenROAD |
| Hold slack of cal_ctrl, fast corner, 5 % derate | 0.0723 | 0.0723 | 0.0723 | ns | ≥ 0 | fast Liberty | routed logic, OpenROAD |
| Supply current in operation, −30 dBm at the input, 20 mismatch samples at tt | 9.11 | 9.11 to 9.59 | 9.59 | mA | ≤ 10 (own row) | tt, 20 samples | LNA core extracted (C only), other blocks schematic |
| Supply current during calibration | 8.61 | 8.61 | 8.61 | mA | ≤ 10 (own row) | tt | LNA core extracted (C only), other blocks schematic |
| Image rejection with ideal I/Q combining, at 140 MHz | 46.9 | 50.0 | 58.9 | dB | ≥ 30 (own row) | tt, ss_cold, ss_hot, ff_cold | bias, mixers and lo_quad schematics |
| The same over 10 mismatch samples at tt | 33.8 | 33.8 to 65.8 | 65.8 | dB | ≥ 30 (own row) | tt, 10 samples | bias, mixers and lo_quad schematics |
| I/Q gain error, Q over I at 140 MHz | −0.00164 | −0.000863 | −0.000863 | dB | ±0.25 (budget) | tt, ss_cold, ss_hot, ff_cold | bias, mixers and lo_quad schematics |
| The same over 10 mismatch samples at tt | −0.0933 | −0.0933 to 0.121 | 0.121 | dB | ±0.25 (budget) | tt, 10 samples | bias, mixers and lo_quad schematics |
| I/Q phase error, Q's lag behind I less 90° | −0.519 | 0.361 | 0.361 | ° | ±2 (budget) | tt, ss_cold, ss_hot, ff_cold | bias, mixers and lo_quad schematics |
| The same over 10 mismatch samples at tt | −1.33 | −1.33 to 2.35 | 2.35 | ° | ±2 (budget) | tt, 10 samples | bias, mixers and lo_quad schematics |
| Mixer quad current a side, LO on, both paths | 0.597 | 0.601 to 0.601 | 0.603 | mA | ≥ 0.5 (own row) | tt, ss_cold, ss_hot, ff_cold | bias, mixers and lo_quad schematics |
| Phase margin of the mixer's IF common-mode loop | 64.9 | 71.3 | 77.1 | ° | ≥ 45 (own row) | tt, ss_cold, ss_hot, ff_cold | mixer and bias schematics |
| Conversion gain at the best code, no climb | 21.8 | 22.8 | 23.8 | dB | ≥ 18 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (R and C), other blocks schematic |
| LNA gain at 1.3 GHz, best code | 18.3 | 19.0 | 19.8 | dB | ≥ 16 (own row) | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (R and C), other blocks schematic |
| LNA noise figure at 1.3 GHz | 2.03 | 2.67 | 3.30 | dB | ≤ 4.5 (3.5 design target) | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (R and C), other blocks schematic |
| S11 at 1.3 GHz, 100 ohm differential | −27.0 | −23.0 | −16.7 | dB | ≤ −7 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (R and C), other blocks schematic |
| Least stability factor mu, 0.1 to 10 GHz | 1.01 | 1.01 | 1.01 |  | ≥ 1 | tt, ss_cold, ss_hot, ff_cold | LNA core extracted (R and C), other blocks schematic |

The table was printed by `python -m blaze_rx.datasheet build/signoff/blaze_rx/spec/values.csv build/signoff/lna_core_rc/spec/values.csv` from the run named below, to three significant figures; the least stability factor mu is 1.0053 to 1.0061 on the capacitance-only extraction and 1.0098 to 1.0108 on the RC extraction to five. The main configuration's transistor figures simulate Magic's capacitance-only extraction of the LNA core with each device's fingers merged. The last five rows come from the configuration that simulates Magic's resistance and capacitance extraction of the core with the fingers as drawn (the core's noise figure, LNA gain, S11, stability and the chain's conversion gain at the best code found by an AC sweep, without a climb). In both the bias, the two mixers, lo_quad, the detector and the comparator are schematics with estimated wire loads, so signoff labels every such row "met on the schematic". Model figures come from the Verilog-A model (model/blaze_rx.va), whose parameters the model bench takes from block simulations at the same corner. The corners are tt (1.2 V, 27 °C), ss_cold (1.08 V, −40 °C, worst-case passives), ss_hot (1.08 V, 85 °C, worst-case passives) and ff_cold (1.32 V, −40 °C, best-case passives). The crossings of the ranges beyond these four are judged in the same run by the crossings configuration, whose figures are summed up in the project overview, section Results.

The run is `.ci/run` (`make` beside `make test`, which runs `signoff run` on each configuration) on a clean clone of commit 7c36dc9 with an empty HOME, which ended in SIGNOFF PASS in all four configurations with every planted fault caught, in 122.8 minutes (the project overview, section CPU time). The rows marked "budget" are stretch rows for the I/Q budgets of the design, which gate nothing. One of the ten mismatch samples misses the phase budget (2.35°) while its image rejection, 33.8 dB, meets its own row.

### Supply current

| Mode | tt | ss_cold | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| In operation, LO on (mA) | 9.24 | 8.78 | 8.82 | 9.70 | ≤ 10 at tt |
| In operation, 20 mismatch samples, bench supply (mA) | 9.11 to 9.59 | | | | ≤ 10 at tt, each sample (own row) |
| During calibration, LO and its buffers off (mA) | 8.61 | 8.36 | 8.22 | 8.93 | ≤ 10 at tt (own row) |
| lo_quad alone in operation, bench quadrature (mA) | 1.23 | 0.95 | 0.99 | 1.65 | |
| lo_quad alone with cal_en high, bench quadrature (nA) | 6.4 | 0.27 | 8.6 | 7.5 | |

The chip's figures come from bench top, averaged over 100 ns in operation and over whole code periods of the climb during calibration (LNA core extracted, C only, other blocks schematics), in the run named above. Bench supply draws the reference's 20 µA from vdd and counts it, holds code 7 and the other controls through kit buffers, feeds −30 dBm at 1.3 GHz through 100 pF blocks with the LO on, and averages over 50 to 100 ns, in each of 20 mismatch samples at tt in the same run. The specification holds the supply current at the typical corner only, with mismatch.

### Mixer: complementary against NMOS transconductor

| Figure | Bench | NMOS, tt | Complementary, tt | NMOS, ss_hot | Complementary, ss_hot |
|---|---|---|---|---|---|
| Conversion gain, tank to IF (dB) | mixer | 4.17 | 4.30 | 3.95 | 3.95 |
| Mixer IIP3 at the tank, two 0.2 V tones (V peak differential) | mixer | 1.041 | 0.973 | 0.953 | 0.925 |
| Front-end noise figure estimate (dB) | noise | 3.15 | 3.12 | 3.94 | 3.92 |
| Mixer supply current, LO on (mA) | mixer | 1.93 | 1.53 | 1.85 | 1.51 |
| Chain IIP3, two tones 1 MHz apart (dBm) | model | −11.98 | −10.43 | −12.09 | −10.83 |

The first four rows are schematic runs of one mixer at commits 645e6bf and c60441a, the chain's IIP3 comes from the model in the CI runs of ea8f3d6 and 02da72e (mixer notes, section "Comparison with the NMOS transconductor").

## Curves

Each curve is drawn by `make plots` (`python -m blaze_rx.plots build/signoff/blaze_rx/spec doc/plots`) from the run named above, and the layout by `make layout-plot`.

![Conversion gain and tank gain by bank code at the four corners](plots/cg_by_code.png)

The model's conversion gain at each code (solid) is its envelope view's tank gain at 1.3 GHz plus the mixer block's conversion gain. The dashed curves are the transistors' AC tank gain. The calibration keeps the code at the top of each solid curve.

![Tank impedance at both ends of the tuning range](plots/tuning.png)

![IF spectrum in operation at tt](plots/if_spectrum.png)

![Both IF outputs in operation at tt](plots/if_outputs.png)

![Two-tone IF output of the model at tt](plots/two_tone.png)

![Bank code during calibration at the four corners](plots/calibration.png)

![Drawn LNA core](plots/lna_core_layout.png)
