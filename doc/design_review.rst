Design review
=============

The plan was reviewed before any design work, by readers who had only the specification and the plan. A second reading of the plan against the specification added cases C1 to C3. Each row gives the failing case, its severity, the fix and the test or run that covers it. Where that test is not built yet, the row says so and the part stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The climb tried one step up from every start code, so from code 15 it stopped at once or wrapped to 0. Stopped at 15 the gap is 4.4 dB at tt and about 7 dB at ss_hot.
     - serious
     - From code 15 the first trial goes down. The end check comes before every step, so the code never leaves 0 to 15 and never wraps.
     - Logic bench (start codes 0, 15 and mid, peak at each end, beyond each end and mid-range). Row cal_gap, run from start codes 0 and 15 as separate jobs.
   * - R2
     - The detector was sized at the tuned swing. The weakest decision is the first step from a far start code (about 35 mV at ss_hot with the coils 5 % high, rising 5.5 %), where a square-law detector gives under 1 mV, near the comparator's offset.
     - serious
     - RF gain ahead of the rectifier, at least 2 mV for that step. Comparator residual offset with hold mismatch at most 0.33 mV, 1 sigma.
     - Bench detector_step (row det_step, at 35, 70, 140 and 250 mV of swing, so that a limiting detector fails too) and bench comparator_offset over ten mismatch samples (row cmp_offset). Row model_cal_gap_mismatch runs the model's calibration from every start code with the coils at -5, 0 and +5 % over ten mismatch samples, each with its own tank, detector and comparator runs.
   * - R3
     - Tuning percentages were subtracted where they multiply. With the MIM 10 % high the top of the range fell to 1.401 GHz, below 1.404 GHz, at both slow corners.
     - serious
     - The load covers -13 % and +15 % at typical (1.130 to 1.495 GHz), checked at the slow corners with vtune at 1.08 V.
     - Bench tune at every corner (rows tuning_low and tuning_high).
   * - R4
     - The tune bench read the LNA gain peak, which the input loop tilts 3 to 19 MHz below the load resonance.
     - serious
     - The tune bench reads the load's own resonance, tank voltage over cascode drain current, sensed by 0 V sources.
     - Bench tune, and the pytest case whose known resonance lies apart from the gain peak.
   * - R5
     - With 15 dB of LNA gain the noise figure was 4.7 to 5.1 dB at ss_hot, because the tank's loss is referred to the input through the LNA gain.
     - serious
     - LNA gain 18 dB, mixer input IIP3 raised to 0.57 V peak differential, noise figure referred to a 290 K source.
     - Bench noise at every corner (row lna_nf), and the pytest case of a resistor-only circuit with a known noise figure.
   * - R6
     - CI time left out the faults, layout and flow, and a cal deck running both climbs set an 18-minute floor.
     - serious
     - Row cal_gap runs start codes 0 and 15 as separate jobs. Faults aim at short benches only. The README records each configuration's CPU time.
     - CI log timings, recorded in the README.
   * - R7
     - The first decision fell inside power-up of the detector and comparator.
     - minor
     - The first code period after cal_en rises stores no offset and decides nothing. Since R22 both holds track through it.
     - Logic bench, and row cal_gap from a far start code.
   * - R8
     - An undecided comparator could bring an unknown into the code.
     - minor
     - Anything on cmp but a clean 1 reads as "falls". The model's bridge will have a single threshold.
     - Logic bench driving X on cmp. In the model cases of the rtl bench the comparator is continuous and a single threshold samples it.
   * - R9
     - Tones 1 MHz apart are not on the 20 MHz grid.
     - minor
     - The IIP3 run uses a 1 MHz grid and a 1 us window.
     - Row iip3: the model bench's two-tone run at 1.300 and 1.301 GHz, 1 us window, at two levels for the slope.
   * - C1
     - Gains referred to the loaded port voltage rise when the match is poor. At Zin = 39 ohm (S11 = -7.2 dB) the port voltage is 5 dB below the matched value, so 13 dB of real gain reads as 18 dB.
     - serious
     - Every gain is referred to the available amplitude, half the source's open-circuit voltage.
     - Benches top and cal, and the pytest case of the available amplitude at -30 dBm.
   * - C2
     - A controller that holds cal_start high until it sees done starts a second climb without the tone, which stops near the start code.
     - serious
     - A climb starts only on a rising edge of cal_start, which must fall before another start. done stays high until the next accepted start.
     - Logic bench case with cal_start held high through done.
   * - C3
     - The rows that bind on the extracted core would run on the schematic with no wiring at all once the core is drawn, and 0.1 pF a side of layout capacitance moves the top of the tuning range below 1.404 GHz.
     - serious
     - The benches top, tune, noise, sparam and the model's reference run use the extracted lna_core in the main configuration. Until the core was drawn those rows stood pending, and the schematic carried estimated wire loads.
     - The drawn core (signoff/lna_core.toml: DRC, LVS, extraction) and every bench of the main configuration on its extraction, the model bench's block runs and its conversion run included.

