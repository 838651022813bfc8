# blaze-rx

blaze-rx is a 1.3 GHz receiver front end for IHP SG13G2 (sg13_lv devices at 1.2 V). A differential inductively degenerated cascode LNA drives two Gilbert mixers, I and Q, which convert to a 140 MHz IF with a 1.16 GHz LO. Each mixer has an NMOS and a PMOS transconductor AC-coupled to the LNA's tank, so that the PMOS gm adds to the NMOS gm while its current is taken from the NMOS current, and an IF common-mode loop that sets the quad's current. A two-stage RC-CR polyphase and limiting buffers (lo_quad) make the four LO phases. The LNA load is an LC tank tuned by a 4-bit cap_cmim bank and a MOS varactor on a static pin. Before use the chain tunes itself: with the LO and the LO buffers off and a −30 dBm tone at the input, a successive-detection detector measures the tank swing at each bank code, a comparator with output offset storage compares it with the held level, and a hill-climb in SystemVerilog keeps the best code.

```
 rf_p/n ─ Lg ─┬─ lna_core ─────────────── tank ─┬─ AC ─▶ mixer I ─▶ if_i_p/n
 (100 ohm)    │  input pair, cascode         Ld ┤               ▲ LO I
              Ls                 bank b[3:0] ───┤   lo_quad: polyphase, buffers ◀─ lo_p/n (1.16 GHz)
                                 varactor ──────┤               ▼ LO Q            (buffers off while cal_en is high)
                                                ├─ AC ─▶ mixer Q ─▶ if_q_p/n
                                                └─▶ detector ─▶ hold A / hold B ─▶ comparator ─▶ cal_ctrl ─▶ b[3:0]
 iref ─▶ bias ─▶ every gate bias, the IF common-mode reference    clk 20 MHz, rst_n, cal_start, start_code ─┘
```

Q lags I by 90° for an RF tone above the LO. The image rejection that the README and datasheet quote is the one that an ideal complex combiner after the two IF outputs would give, 10 log((1 + 2A cos φ + A²) / (1 − 2A cos φ + A²)) for a gain ratio A and a phase error φ of Q against I at 140 MHz. The tank's own attenuation at the image (1.02 GHz) is not counted in it.

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | in | RF input, 100 ohm differential, through the gate coils, DC-blocked on the board with 100 pF a side; start a calibration no earlier than 40 µs after the supply and iref start to rise (bench bias_startup) |
| lo_p, lo_n | in | LO, 1.16 GHz, 0 dBm available from 100 ohm differential, one LO for both paths |
| if_i_p, if_i_n | out | the I path's 140 MHz IF, loaded by 0.5 pF a side |
| if_q_p, if_q_n | out | the Q path's 140 MHz IF, loaded by 0.5 pF a side |
| iref | in | 20 uA bias reference |
| vtune | in | varactor control, static |
| b3 to b0 | in | bank code from cal_ctrl |
| cal_en, trk_a, trk_b, az, latch | in | calibration controls from cal_ctrl |
| cmp | out | comparator decision to cal_ctrl |

## Results

