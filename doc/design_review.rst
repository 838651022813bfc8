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
     - Bench detector_step (row det_step, at 35, 70, 140 and 250 mV of swing, so that a limiting detector fails too) and bench comparator_offset over ten mismatch samples (row cmp_offset). The model's mismatch row from every start code is not built yet.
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
     - The first code period after cal_en rises is idle.
     - Logic bench, and row cal_gap from a far start code.
   * - R8
     - An undecided comparator could bring an unknown into the code.
     - minor
     - Anything on cmp but a clean 1 reads as "falls". The model's bridge will have a single threshold.
     - Logic bench driving X on cmp. The model is not built yet.
   * - R9
     - Tones 1 MHz apart are not on the 20 MHz grid.
     - minor
     - The IIP3 run uses a 1 MHz grid and a 1 us window.
     - Not built yet (the model's IIP3 run).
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
     - The benches top, tune, noise, sparam and the model's reference run use the extracted lna_core in the main configuration. Until the core is drawn those rows stay pending, and the schematic carries estimated wire loads.
     - Not built yet (the lna_core layout), listed as pending.