Review of the chain as first built
----------------------------------

A second review read the chain as first built, with the results of its first full run, and ran the two serious circuit findings on the schematic. Its cases are R10 to R18.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Hold B was never tracked before the first trial, so the first decision of a climb leaned toward "the trial is better" by a few millivolts. From start code 10 at tt the climb stopped at code 11, 1.22 dB below the best code 7.
     - serious
     - The reference period tracks both holds, so the first offset storage joins two equal levels.
     - Row cal_gap_start10 (cal bench from start code 10 at tt). Bench comparator_climb in the climb's own phases from power-up holds, rows on the sigma and on every sample's magnitude of the first and second decision offsets, ten samples. A logic bench check fails an offset storage with a hold not tracked in the climb.
   * - R11
     - With fast devices, worst-case passives and 1.08 V the mixer quad fell into triode, and the chain gave 13.6 dB.
     - serious
     - PMOS bleeders carry 0.4 mA of each transconductor's 1.0 mA, and the quad's gate bias is a switch copy hung from vdd, so it follows the supply.
     - Row crossing_gain in the crossings configuration (bench chain_gain at ten crossings, that one included).
   * - R12
     - CI time was at its aim before the layout, the model and the faults.
     - minor
     - The chain benches simulate the extracted core with each device's fingers merged. The comparator benches run at a 0.5 ns step. Crossings and faults run short benches only. The whole-chain mismatch run is a make target outside CI. The climbs (benches top and cal) integrate by the trapezoidal rule at reltol 2e-4: Gear's gain fell as its steps grew, and a looser Gear moved the gain by more than 0.05 dB. The long start-code-10 climb is the first own row, and the crossings and lna_core configurations run beside the main one at a lower priority.
     - CPU time of each configuration and bench in the README. CI on a clean clone of commit b25fb77 took 23.8 minutes (59 on fba927b). Against Gear at 1e-4, the 13 climbs kept their codes except two at ss_cold, which moved from code 4 to the swept best code 5, and the gain moved by 0.025 to 0.038 dB (whole-chain failure notes, section "CI time").
   * - R13
     - The LNA's bias replica ran at Vds = Vgs, so the current a side ranged from 1.51 to 2.28 mA over the corners.
     - serious
     - The replica sits under a copy of the cascode, at the input device's own drain voltage. The mixer replica sits under a switch copy likewise.
     - Rows lna_current and mix_current (bench bias_current) at every corner and crossing. Planted fault lna_replica_half_width.
   * - R14
     - The cal sweep deck left the holds and the comparator inputs floating.
     - minor
     - The sweep deck holds both track switches on.
     - pytest case on the sweep deck.
   * - R15
     - cal_start reached the climb's state with no synchronizer.
     - minor
     - Two flops, reset high, so a request held through reset starts nothing.
     - Logic bench cases (start latency, request held through reset).
   * - R16
     - The detector's common-mode loop, which once rang, was guarded by no row.
     - minor
     - An own bench runs the detector with no input.
     - Row det_quiet at every corner and crossing.
   * - R17
     - The least stability factor clears 1 by 0.45 %.
     - minor
     - The cause is stated in the LNA notes: above a few GHz the two-port is almost unilateral, so mu is 1/|S22| of the nearly lossless tank port.
     - Row lna_stability on the extracted core.
   * - R18
     - At ss, 1.32 V, −40 °C with best-case passives the chain had no operating point.
     - serious
     - Nodes of the detector and comparator with no DC path while cal_en is low are parked on defined levels.
     - Crossings configuration (every bench at that crossing converges), and one top bench run there, recorded in the chain failure notes.

Review of the signed-off chain
------------------------------