The analog blocks are hand-written SPICE and the logic runs in d_cosim with Icarus. The LNA core is drawn. Its rows are judged on two extractions, named in the table's last column: **C**, Magic's capacitance-only extraction with the fingers of each device merged, which the main and crossings configurations simulate in every bench, and **RC**, Magic's resistance and capacitance extraction with the fingers as drawn, which signoff/lna_core_rc.toml simulates for the core's noise, match, gain and the chain's conversion gain. The bias, mixers, lo_quad, detector and comparator are schematics in both, so signoff labels these rows "met on the schematic" and notes those five blocks as "simulated from the SPICE netlist, with no layout extracted". Row core_tuning_high of signoff/lna_core.toml simulates the core alone on its RC extraction with lumped coils. Coils are lumped with a Q of 7. The rows of bench model come from the Verilog-A model, whose parameters the bench takes from block simulations at the same corner (`doc/model.md`). The datasheet is `doc/datasheet.md`.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | Specification | Core |
|---|---|---|---|---|---|---|---|
| Conversion gain of the weaker path, 1.3 GHz to 140 MHz, after calibration (dB) | top | 23.45 | 24.47 | 22.48 | 24.36 | ≥ 18 | C |
| Conversion gain, I and Q paths (dB) | top | 23.45, 23.45 | 24.47, 24.47 | 22.48, 22.48 | 24.36, 24.36 | | C |
| Image rejection after calibration, ideal combining (dB) | top | 50.2 | 47.9 | 46.9 | 59.1 | | C |
| Supply current in operation (mA) | top | 9.24 | 8.78 | 8.82 | 9.70 | ≤ 10 at tt | C |
| Supply current during calibration (mA) | top | 8.61 | 8.36 | 8.22 | 8.93 | ≤ 10 at tt (own row) | C |
| Supply current in operation, 20 mismatch samples, bench supply (mA) | supply | 9.109 to 9.593 | | | | ≤ 10 at tt, each sample (own row) | C |
| Code found from start code 8 | top | 7 | 5 | 5 | 11 | | C |
| Calibrated gain below the best code, from codes 0 and 15 (dB) | cal | 0, 0 | 0, 0 | 0, 0 | 0, 0 | ≤ 1 | C |
| Calibrated gain below the best code from code 10 (dB) | cal | 0 | | | | ≤ 1 (own row) | C |
| Model: calibrated gain below the best code, every start code, coils −5, 0, +5 % (dB) | model | 0.011 | 0 | 0 | 0 | ≤ 1 | model |
| Model: the same, worst of 10 mismatch samples (dB) | model | 0.029 | | | | ≤ 1 | model |
| Model: IIP3, two tones 1 MHz apart (dBm) | model | −10.32 | −15.23 | −10.95 | −9.66 | ≥ −20; at ss_cold also row iip3_lowest | model |
| Transistors: IIP3 from the model's two tones at the best code (dBm) | model | −9.63 | | | | | C |
| Model against transistors: IIP3 (dB) | model | 0.69 | | | | ≤ 1.5 (own row) | model, C |
| Model against transistors: conversion gain at the best code, worse path (dB) | model | 0.12 | 0.13 | 0.15 | 0.08 | ≤ 1 | model, C |
| Model: image rejection from its I and Q outputs (dB) | model | 49.8 | 47.9 | 46.6 | 58.0 | ≥ 30 at ss_cold (own row) | model |
| Image rejection, lo_quad and both mixers at tank level (dB) | quadrature | 50.0 | 47.9 | 46.9 | 58.9 | ≥ 30 (own row) | schematic |
| The same, least of 10 mismatch samples (dB) | quadrature | 33.8 | | | | ≥ 30 (own row) | schematic |
| I/Q gain error, Q over I (dB) | quadrature | −0.001 | −0.002 | −0.001 | −0.002 | ±0.25 (budget, stretch row) | schematic |
| I/Q gain error, 10 mismatch samples (dB) | quadrature | −0.093 to 0.121 | | | | ±0.25 (budget, stretch row) | schematic |
| I/Q phase error, Q's lag less 90° (°) | quadrature | 0.36 | −0.46 | −0.52 | −0.13 | ±2 (budget, stretch row) | schematic |
| I/Q phase error, 10 mismatch samples (°) | quadrature | −1.33 to 2.35 | | | | ±2 (budget, stretch row), missed | schematic |
| Quad current a side with the LO on, least of four sides (mA) | quadrature | 0.601 | 0.597 | 0.598 | 0.603 | ≥ 0.5 (own row) | schematic |
| lo_quad current in operation, and with cal_en high (mA) | quadrature | 1.234, 6e-6 | 0.954, 3e-7 | 0.990, 9e-6 | 1.652, 7e-6 | | schematic |
| Lowest load peak, code 15 (GHz) | tune | 1.121 | 1.097 | 1.095 | 1.149 | ≤ 1.196 | C |
| Highest load peak, code 0 (GHz) | tune | 1.495 | 1.447 | 1.444 | 1.552 | ≥ 1.404 | C |
| Highest load peak of the core alone, code 0 (GHz) | core_tune | 1.500 | 1.452 | 1.448 | 1.558 | ≥ 1.404 (own row) | RC |
| LNA noise figure at 1.3 GHz (dB) | noise | 2.50 | 2.05 | 3.08 | 1.92 | ≤ 4.5 | C |
| LNA noise figure at 1.3 GHz (dB) | noise | 2.67 | 2.20 | 3.30 | 2.03 | ≤ 4.5; ≤ 3.5 (own row) | RC |
| LNA gain to the tank at the best code (dB) | noise | 19.04 | 19.22 | 18.26 | 19.82 | ≥ 16 (own row) | RC |
| Front-end noise figure, an estimate from .noise with the switches held (dB) | noise | 3.16 | 2.56 | 3.96 | 2.39 | ≤ 6.5 (stretch) | C |
| S11 at 1.3 GHz, 100 ohm differential (dB) | sparam | −28.2 | −22.7 | −23.3 | −18.1 | ≤ −7 (≤ −10 stretch) | C |
| S11 at 1.3 GHz, 100 ohm differential (dB) | sparam | −23.0 | −17.9 | −16.7 | −27.0 | ≤ −7 | RC |
| Least stability factor mu, 0.1 to 10 GHz | sparam | 1.0054 | 1.0055 | 1.0061 | 1.0053 | ≥ 1 | C |
| Least stability factor mu, 0.1 to 10 GHz | sparam | 1.0108 | 1.0098 | 1.0105 | 1.0107 | ≥ 1 (own row) | RC |
| Conversion gain of the weaker path at the best code of an AC sweep, no climb (dB) | chain_gain | 22.76 | 23.80 | 21.78 | 23.77 | ≥ 18 (own row) | RC |
| LNA current a side (mA) | bias_current | 2.045 | 2.062 | 2.044 | 2.017 | 1.8 to 2.2 (own row) | C |
| Mixer NMOS transconductor current a side, LO off (mA) | bias_current | 0.696 | 0.675 | 0.676 | 0.705 | 0.63 to 0.77 (own row) | C |
| Mixer quad current a side, LO off (mA) | bias_current | 0.596 | 0.595 | 0.593 | 0.599 | ≥ 0.5 (own row) | C |
| LNA, NMOS transconductor and quad current a side 40 µs after the supply and iref rise from zero (mA) | bias_startup | 2.045, 0.696, 0.596 | 2.062, 0.675, 0.595 | 2.044, 0.676, 0.593 | 2.017, 0.705, 0.599 | as the rows above (own rows) | C |
| Quad current a side 5 µs after the same start-up (mA) | mixer_cm_startup | 0.596 | 0.595 | 0.593 | 0.599 | ≥ 0.5 (own row) | schematic |
| IF common-mode loop: low-frequency loop gain (dB), phase margin (°) | mixer_cm_loop | 23.6, 71.3 | 26.0, 64.9 | 21.2, 77.1 | 26.0, 65.2 | ≥ 20, ≥ 45 (own rows) | schematic |
| Least detector step for a 5.5 % rise, 35 to 250 mV of swing (mV) | detector_step | 6.31 | 4.14 | 4.65 | 7.88 | ≥ 2 (own row) | C |
| Detector ripple with no input (mV) | detector_quiet | 0 | 0 | 0 | 0 | ≤ 0.2 (own row) | C |
| Comparator residual offset at the corner's tuned detector level, no mismatch (mV) | comparator_offset | −0.14 | −0.64 | −0.08 | −0.35 | magnitude ≤ 1 (own row) | C |
| First and second decision offsets in the climb's phases, no mismatch (mV) | comparator_climb | 0.21, −0.10 | 0.35, 0.10 | 0.18, −0.09 | 0.13, −0.12 | magnitude ≤ 1 (own rows) | C |
| Comparator residual offset, sigma of 10 mismatch samples (mV) | comparator_offset | 0.142 | | | | ≤ 0.33 (own row) | C |
| First and second decision offsets, sigma of 10 samples (mV) | comparator_climb | 0.167, 0.149 | | | | ≤ 0.33 (own rows) | C |
| Largest first and second decision offset of the 10 samples (mV) | comparator_climb | 0.52, 0.40 | | | | ≤ 1 (own rows) | C |
| Unknown outputs after reset, failed checks of the climb bench | rtl | 0, 0 | | | | 0, 0 | logic |
| cal_ctrl after the kit's OpenROAD flow: setup slack (slow), hold slack (fast), violations | flow | 13.92 ns, 0.072 ns, 0 | | | | ≥ 0, ≥ 0, 0 | logic |

