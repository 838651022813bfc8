# blaze-rx

blaze-rx is a 1.3 GHz receiver front end for IHP SG13G2 (sg13_lv devices at 1.2 V). A differential inductively degenerated cascode LNA drives an NMOS Gilbert mixer, which converts to a 140 MHz IF with a 1.16 GHz LO. The LNA load is an LC tank tuned by a 4-bit cap_cmim bank and a MOS varactor on a static pin. Before use the chain tunes itself: with the LO off and a −30 dBm tone at the input, a successive-detection detector measures the tank swing at each bank code, a comparator with output offset storage compares it with the held level, and a hill-climb in SystemVerilog keeps the best code.

```
 rf_p/n ─ Lg ─┬─ lna_core ────────────────────── tank ─ AC ─▶ mixer ─▶ if_p/n
 (100 ohm)    │  input pair, cascode          Ld ┤ bank b[3:0]   ▲ lo_p/n
              Ls                                 ┤ varactor      │ (1.16 GHz, off in calibration)
                                                 └─▶ detector ─▶ hold A / hold B ─▶ comparator ─▶ cal_ctrl ─▶ b[3:0]
 iref ─▶ bias ─▶ every gate bias and tail current            clk 20 MHz, rst_n, cal_start, start_code ─┘
```

## Results