A third review read the signed-off chain, with its drawn core, model, routed logic and datasheet, and ran each finding on a copy with one edit, one bench at one corner. Its cases are R19 to R23.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The drawn core's gate and source buses were 0.6 um Metal3 along the whole p n n p row, fed from one end, and the sign-off extracted capacitance only. On Magic's RC extraction the LNA noise figure was 5.07 dB at tt and 6.14 dB at ss_hot (limit 4.5 dB), the LNA gain 15.8 and 14.7 dB, and the conversion gain 20.0 dB at tt.
     - serious
     - Each input half is fed from the middle through its own gate and source bands, as wide as the half and stacked on Metal3 to Metal5 (the gate also on TopMetal1), with its own Cgs MIM below and the ports on the axis; filled via arrays on the tank. The core's rows are judged on the RC extraction at every corner. In the CI run of ea8f3d6: 2.66 dB at tt and 3.29 dB at ss_hot, LNA gain 18.5 dB or more, conversion gain at the best code 22.0 dB or more.
     - Configuration lna_core_rc: rows core_nf, core_nf_target (3.5 dB), core_lna_gain, core_s11, core_stability and core_conversion_gain on Magic's RC extraction at every corner. Planted layout fault lna_source_band_one_via (row core_nf_target), beside lna_bank_stack_short (LVS).
   * - R20
     - The tune benches sensed the drain current between the cascode drains and the tank, so the drains' capacitance and wiring were left out and f_max read 1.1 to 1.3 % high (1.4992 against 1.4815 GHz at tt). At ff, 1.08 V, 85 °C with worst-case passives the top of the range kept 1.6 % instead of 2.7 %.
     - serious
     - Both tune benches drive the tank by current through 2 × 50 k with the RF input at AC ground, which counts the drain side and still keeps the input loop out (R4). The fixed tank MIM is trimmed from 26.4u to 26.0u, which keeps 2.6 % over 1.404 GHz at the worst crossing.
     - Rows tuning_low and tuning_high (bench tune) at every corner and crossing, core_tuning_high (bench core_tune). The pytest case with a drain capacitor behind a 0 V sense, which the old reading misses.
   * - R21
     - The 1/20 LNA replica's mismatch was as large as the corner spread. At ff, 1.32 V, 85 °C with worst-case passives, ten samples gave 2.08 to 2.38 mA a side (limit 2.2 mA), and the mixer 1.04 to 1.16 mA (limit 1.1 mA).
     - serious
     - An LNA replica of 16 devices (1/5 of an input device since case L2), since the kit draws a device's length error once per instance, with a cascoded reference and a level shift that holds the copy's drain one PMOS Vsg below vdd; a 1/4 mixer replica of four devices. The samples then missed at the slow, cold crossings until the reference cascode and the new level shift narrowed the corner spread (bias notes). The merged extraction keeps the schematic's two instances a side.
     - Rows lna_current_mismatch and mix_current_mismatch (ten samples at that crossing) and lna_current_mismatch_crossings and mix_current_mismatch_crossings (ten samples at the other nine) in the crossings configuration, rows lna_current, mix_current, lna_current_startup and mix_current_startup at every corner and crossing. Planted faults lna_replica_half_width (row lna_current) and mixer_replica_whole_device (row iip3_lowest).
   * - R22
     - The comparator benches held the detector level at 0.35 V, while the climb decides at 0.43 to 0.55 V at tt and up to 0.9 V at the fast crossings, where the largest first-decision offset of ten samples grew from 0.37 to 0.55 mV.
     - minor
     - Both comparator benches find the tuned level at their own corner and sample (the chain's AC sweep, then the detector fed the tuned swing) and run there; the model takes its comparator offset there too. At ss_cold's 0.51 V the first decision was then −2.65 mV off, because a hold tracked from 0 V for only one cycle near mid-supply, so both holds now also track through the first code period.
     - Rows cmp_offset and cmp_climb_* over ten samples at tt, rows cmp_offset_corners and cmp_climb_*_corners at every corner with no mismatch, the comparator_climb rows and cmp_offset over ten samples at ff_wcs_hv_cold and cmp_offset_lv_hot at ff_wcs_lv_hot in the crossings configuration. At the hot crossings the offset then exceeded its budget, because the stage-2 pair sat in triode and the latch's offset passed through a low gain; the reset level vr is now 0.3 V and the latch's cross-coupled pairs four times the area (whole-chain failure notes).
   * - R23
     - Row model_agreement compared the model with the transistors at the point that its parameters were fitted to, so it could not fail for a wrong third-order term.
     - minor
     - At tt the model bench also runs the whole chain on transistors at the best swept code with the model's two tones (1.300 and 1.301 GHz, −41 dBm each, 1 us window) and prints the magnitude of the difference of the two IIP3 figures. In the CI run of ea8f3d6: −11.98 dBm from the model, −11.61 dBm from the transistors, 0.37 dB apart.
     - Row iip3_transistors (at most 1.5 dB, tt).

Review of the second version's plan
-----------------------------------

The plan for the quadrature IF path on complementary transconductors was reviewed before its design, by a reader who had the specification, the plan and the netlists of the signed-off chain, with one trial run of a generic inverter chain for the buffer figures. Its cases are V1 to V5. The figures in the last column come from the runs that they name.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Half the current cannot give today's gm without starving the quad. With 0.5 mA a side split between the NMOS and PMOS transconductors, the quad got 0 to 0.33 mA, below the 0.39 mA peak that two −35 dBm tones put through it, and the chain's IIP3 fell by 5 to 9 dB toward −20 dBm.
     - serious
     - The quad keeps 0.59 mA a side, set by the replica of the IF common-mode reference. The PMOS transconductor's gm adds to the NMOS gm and its DC current is taken from the NMOS current, not the quad's. A path draws 1.53 mA at tt (mixer notes).
     - Rows quad_current, quad_current_startup, quad_current_cm_startup and quad_current_lo_on at every corner, quad_current and quad_current_mismatch at the crossings, rows iip3, iip3_lowest and iip3_transistors on the new mixer, row supply_current. In the CI run of 02da72e the quad kept 0.583 mA a side or more at every corner and crossing, 0.564 mA over ten samples at ss, 1.08 V, −40 °C, and the model's IIP3 was −15.15 dBm at its lowest (ss_cold), 0.92 dB from the transistors at tt.
   * - V2
     - The quad current as the difference of two separately biased currents spreads by ±45 %. With ±8 % on each replica, short-channel PMOS output conductance and mismatch, the quad can lose its DC path at one extreme, which is R11's failure again.
     - serious
     - A common-mode loop in each mixer holds the IF loads' drop at that of a replica, 30 load resistors in series carrying 20 uA, and moves the PMOS current. The quad current is then set by a resistor ratio.
     - Rows cm_loop_gain and cm_loop_phase_margin (bench mixer_cm_loop, the loop broken in AC) and quad_current_cm_startup (bench mixer_cm_startup, supply and reference from zero) at every corner, and the quad current rows of V1 at the corners, crossings and over mismatch.
   * - V3
     - Limiting buffers turn the polyphase's amplitude imbalance into phase error. A trial chain moved its edge 16 ps (6.7°) at tt and 60 ps (25°) at ss_cold for a 20 % change of input amplitude, so a one-stage polyphase under ±20 % RC spread gives 13 to 25 dB of image rejection.
     - serious
     - A two-stage RC-CR polyphase with poles at 0.98 and 1.33 GHz keeps the four amplitudes within 1.2 % over the kit's RC corners, and the self-biased buffers follow it (LO quadrature notes). The buffers' phase per % of amplitude is 0.89° at ss_cold, over the plan's budget, and the design holds by the polyphase's balance instead.
     - Rows image_rejection at every corner and image_rejection_mismatch over ten samples at tt, stretch rows iq_gain_error and iq_phase_error with their mismatch rows, bench quadrature at the ten crossings (make crossings). Planted fault lo_quad_second_stage_resistor (rows image_rejection and model_image_rejection). In the CI run of 02da72e: 46.9 dB or more at the corners, 33.8 dB at the worst of ten samples, whose phase error of 2.35° misses the plan's 2° budget (stretch row iq_phase_error_mismatch); the fault gave 17.1 dB.
   * - V4
     - With the LO off the self-biased buffers sit at their trip point and draw their most current, 0.71 mA a phase at tt in the trial chain, 2.8 mA for four, during calibration.
     - serious
     - While cal_en is high each buffer's input is pulled to vss and its feedback is opened, so every inverter rests at a rail. lo_quad then draws under 0.01 uA at tt.
     - Row supply_current_cal (bench top, supply current during calibration at tt), lo_quad_cal_ma of bench quadrature. In the CI run of 02da72e: 8.98 mA during calibration and 9.67 mA in operation at tt.
   * - V5
     - The Q path, the buffers' full-swing edges and a new bench at 24 points push CI past 40 minutes.
     - minor
     - Bench quadrature holds only the bias, lo_quad and the two mixers with the tank as a source (about 70 s a run), its crossings run outside CI, the buffers are off in every calibration, and the model runs the quadrature bench only where it makes its carrier figures.
     - The CI run's time and each bench's time in the README, section CPU time. The CI run of 02da72e took 66.1 minutes against 35.3 for ea8f3d6 on the same machine, so the aim is missed; the LO-on decks integrate by the trapezoidal rule at reltol 2e-4, which took chain_gain on the RC extraction at ss_hot from 16.1 to 5.9 minutes alone (quadrature path failure notes).

Findings on the landed quadrature chain
---------------------------------------

Faults found in the landed chain after its sign-off, each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A climb started 2 µs after power-up ends 4.3 dB below the best code, while the DC blocks still charge.
     - minor
     - The datasheet gives the blocks and a 40 µs wait.
     - Bench bias_startup.
   * - L2
     - The supply current in operation exceeded 10 mA at tt in 7 of 20 mismatch samples, 10.09 mA at worst.
     - minor
     - LNA replica cut to 1/5, larger reference mirror, exactly 20 µA into iref.
     - Row supply_current_mismatch (bench supply, 20 samples).