The crossings configuration (C core) holds, at the ten crossings of the specification's ranges beyond the four corners: the chain's conversion gain of the weaker path at the best code, 22.24 dB (ff, 1.08 V, 85 °C, worst-case passives) to 24.97 dB; the LNA current, 2.028 to 2.053 mA a side, the mixer's NMOS transconductor current, 0.678 to 0.707 mA, and its quad current, 0.592 to 0.599 mA, at the operating point and 40 µs after start-up from zero; the lowest load peak at most 1.182 GHz and the highest at least 1.441 GHz (2.7 % above 1.404); the least detector step, 2.29 mV (ss_bcs_lv_hot at 35 mV); the detector ripple, at most 0.0003 mV. Ten mismatch samples at every crossing keep the bias currents within their rows: at ff, 1.32 V, 85 °C with worst-case passives the LNA currents lie from 1.868 to 2.123 mA and the NMOS transconductor's from 0.670 to 0.741 mA, and at the other nine crossings from 1.844 (ff, 1.08 V, 85 °C, worst-case passives) to 2.153 mA and from 0.646 (ss, 1.08 V, −40 °C) to 0.756 mA (ss, 1.32 V, −40 °C, best-case passives). The quad current over ten samples at ss, 1.08 V, −40 °C lies from 0.576 to 0.614 mA. At ff, 1.32 V, −40 °C with worst-case passives, ten samples give a comparator offset sigma of 0.170 mV and decision sigmas of 0.171 and 0.166 mV, with the largest decisions 0.414 and 0.477 mV; at ff, 1.08 V, 85 °C with worst-case passives the offset's sigma is 0.187 mV. The quadrature bench at the ten crossings (run outside CI, as `make crossings` runs it, at commit 2b74d20 before the bench moved to the trapezoidal rule; LO quadrature notes, section Verification) gave 43.7 dB of image rejection or more, so no crossing of it is a row.