The analog blocks are hand-written SPICE and the logic runs in d_cosim with Icarus. The LNA core is drawn, and every bench simulates its extracted netlist (Magic's capacitance extraction with the fingers of each device merged). The bias, mixer, detector and comparator are schematics, so signoff labels these rows "met on the schematic" and notes those four blocks as "simulated from the SPICE netlist, with no layout extracted". Coils are lumped with a Q of 7. The rows of bench model come from the Verilog-A model, whose parameters the bench takes from block simulations at the same corner (`doc/model.md`). The datasheet is `doc/datasheet.md`.

| Figure | Bench | tt | ss_cold | ss_hot | ff_cold | Specification |
|---|---|---|---|---|---|---|
| Conversion gain, 1.3 GHz to 140 MHz, after calibration (dB) | top | 24.66 | 25.30 | 23.02 | 25.69 | ≥ 18 |
| Supply current in operation (mA) | top | 6.54 | 6.08 | 6.21 | 6.89 | ≤ 10 at tt |
| Code found from start code 8 | top | 7 | 5 | 4 | 10 | |
| Calibrated gain below the best code, from codes 0 and 15 (dB) | cal | 0, 0 | 0, 0 | 0, 0 | 0, 0 | ≤ 1 |
| Calibrated gain below the best code from code 10 (dB) | cal | 0 | | | | ≤ 1 (own row) |
| Model: calibrated gain below the best code, every start code, coils −5, 0, +5 % (dB) | model | 0 | 0.004 | 0.001 | 0 | ≤ 1 |
| Model: the same, worst of 10 mismatch samples (dB) | model | 0 | | | | ≤ 1 |
| Model: IIP3, two tones 1 MHz apart (dBm) | model | −12.45 | −13.64 | −12.42 | −11.96 | ≥ −20 |
| Model against transistors: conversion gain at the best code (dB) | model | 0.20 | 0.25 | 0.18 | 0.15 | ≤ 1 |
| Lowest load peak, code 15 (GHz) | tune | 1.122 | 1.097 | 1.095 | 1.151 | ≤ 1.196 |
| Highest load peak, code 0 (GHz) | tune | 1.499 | 1.447 | 1.445 | 1.560 | ≥ 1.404 |
| LNA noise figure at 1.3 GHz (dB) | noise | 2.41 | 2.02 | 3.00 | 1.82 | ≤ 4.5 |
| Front-end noise figure, an estimate from .noise with the switches held (dB) | noise | 3.04 | 2.56 | 3.86 | 2.27 | ≤ 6.5 (stretch) |
| S11 at 1.3 GHz, 100 ohm differential (dB) | sparam | −20.7 | −26.6 | −36.7 | −14.0 | ≤ −7 (≤ −10 stretch) |
| Least stability factor mu, 0.1 to 10 GHz | sparam | 1.0051 | 1.0052 | 1.0050 | 1.0048 | ≥ 1 |
| LNA current a side (mA) | bias_current | 2.005 | 1.837 | 1.896 | 2.124 | 1.8 to 2.2 (own row) |
| Mixer current a side (mA) | bias_current | 1.031 | 0.972 | 0.976 | 1.080 | 0.9 to 1.1 (own row) |
| Least detector step for a 5.5 % rise, 35 to 250 mV of swing (mV) | detector_step | 6.31 | 4.14 | 4.65 | 7.88 | ≥ 2 (own row) |
| Detector ripple with no input (mV) | detector_quiet | 0 | 0 | 0 | 0 | ≤ 0.2 (own row) |
| Comparator residual offset, sigma of 10 mismatch samples (mV) | comparator_offset | 0.28 | | | | ≤ 0.33 (own row) |
| First and second decision offsets in the climb's phases, sigma of 10 samples (mV) | comparator_climb | 0.17, 0.18 | | | | ≤ 0.33 (own rows) |
| Largest first and second decision offset of the 10 samples (mV) | comparator_climb | 0.37, 0.30 | | | | ≤ 1 (own rows) |
| Unknown outputs after reset, failed checks of the climb bench | rtl | 0, 0 | | | | 0, 0 |
| cal_ctrl after the kit's OpenROAD flow: setup slack (slow), hold slack (fast), violations | flow | 13.92 ns, 0.066 ns, 0 | | | | ≥ 0, ≥ 0, 0 |

All columns come from one full run, `signoff run signoff/blaze_rx.toml` as `make test` makes it in `.ci/run`, on a clean clone of commit e11063b. The climbs of benches top and cal integrate by the trapezoidal rule at reltol 2e-4, every other transistor bench by Gear at reltol 1e-4 (see the whole-chain failure notes, section "CI time"). Mismatch runs are made at tt only. Blank cells were not run. Every planted fault was caught in that run: the mixer replica slip by row iip3, the LNA replica slip by row lna_current, the logic slip by row rtl_bench, and the layout slip by LVS in the drawn core's own configuration. That configuration passes (`signoff run signoff/lna_core.toml`: DRC clean, LVS match, 36,270 um², 829 fF of wiring), and the short benches at the ten crossings are in `doc/crossings.md`.

The datasheet's curves are drawn from the same run by `make plots`, and the layout plot by `make layout-plot`.

Gains are referred to the available amplitude of the 100 ohm source, half its open-circuit voltage, so a poor input match lowers the reported gain.

## Blocks

| Block | File | Content |
|---|---|---|
| bias | ip/bias.spice | PMOS mirrors from `iref`, cascoded replicas for the LNA and mixer gates at their devices' own drain voltages, LO bias that follows vdd, bleeder bias, calibration-gated sinks |
| lna_core | ip/lna_core.spice, layout/lna_core.py | input pair, cascode, 4-bit bank with its switches, varactor pair; drawn from the kit's PCells, DRC and LVS clean |
| mixer | ip/mixer.spice | AC-coupled tail-less NMOS transconductor pair, PMOS bleeders, switching quad, rppd loads, LO coupling and bias |
| detector | ip/detector.spice | five-stage limiting chain with a rectifier tap at each stage input and at its output, summed and mirrored into a resistor, two hold capacitors with track switches |
| comparator | ip/comparator.spice | two preamp stages with output offset storage, StrongARM latch, storage nodes parked while cal_en is low |
| cal_ctrl | rtl/cal_ctrl.sv, flow/ | hill-climb, phases, start code, done; through the kit's OpenROAD flow at 20 MHz |
| model | model/blaze_rx.va | Verilog-A model of the chain: carrier view (LNA and tank, mixer) and envelope view for calibration |
| top level | ip/blaze_rx.spice | the blocks and the three coil pairs |

The design notes are in `doc/`: the LNA core (`doc/lna_core.md`) and its layout (`doc/lna_core_layout.md`), the review tables (`doc/design_review.rst`), the runs at the crossings (`doc/crossings.md`) and over mismatch (`doc/mismatch.md`), and the failures met on the way with their causes and fixes.

## Set-up and use

The project needs these tools on the PATH: `signoff` (the sign-off command, see `signoff help`), ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD, Yosys, GNU make and Python 3 with venv, and OpenROAD-flow-scripts in `$FLOW_HOME`. KLayout's own Python (`$PYTHON_EXE`, default /opt/eda/bin/python3) runs the kit's PCells. The IHP SG13G2 kit must lie in `$PDK_ROOT/ihp-sg13g2`.

```
make         # Python environment, gm/ID tables, the logic for d_cosim, the model, the layout and its extraction, then the top bench at tt
make test    # pytest, then signoff run on each configuration in signoff/
```

`.ci/run` builds everything with `make build`, prints the pending list, then runs `make` beside `make test` and fails if either fails.

Other targets: `make build` makes everything that the configurations read, `make model` compiles the Verilog-A model into `build/model/blaze_rx.osdi`, `make plots` draws the datasheet's curves from the last `signoff run` of the main configuration, `make layout` draws `build/gds/lna_core.gds`, `make extract` writes the merged capacitance-only extraction of the core that the main and crossings configurations simulate, `make crossings` runs each block's short bench at the ten crossings into `doc/crossings.md`, and `make mismatch` runs the cal bench over five mismatch samples from start codes 0 and 10 into `doc/mismatch.md`. The last two are not part of CI.

`make` runs `signoff sim signoff/blaze_rx.toml top --corner tt` into its own folder `build/top`, the whole chain calibrating and then converting. `make test` runs four configurations in full: the main one in front, the other three beside it at a lower priority, so that they use the cores that its last long runs leave idle, with their time-outs tripled (signoff's `patience`) since their runs wait for those cores; their printouts follow the main one's. Only a last line of SIGNOFF PASS is a sign-off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints, and is not a sign-off.

| Configuration | Kind | LNA core netlist | Content |
|---|---|---|---|
| signoff/blaze_rx.toml | models | Magic's capacitance-only extraction, fingers merged (make extract) | the specification's rows and our own: every bench at tt, ss_cold, ss_hot and ff_cold, the comparator and the model's calibration over ten fixed-seed mismatch samples, the logic's benches and its flow, three planted faults |
| signoff/lna_core_rc.toml | models | Magic's resistance and capacitance extraction, fingers as drawn | the core's noise figure, LNA gain, S11, stability and the chain's conversion gain at the best code, at the four corners, and a planted layout fault |
| signoff/lna_core.toml | analog | Magic's resistance and capacitance extraction | DRC, LVS and extraction of the drawn core, one row on the core alone, a planted layout fault |
| signoff/crossings.toml | models | as the main configuration | the short benches at the ten crossings of the specification's ranges beyond its four corners, the bias currents and the comparator over ten samples at their worst crossings |

The main configuration keeps the merged capacitance-only netlist because its climbs would be too slow on the RC netlist (section CPU time). Its noise, S11 and gain rows therefore see no wiring resistance, and the core's own figures with resistance are the rows of signoff/lna_core_rc.toml.

## CPU time

`make test` prints each configuration's CPU time after its run (user and system time of signoff and every simulation it starts). From `.ci/run` on a clean clone of commit e11063b, 8 hardware threads, with an empty HOME, which took 35.1 minutes in all:

| Configuration | User CPU | System CPU | Elapsed |
|---|---|---|---|
| signoff/blaze_rx.toml | 215 min (12876 s) | 3.2 min (194 s) | 34.7 min (2083 s) |
| signoff/crossings.toml, beside it at lower priority | 37 min (2240 s) | 0.5 min (28 s) | 25.3 min (1520 s) |
| signoff/lna_core.toml, beside it at lower priority | 0.6 min (33 s) | 0.0 min (2 s) | 2.1 min (124 s) |

CI runs longer than its 30-minute aim. In the main configuration the rows took 26.0 minutes and the three planted faults 8.7 minutes after them, most of it the mixer fault, which runs the model bench again at the four corners, two at a time.

Each bench's time below is the span of its run folder's files in that run, with one ngspice thread a run and up to eight runs of a configuration at once:

| Configuration | Bench | Runs | Time a run |
|---|---|---|---|
| blaze_rx | cal | 9 (four corners from codes 0 and 15, tt from code 10) | 6.5 to 12.5 min |
| blaze_rx | top | 4 | 7.6 to 9.3 min |
| blaze_rx | model | 4 corners, 10 samples at tt | 4.3 to 4.6 min a corner, 1.7 to 1.9 min a sample |
| blaze_rx | flow | 1 | 1.8 min, two threads |
| blaze_rx | detector_step | 16 | 40 to 44 s |
| blaze_rx | comparator_climb | 10 samples | 40 to 46 s |
| blaze_rx | comparator_offset | 10 samples | 32 to 35 s |
| blaze_rx | noise, sparam, tune, detector_quiet, bias_current, rtl | 4 each (rtl 1) | 0 to 8 s |
| crossings | chain_gain | 10 | 8.1 to 11.1 min, at the lower priority while the climbs ran |
| crossings | detector_step | 40 | 0.7 to 5.7 min, likewise |
| crossings | detector_quiet, tune, bias_current | 10 each | 2 to 42 s |

By these spans the climbs of top and cal take a little more than half of the main configuration's CPU. In the CI run of commit fba927b, with Gear at reltol 1e-4 and the configurations one after another, CI took 59 minutes (48.5 for the main configuration); the comparison of the two integrations is in the whole-chain failure notes.

## Open items

`signoff/pending`, which CI prints, is empty: every row of the specification is built and met. These margins are thin and hold today:
- the LNA current at ff, 1.32 V, 85 °C with worst-case passives (2.197 mA against 2.2 mA, `doc/crossings.md`),
- the least stability factor (1.0048, whose cause is in `doc/lna_core.md`),
- the detector's weakest step at ss, 1.08 V, 85 °C with best-case passives (2.29 mV against 2 mV),
- the hold slack of cal_ctrl at the fast corner (0.066 ns, `doc/flow.md`).

Not covered: the calibration is not run at the crossings, only the short benches are. The routed cal_ctrl is judged by the flow's own reports, with no KLayout DRC or LVS of the logic. Only the LNA core is drawn, as the specification asks, so the other blocks are judged as schematics with estimated wire loads.

## Benches

| Bench | Deck or command | Figures |
|---|---|---|
| top | bench/top.spice | `cg_db`, `idd_ma`, `code`: calibration at −30 dBm with the LO off from code 8, then conversion at −50 dBm with the LO on |
| cal | `python -m blaze_rx.cal` | `gap_db`: calibration from code 0 or 15, then an AC sweep of all 16 codes |
| tune | bench/tune.spice | `f_min_ghz`, `f_max_ghz`: load resonance at code 15 and vtune 0, and at code 0 and vtune at vdd, from the tank voltage over a current driven into the tank with the RF input at AC ground |
| noise | bench/noise.spice | `nf_db` (LNA), `fe_nf_db` (front end, an estimate from .noise with the mixer switches held) |
| sparam | bench/sparam.spice | `s11_db` at 1.3 GHz, `mu_min` from 0.1 to 10 GHz |
| chain_gain | `python -m blaze_rx.chain` | `cg_db`: best code by an AC sweep with the LO off, then conversion at that code, no climb |
| bias_current | bench/bias_current.spice | `lna_ma`, `mix_ma`: currents a side at the operating point |
| core_tune | bench/core_tune.spice | `f_max_ghz` of the core alone with its coils, driven as in tune (signoff/lna_core.toml) |
| mixer | bench/mixer.spice | mixer alone |
| detector_step | bench/detector_step.spice | `step_mv`: detector change for a 5.5 % rise of the swing |
| detector_quiet | bench/detector_quiet.spice | `ripple_mv`: detector output with no input |
| comparator_offset | `python -m blaze_rx.comparator comparator_offset` | `offset_mv` after storage, with hold mismatch, at the tuned detector level of the run's corner and sample (bench/comparator_offset.spice after a chain sweep and a detector run) |
| comparator_climb | `python -m blaze_rx.comparator comparator_climb` | offsets of the first and second decisions in the climb's own phases, at the tuned detector level likewise |
| model | `python -m blaze_rx.model` | `gap_db`, `iip3_dbm`, `cg_err_db`: block runs at the corner, the model's parameters, then the model's calibration from every start code at three coil values, its two-tone test and its conversion gain against the transistors', and at tt `iip3_tr_dbm` and `iip3_err_db` from the same two tones through the whole chain on transistors (`doc/model.md`) |
| rtl | `bash rtl/run_rtl.sh` | `unknown_outputs` of the reset test, `failures` of the table cases in Icarus and of the model cases in ngspice (`doc/model.md`) |
| flow | `bash flow/run_flow.sh` | `setup_slack_ns`, `hold_slack_ns`, `violations` of cal_ctrl after the kit's OpenROAD flow (`doc/flow.md`) |

Measurement code is in `blaze_rx/` and its tests in `tests/`.