All figures in the table and the paragraph above come from one run: `.ci/run` on a clean clone of commit 7c36dc9 with an empty HOME, from 10:20:58 to 12:23:47 UTC (122.8 minutes, over CI's 120; section CPU time), which ran `make` (the top bench at tt, 23.45 dB on the weaker path, 9.24 mA, as in the table) and `make test` (199 pytest cases), printed an empty pending list, and ended in SIGNOFF PASS in all four configurations. The climbs of benches top and cal integrate by the trapezoidal rule at reltol 2e-4 with trtol kept at 7 (`set xtrtol=7`), the chain's conversion at reltol 5e-4 and every other deck with the LO on except the chain's two-tone at 2e-4, every other transistor bench by Gear at reltol 1e-4 (whole-chain failure notes, sections "CI time" and "CI time on a machine twice as slow", and quadrature path failure notes); the chain's decks solve with KLU. Mismatch runs are made at tt and at the crossings named above. Blank cells were not run. Every planted fault was caught in that run: the mixer replica slip by row mix_current (0.223 mA at ss_hot), the LNA replica slip by row lna_current (4.02 to 4.22 mA), the LO-path slip (one second-stage polyphase resistor at the first stage's value) by row image_rejection (16.9 to 20.3 dB) and by row model_image_rejection (16.9 dB from the model at ss_cold), the logic slip by row rtl_bench (13 failed checks), the bank stack short by LVS in signoff/lna_core.toml, and the source band drawn with one via by row core_nf_target in signoff/lna_core_rc.toml (3.62 dB at ss_hot). The drawn core passes DRC and LVS in signoff/lna_core.toml (28,638 um²). The short benches at the crossings in `doc/crossings.md` are from an earlier commit (section Open items).

The datasheet's curves are drawn from the same run by `make plots`, and the layout plot by `make layout-plot`.

Gains are referred to the available amplitude of the 100 ohm source, half its open-circuit voltage, so a poor input match lowers the reported gain.

## Blocks

| Block | File | Content |
|---|---|---|
| bias | ip/bias.spice | PMOS mirrors from `iref`, cascoded replicas for the LNA and mixer gates at their devices' own drain voltages, LO bias that follows vdd, the IF common-mode reference and the loop amplifiers' bias, calibration-gated sinks |
| lna_core | ip/lna_core.spice, layout/lna_core.py | input pair, cascode, 4-bit bank with its switches, varactor pair; drawn from the kit's PCells, DRC and LVS clean |
| mixer | ip/mixer.spice | one IF path, instanced twice: AC-coupled NMOS and PMOS transconductors, switching quad, rppd loads, IF common-mode loop driving the PMOS bias |
| lo_quad | ip/lo_quad.spice | two-stage RC-CR polyphase of rppd and cap_cmim, four limiting buffers AC-coupled to the quads' LO pins, off while cal_en is high |
| detector | ip/detector.spice | five-stage limiting chain with a rectifier tap at each stage input and at its output, summed and mirrored into a resistor, two hold capacitors with track switches |
| comparator | ip/comparator.spice | two preamp stages with output offset storage, StrongARM latch, storage nodes parked while cal_en is low |
| cal_ctrl | rtl/cal_ctrl.sv, flow/ | hill-climb, phases, start code, done; through the kit's OpenROAD flow at 20 MHz |
| model | model/blaze_rx.va | Verilog-A model of the chain: carrier view (LNA and tank, mixer) and envelope view for calibration |
| top level | ip/blaze_rx.spice | the blocks and the three coil pairs |

The design notes are in `doc/`: the LNA core (`doc/lna_core.md`) and its layout (`doc/lna_core_layout.md`), the mixer (`doc/mixer.md`), the LO quadrature generator (`doc/lo_quad.md`), the bias (`doc/bias.md`), the failures of the quadrature path (`doc/quadrature_failures.md`), the review tables (`doc/design_review.rst`), the runs at the crossings (`doc/crossings.md`) and over mismatch (`doc/mismatch.md`), and the failures met on the way with their causes and fixes.

## Set-up and use

The project needs these tools on the PATH: `signoff` (the sign-off command, see `signoff help`), ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD, Yosys, GNU make and Python 3 with venv, and OpenROAD-flow-scripts in `$FLOW_HOME`. KLayout's own Python (`$PYTHON_EXE`, default /opt/eda/bin/python3) runs the kit's PCells. The IHP SG13G2 kit must lie in `$PDK_ROOT/ihp-sg13g2`.

```
make         # Python environment, gm/ID tables, the logic for d_cosim, the model, the layout and its extraction, then the top bench at tt
make test    # signoff run on each configuration in signoff/, with pytest beside them
```

`.ci/run` builds everything with `make build`, prints the pending list, then runs `make` beside `make test` and fails if either fails.

Other targets: `make build` makes everything that the configurations read, `make model` compiles the Verilog-A model into `build/model/blaze_rx.osdi`, `make plots` draws the datasheet's curves from the last `signoff run` of the main configuration, `make layout` draws `build/gds/lna_core.gds`, `make extract` writes the merged capacitance-only extraction of the core that the main and crossings configurations simulate, `make crossings` runs each block's short bench at the ten crossings into `doc/crossings.md`, and `make mismatch` runs the cal bench over five mismatch samples from start codes 0 and 10 into `doc/mismatch.md`. The last two are not part of CI.

`make` runs `signoff sim signoff/blaze_rx.toml top --corner tt` into its own folder `build/top`, the whole chain calibrating and then converting. `make test` runs four configurations in full: the main one in front, the other three beside it at a lower priority, so that they use the cores that its last long runs leave idle, with their time-outs tripled (signoff's `patience`) since their runs wait for those cores; their printouts follow the main one's, and pytest, which runs beside them from the start, prints last. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints, and is not a sign-off.

| Configuration | Kind | LNA core netlist | Content |
|---|---|---|---|
| signoff/blaze_rx.toml | models | Magic's capacitance-only extraction, fingers merged (make extract) | the specification's rows and our own: every bench at tt, ss_cold, ss_hot and ff_cold, the comparator and the model's calibration over ten fixed-seed mismatch samples, the logic's benches and its flow, five planted fault entries (four slips) |
| signoff/lna_core_rc.toml | models | Magic's resistance and capacitance extraction, fingers as drawn | the core's noise figure, LNA gain, S11, stability and the chain's conversion gain at the best code, at the four corners, and a planted layout fault |
| signoff/lna_core.toml | analog | Magic's resistance and capacitance extraction | DRC, LVS and extraction of the drawn core, one row on the core alone, a planted layout fault |
| signoff/crossings.toml | models | as the main configuration | the short benches at the ten crossings of the specification's ranges beyond its four corners, the bias currents and the comparator over ten samples at their worst crossings |

The main configuration keeps the merged capacitance-only netlist because its climbs are too slow on the RC netlist. The top bench's deck at tt from the CI run of f254052, run by hand on each netlist side by side (one ngspice thread each, the rest of the machine idle at first), took 824 CPU seconds on the C netlist (24.31 dB, code 7, 6.91 mA, as in that CI run) and 4459 on the RC netlist (23.53 dB, code 6, 6.86 mA), 5.4 times as long. On the RC netlist the AC sweep of bench chain_gain picked code 7 in that run and converted at 23.33 dB, so the climb's code 6 converted 0.2 dB above the sweep's choice. In the run of ea8f3d6 above, after the bias changes, chain_gain on the RC netlist picks code 7 at tt and converts at 23.40 dB; the comparison of the two netlists was not run again. The main configuration's noise, S11 and gain rows therefore see no wiring resistance, and the core's own figures with resistance are the rows of signoff/lna_core_rc.toml.

## CPU time

`make test` prints each configuration's CPU time after its run (user and system time of signoff and every simulation it starts). From the `.ci/run` of 7c36dc9 named above, on a machine with 8 hardware threads (an AMD EPYC of the first Zen generation), which took 122.8 minutes in all and kept the machine busy for 971 of its 982 CPU minutes (from /proc/stat):

| Configuration | User CPU | System CPU | Elapsed |
|---|---|---|---|
| signoff/blaze_rx.toml | 690 min (41372 s) | 6.1 min (368 s) | 114.3 min (6855 s): rows 101.1 min, faults 13.1 min |
| signoff/crossings.toml, beside it at lower priority | 155.6 min (9336 s) | 1.6 min (96 s) | 120.8 min (7251 s) |
| signoff/lna_core_rc.toml, beside it at lower priority | 77.0 min (4619 s) | 0.7 min (43 s) | 119.7 min (7179 s) |
| signoff/lna_core.toml, beside it at lower priority | 5.5 min (329 s) | 0.1 min (7 s) | 18.2 min (1091 s) |

`make`'s top run at tt, beside `make test` at the main configuration's priority, took 25.3 minutes (the span of its run folder). Hand runs of the climbs and the model (one ngspice thread each) shared the machine with CI's first 5 minutes (three runs) and last 4 minutes (two runs).

This misses CI's 120 minutes, and the aim of about 35. On this machine a deck runs about 1.5 times as slowly as on the machine of the CI run of 02da72e (66.1 minutes), and the CI run of b8fe7b7 was stopped at 120 minutes. The measures taken since (the climbs at trtol 7, the chain's conversion at reltol 5e-4, the model's transistor runs side by side) cut the main configuration from 886 to 690 user CPU minutes and its elapsed time from 118 to 114 minutes against the `.ci/run` of 5bf86f4 on the same kind of machine, where two top runs had been stopped at their 40 minutes; whole-chain failure notes, section "CI time on a machine twice as slow", give the figures.

Each bench's time below is the span of its run folder's files in the run of 7c36dc9, with one ngspice thread a run and up to eight runs of a configuration at once, so every run partly waited for cores:

| Configuration | Bench | Runs | Time a run |
|---|---|---|---|
| blaze_rx | cal | 9 (four corners from codes 0 and 15, tt from code 10) | 21.6 to 50.0 min |
| blaze_rx | top | 4 | 26.9 to 33.5 min |
| blaze_rx | model | 4 corners, 10 samples at tt | 27.4 to 62.7 min a corner (the longest at tt, with the transistors' two-tone), 3.7 to 5.6 min a sample |
| blaze_rx | quadrature | 4 corners and 10 samples | 2.2 to 2.8 min |
| blaze_rx | supply | 20 samples at tt | 1.8 to 2.2 min |
| blaze_rx | flow | 1 | 4.4 min, two threads |
| blaze_rx | comparator_offset, comparator_climb | 4 corners and 10 samples each | 1.9 to 2.9 min |
| blaze_rx | detector_step | 16 | 1.4 to 1.7 min |
| blaze_rx | noise, sparam, tune, detector_quiet, bias_current, bias_startup, mixer_cm_loop, mixer_cm_startup, rtl | 4 each (rtl 1) | 0 to 0.7 min |
| make | top at tt, beside make test | 1 | 25.3 min |
| lna_core_rc | chain_gain | 4 | 101.9 to 112.2 min, at the lower priority |
| lna_core_rc | noise, sparam | 4 each | 27.1 to 53.4 min, likewise |
| lna_core | core_tune | 4 | 13.3 to 15.4 min, likewise |
| crossings | chain_gain | 10 | 40.5 to 66.5 min, likewise |
| crossings | detector_step | 40 | 2.3 to 15.3 min, likewise |
| crossings | comparator_offset, comparator_climb | 10 samples each at one crossing (comparator_offset at two) | 2.0 to 4.5 min |
| crossings | bias_current, bias_startup, detector_quiet, tune | 10 each (bias_current 110 with the samples) | 0.1 to 5.2 min |

Measured apart on this machine, with one ngspice thread a run and seven runs at a time (commit b8fe7b7, before the measures above): cal at tt from code 0 took 21.2 CPU minutes, the model at ss_cold 19.9, comparator_offset 1.7, quadrature 1.5, comparator_climb 1.4, supply 1.1 and detector_step at one swing 0.8. After the measures, top at ff_cold took 21.0 CPU minutes, cal at ss_cold from code 15 24.9 and at ff_cold from code 0 27.2, four to six runs at a time.

## Open items

`signoff/pending`, which CI prints, is empty: every row of the specification is built and met, and so is every own row. Also open:
- CI took 122.8 minutes on this machine, over CI's 120 and against the aim of about 35 (section CPU time). The machine was busy for 971 of its 982 CPU minutes, so the run is bound by the work, not by its order.
- The plan's I/Q budgets: the phase error of Q against I is within 2° at every corner and crossing, but one of the ten mismatch samples at tt gives 2.35° (33.8 dB of image rejection, the row's 30 dB met). Stretch row iq_phase_error_mismatch prints this miss and gates nothing. The buffers turn 1 % of input imbalance into 0.68° at ss_cold, over the budget that would make 5 % cost under 1°; the polyphase keeps the imbalance near 1 % instead. With R and C both 20 % off in the same direction the polyphase's balance was 5.6 to 7.7 % at tt (hand runs, LO quadrature notes).
- The supply current at tt is 9.24 mA in operation and 8.61 mA during calibration, within the 10 mA limit; the first is 0.04 mA over the plan's 9.2 mA and the second 0.11 mA over its 8.5 mA. Over 20 mismatch samples the current in operation lies from 9.11 to 9.59 mA (bench supply). lo_quad draws 1.23 mA at tt, and 1.65 mA at ff_cold, over the plan's 1.5 mA for the block.
- The mixer bench's IIP3 with two 0.2 V tones at the tank is 0.3 to 1.0 dB below the NMOS-only mixer's (mixer notes); the chain's IIP3 from the model rose at tt and ss_hot.
- `doc/crossings.md` (each block's short bench at the ten crossings) is from commit f254052, before the bias, comparator, mixer and LO path changed, and was not run again since; the crossings configuration's rows, which judge the same benches, were run in the run above, and the quadrature bench's crossings are in the LO quadrature notes.
- `doc/mismatch.md` (the cal bench over five mismatch samples from start codes 0 and 10) is from commit cce02bb and was not run again since; the main configuration's mismatch rows (the model's calibration, the comparator and the quadrature bench over ten samples) were.
- A mode that powers the Q path down for single-IF use is not built.

These margins are thin and hold today:
- the least stability factor on the capacitance-only extraction (1.0051 at ff_cold, whose cause is in `doc/lna_core.md`),
- the detector's weakest step at ss, 1.08 V, 85 °C with best-case passives (2.29 mV against 2 mV),
- the top of the tuning range at the fast, hot crossings (1.441 GHz, 2.7 % above 1.404 GHz),
- the hold slack of cal_ctrl at the fast corner (0.072 ns, `doc/flow.md`),
- the LNA current in one mismatch sample at ff, 1.08 V, 85 °C with worst-case passives (1.844 mA against 1.8 mA), and the mixer's NMOS transconductor current over the samples at the crossings (0.646 mA against 0.63 mA at ss, 1.08 V, −40 °C, and 0.756 mA against 0.77 mA at ss, 1.32 V, −40 °C with best-case passives),
- the IF common-mode loop's gain at ss_hot (21.2 dB against 20 dB).

Not covered: the calibration is not run at the crossings, only the short benches and the chain's conversion at the best code are. The climbs (benches top and cal) and the model's transistor runs simulate the capacitance-only extraction, so the wiring resistance reaches the calibration only through the RC configuration's rows. The routed cal_ctrl is judged by the flow's own reports, with no KLayout DRC or LVS of the logic. Only the LNA core is drawn, as the specification asks, so the other blocks are judged as schematics with estimated wire loads.

## Benches

| Bench | Deck or command | Figures |
|---|---|---|
| top | bench/top.spice | `cg_i_db`, `cg_q_db` and `cg_db` (the weaker path), `gain_error_db`, `phase_error_deg`, `image_rejection_db`, `idd_ma` in operation, `idd_cal_ma` during calibration, `code`: calibration at −30 dBm with the LO off from code 8, then conversion at −50 dBm with the LO on |
| cal | `python -m blaze_rx.cal` | `gap_db`: calibration from code 0 or 15, then an AC sweep of all 16 codes |
| tune | bench/tune.spice | `f_min_ghz`, `f_max_ghz`: load resonance at code 15 and vtune 0, and at code 0 and vtune at vdd, from the tank voltage over a current driven into the tank with the RF input at AC ground |
| noise | bench/noise.spice | `nf_db` (LNA), `fe_nf_db` (front end, an estimate from .noise with the mixer switches held) |
| sparam | bench/sparam.spice | `s11_db` at 1.3 GHz, `mu_min` from 0.1 to 10 GHz |
| chain_gain | `python -m blaze_rx.chain` | `cg_i_db`, `cg_q_db`, `cg_db` (the weaker path): best code by an AC sweep with the LO off, then conversion at that code, no climb |
| bias_current | bench/bias_current.spice | `lna_ma`, `mix_ma` (NMOS transconductor), `quad_ma`: currents a side at the operating point, LO off |
| bias_startup | bench/bias_startup.spice | `lna_ma`, `mix_ma`, `quad_ma`: the same currents 40 µs after the supply and the reference rise from zero in 1 µs |
| mixer_cm_loop | bench/mixer_cm_loop.spice | `cm_loop_gain_db`, `cm_phase_margin_deg`: the mixer's IF common-mode loop opened in AC at the amplifier's input |
| mixer_cm_startup | bench/mixer_cm_startup.spice | `quad_ma_startup`: quad current a side 5 µs after the supply and the reference rise from zero |
| quadrature | bench/quadrature.spice | bias, lo_quad and both mixers fed at tank level: `gain_i_db`, `gain_q_db`, `gain_error_db`, `phase_error_deg`, `image_rejection_db`, `quad_ma` (each side of each path), `lo_quad_ma` in operation and `lo_quad_cal_ma` with cal_en high, `poly_balance_pct` at the buffers' inputs |
| core_tune | bench/core_tune.spice | `f_max_ghz` of the core alone with its coils, driven as in tune (signoff/lna_core.toml) |
| supply | bench/supply.spice | `idd_ma`: the chip's supply current in operation, the reference's 20 µA drawn from vdd and counted, LO on, −30 dBm at 1.3 GHz through 100 pF blocks, code 7 and the other controls from kit buffers, mean over 50 to 100 ns |
| mixer | bench/mixer.spice | one mixer alone, sine LO: gain, supply current, IIP3 at the tank |
| detector_step | bench/detector_step.spice | `step_mv`: detector change for a 5.5 % rise of the swing |
| detector_quiet | bench/detector_quiet.spice | `ripple_mv`: detector output with no input |
| comparator_offset | `python -m blaze_rx.comparator comparator_offset` | `offset_mv` after storage, with hold mismatch, at the tuned detector level of the run's corner and sample (bench/comparator_offset.spice after a chain sweep and a detector run) |
| comparator_climb | `python -m blaze_rx.comparator comparator_climb` | offsets of the first and second decisions in the climb's own phases, at the tuned detector level likewise |
| model | `python -m blaze_rx.model` | `gap_db`, `iip3_dbm`, `cg_err_db`: block runs at the corner, the model's parameters, then the model's calibration from every start code at three coil values, its two-tone test, its conversion gain of each path against the transistors' and its `image_rejection_db` from a Q mixer that carries the quadrature bench's gain and phase error, and at tt `iip3_tr_dbm` and `iip3_err_db` from the same two tones through the whole chain on transistors (`doc/model.md`) |
| rtl | `bash rtl/run_rtl.sh` | `unknown_outputs` of the reset test, `failures` of the table cases in Icarus and of the model cases in ngspice (`doc/model.md`) |
| flow | `bash flow/run_flow.sh` | `setup_slack_ns`, `hold_slack_ns`, `violations` of cal_ctrl after the kit's OpenROAD flow (`doc/flow.md`) |

Measurement code is in `blaze_rx/` and its tests in `tests/`.
