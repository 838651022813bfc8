# Whole-chain bench failures

These were met while bringing up the top and cal benches at tt. Each is mended in the files named.

## Double clock edges through the input bridges

The climb never started in d_cosim, although the Icarus bench passed. The adc_bridge gives an unknown level while its input sits between in_low and in_high, and Verilog counts both 0 to X and X to 1 as rising edges, so every clock edge was seen twice. The reset synchroniser and the phase counter then ran at twice the rate.

Fix: the input bridges of bench/cal_ctrl_cosim.spice switch at one threshold, half the supply, so no unknown band exists.

## Start request inside the reset release

A cal_start that rose 70 ns after rst_n was ignored. The logic releases its reset through a two-stage synchroniser and takes a start only on a rising edge seen after release, so a request that is already high at the first clean edge does not count. That is the intended behaviour (a request held through reset must not start a climb).

Fix: the benches raise cal_start at 210 ns, three clock edges after rst_n rises (bench/chip_sources.spice).

## Negated vector dropped by wrdata

The top bench wrote `-vdd#branch` to its data file, and ngspice dropped the vector without an error, so the file had one column fewer and the post-processor refused it.

Fix: the deck writes the branch current as it is, and blaze_rx.post negates it to give the chip's supply current.

## Climb stopped one code short of the peak: the detector limited

Bench cal at tt from start code 0 (signoff sim, schematic) stopped at code 4 with the best code 7, a gap of 1.02 dB. The detector was four pseudo-differential gain stages and a peak detector after the last one. It had been sized for the weakest first step (35 mV of swing), but with the −30 dBm tone near the peak the tank swings about 140 mV and the chain limits: bench detector_step at tt gave 3.4 mV for a 5.5 % rise at 35 mV of swing and 0.3 mV at 140 mV, below the comparator's offset. The 0.5 dB rise from code 4 to 5 read as "falls".

Fix: successive detection (ip/detector.spice). A tap pair at each of the five stage inputs draws a mean current that grows with its swing and stops growing once the stage before it limits; their sum, mirrored into a 4 k resistor, grows about as the log of the swing. Row det_step now runs at 35, 70, 140 and 250 mV of swing. Bench detector_step, schematic, `signoff sim` at each corner with the final holds (below): the least step was 4.22 mV at tt, 3.13 mV at ss_cold, 2.70 mV at ss_hot and 5.22 mV at ff_cold (each at 250 mV of swing), and the largest 19.0 mV (ff_cold, 70 mV).

## Common-mode ring in the detector chain

The first cut of that fix oscillated at ss_cold with no input, at about 50 to 100 MHz and purely in common mode. Pseudo-differential stages have as much common-mode gain as differential gain, and the fifth coupling network returned the fourth stage's common mode into the shared gate bias, closing a positive loop through four inversions.

Fix: the fifth coupling network has its own bias diode with its own capacitor, and the shared bias has 0.5 pF. With no input, the detector_step deck run by hand at ss_cold and ss_hot (outside signoff) gave a step below 0.01 mV.

## Comparator offset storage and a low input level

The log detector's output spans about 0.22 to 0.47 V at the slow corners. At ss_cold the comparator's residual offset, ten mismatch samples (signoff sim comparator_offset --corner ss_cold), was 2.27 mV sigma at a 0.18 V level, 1.19 mV at 0.22 V, 0.53 mV at 0.26 V, 0.30 mV at 0.42 V and 0.37 mV at 0.48 V. The input switches are NMOS, so their channel charge, and its mismatch, grows as the level falls. At tt it was 0.50 mV at 0.35 V.

The switch charge was not the main cause. With the latch's mismatch switched off (mm_ok=0) the tt figure fell to 0.06 mV. The latch had about 13 mV of offset from its 0.13 um cross-coupled pairs, and the preamp passed only 26 to the latch inputs. At ss_cold the rhigh loads rose by about 45 %, which put stage 1 in triode, and the diode that set vr gave 0.4 V, which left the stage-2 tail with 0.1 V. At a 0.5 V level at ss_cold the NMOS switches barely conducted, so hold B did not settle within its track phase and the preamp inputs did not follow the holds.

Fix:
- The preamp has rppd loads (50 k), 16u/0.2u input pairs and 200 fF storage capacitors, for a gain of about 40 to the latch inputs. vr comes from a 30 k rppd (0.15 V).
- The latch input pair is 8u/0.5u and the cross-coupled pairs are 4u/1u. The decision takes about 0.5 ns.
- The comparator's input and zeroing switches, and the detector's track switches, are complementary. The holds are 500 fF, with a 2u NMOS and an 8u PMOS in each track switch.

Ten samples then gave 0.23 mV at tt, 0.28 mV at ss_hot, 0.20 mV at ff_cold (all at 0.35 V) and 0.14, 0.14 and 0.16 mV at ss_cold at 0.22, 0.35 and 0.5 V. The latch's offset after the preamp gain is still the largest part at tt and ss_hot.

## LNA current off by up to a quarter: replica at Vds = Vgs

The LNA's gate bias came from a 1/20 copy of one input device, diode-connected, so the copy ran at Vds = Vgs while the input device sat under its cascode at vdd less a cascode Vgs. At ss, 1.08 V, −40 °C that is 0.37 V against 0.64 V, and bench bias_current (schematic, hand run of the first cut) gave 1.49 mA a side at ss_cold, 1.63 mA at ss_hot and 2.26 mA at ff_cold against 2.0 mA. The reference mirrors added their own error: the copies of the 20 uA reference ran at Vds from 0.44 to 0.77 V, so the replica current spread from 95 to 115 uA.

Fix (ip/bias.spice):
- The copy sits under a 1/20 copy of the cascode with its gate at vdd, so its drain follows the input device's. Tied straight to the gate, the cascode copy fell into triode at the fast corners, where vg lies below the input device's drain. The gate is therefore taken 0.2 V below the copy's drain through 9.3 k and a 21.5 uA sink.
- A 1/20 copy of the source coil's resistance sits under the copy.
- The reference devices are l=4u (NMOS) and l=2u (PMOS), and the PMOS copies are wide, so they stay saturated at 0.23 V.

Bench bias_current, schematic, `signoff sim`: 2.005 mA at tt, 1.837 at ss_cold, 1.897 at ss_hot, 2.124 at ff_cold. At the crossings it spans 1.839 (ss, 1.08 V, −40 °C) to 2.197 mA (ff, 1.32 V, 85 °C, worst-case passives), which is within the 10 % row but with 0.1 % to spare at that crossing. The remaining spread is the PMOS copies' Vds, which follows the supply.

## Mixer quad in triode at fast devices, low supply and worst-case resistors

The top bench at ff, 1.08 V, 85 °C with worst-case passives gave 13.6 dB of conversion gain. Both quad bias and load drop rose with sheet resistance while the supply stayed low, and bench bias_current put the quad at 0.10 V of Vds and the transconductor at 0.23 V, both below their saturation voltages (0.21 and 0.26 V). Bench chain_gain on that design gave 16.1 dB at that crossing. With 1.08 V, 0.7 V of load drop and 35 mV of degeneration, 0.33 V is left for two devices that need 0.47 V, so moving the quad bias alone could not mend it.

Fix:
- A PMOS bleeder on each transconductor drain (ip/mixer.spice) carries 0.4 mA of its 1.0 mA, so the loads drop 0.37 V.
- The quad's gate bias is a switch copy hung from vdd between 4.2 k and 5.7 k of rppd (ip/bias.spice). The quad's sources then sit at a fixed fraction of vdd less a switch Vgs, so they rise with the supply.
- The transconductor replica sits under a switch copy at the quad's current density, so it runs at the transconductor's own drain voltage. The mixer current a side is 1.0 mA. The bias block's older comment gave 1.2 mA, the mixer's 1 mA, and the chip drew 0.93 to 1.17 mA.

Bench bias_current, schematic: the mixer current a side spans 0.972 to 1.080 mA over the four corners and the crossings, the least quad Vds is 0.29 V (ff, 1.08 V, 85 °C, worst-case passives) and the least transconductor Vds is 0.21 V (ss, 1.08 V, −40 °C). Bench chain_gain at that crossing gives 22.6 dB.

## No operating point at ss, 1.32 V, −40 °C with best-case passives

The top bench stopped before time zero at that crossing. An op deck of the chip, built up block by block, converged with the bias and LNA, and with the mixer added. With the detector added it needed the transient operating point, and with the logic in d_cosim that failed too. The cause is nodes with no DC path while cal_en is low. The detector's holds (hold_a, hold_b) connect only to capacitors and to track switches that are off. In the comparator with az low, the stage-2 storage nodes (g2p, g2n) and the latch inputs (lp, ln) hang on switches that are off, and with az high the preamp inputs (g1p, g1n) do instead. The kit's MOS models add no gmin there, so at cold, slow corners the leakage that defines these nodes falls far below the solver's tolerance. Tying those six nodes to ground through 1 TΩ in a scratch deck (not in the product) let the top bench's operating point converge at once at that crossing, with vg_lna at 0.645 V.

Holding the track switches and az high in the idle state of the logic would not be enough, because g1p and g1n float whenever az is high. Benches bias_current and chain_gain hold the track switches on, and converge without gmin or source stepping at the four corners and the ten crossings.

Fix: every one of the six nodes is parked by a minimum-size switch (0.15u/0.13u) while cal_en is low.
- In the detector the holds go to rect, which XMoffr grounds then. The NMOS switches take en_b.
- The comparator has its own cal_en inverter. g1p and g1n go to the holds (inp, inn), g2p and g2n to vr, both through NMOS switches on en_b, and lp and ln to vdd through PMOS switches on cal_en.
- Bench comparator_offset repeats the detector's holds, so it has the same inverter and parking switches.

During calibration every parking switch is off with a negative or zero Vgs, and it toggles only at the edges of cal_en, so it injects no charge within a trial. A hold's switch has rect on its far side, which sits at the hold's level after a track phase.

Results are from the schematic with the drawn LNA core extracted, each from one `signoff sim` run of the bench at that corner (`-j 1`). The crossing has no corner in signoff/blaze_rx.toml, so its runs used a scratch configuration with the same cells, options and benches and a corner ss_bcs_hv_cold (ss, 1.32 V, −40 °C, best-case resistors, capacitors and HBTs). The "before" figures are the same commands on the commit ahead of the fix.

| Bench, figure | Corner | Before | After |
|---|---|---|---|
| top, operating point | ss_bcs_hv_cold | no solution | converged by dynamic gmin stepping, no transient operating point |
| top, cg_db | tt | 23.634 dB | 23.634 dB |
| top, idd_ma | tt | 6.535 mA | 6.535 mA |
| top, code | tt | 9 | 9 |
| top, cg_db | ss_bcs_hv_cold | no value | 25.26 dB |
| top, idd_ma | ss_bcs_hv_cold | no value | 6.528 mA |
| top, code | ss_bcs_hv_cold | no value | 10 |
| chain_gain, cg_db | ss_bcs_hv_cold | not run | 25.13 dB (code 11) |
| detector_step, step_mv | tt | not run | 5.173, 12.31, 6.356, 4.222 mV |
| detector_step, step_mv | ss_hot | 2.778, 6.955, 4.381, 2.703 mV | 2.778, 6.955, 4.381, 2.703 mV |
| comparator_offset, offset_mv sigma of 10 | tt | 0.232 mV | 0.262 mV |
| comparator_offset, offset_mv sigma of 10 | ss_cold | not run | 0.142 mV |

The detector_step values are at arf = 35, 70, 140 and 250 mV. At the crossing the operating point put the holds at 77 nV, g1p at 80 nV, g2p at 37 nV and lp at 1.32 V, and the calibration reached done after 0.98 us. The top run at that crossing took about 37 CPU minutes, on Magic's one-finger netlist of the core before its fingers were merged.

The added devices change the order of the mismatch draws, so the ten comparator samples are new ones and the sigma moved within its sampling spread (about a quarter for ten samples). Without mismatch (the run's deck by hand at tt with the typical models) the offset went from −0.191 to −0.145 mV.

## First decision biased toward the trial

Bench cal at tt from start code 10 (`signoff sim signoff/blaze_rx.toml cal --corner tt --at start_code=10`, schematic, commit 4890a9a) stopped at code 11 with the best code 7, a gap of 1.22 dB. Hold B was never tracked before the first trial, so it sat near 0 V. In the first trial's offset storage the comparator's joined inputs settled halfway between hold A and hold B, and when sense reconnected them, hold A shared charge with about 20 fF of input node and fell by a few millivolts while hold B was tracked fresh. Every first trial therefore looked better than the reference by that much. From codes 0 and 15 the bias pointed the climb the right way, so row cal_gap did not see it, and the comparator bench started hold B only 3 mV off.

Bench comparator_climb follows the climb's own phases from power-up holds and searches the rise of each trial at which the climb reads "improved". With the old phases (hold B tracked only in its trial) it gave a first decision offset of −4.65 mV, against a least detector step of 2 mV. That run was made by hand in ngspice on the deck that signoff wrote for comparator_climb at tt (schematic, no mismatch), with hold B's track pulse in the reference period removed.

Fix: the reference period tracks both holds (rtl/cal_ctrl.sv), so the first offset storage joins two equal levels. The logic bench now fails an offset storage with a hold not tracked in the climb. After the fix (commit be0f459), on the schematic at tt:

| Run | Command | Result |
|---|---|---|
| cal from start code 10 | `signoff sim signoff/blaze_rx.toml cal --corner tt --at start_code=10` | code 7, best 7, gap 0 dB |
| cal from start code 0 | `signoff sim signoff/blaze_rx.toml cal --corner tt --at start_code=0` | code 7, best 7, gap 0 dB |
| cal from start code 15 | `signoff sim signoff/blaze_rx.toml cal --corner tt --at start_code=15` | code 7, best 7, gap 0 dB |
| comparator_climb, no mismatch | `signoff sim signoff/blaze_rx.toml comparator_climb --corner tt` | first decision 0.16 mV, second −0.08 mV |
| comparator_climb | `signoff sim signoff/blaze_rx.toml comparator_climb --corner tt --samples 10` | first decision mean 0.08 mV, sigma 0.17 mV, largest magnitude 0.38 mV; second mean −0.02 mV, sigma 0.17 mV, largest magnitude 0.32 mV |

signoff has no statistic for the mean of a figure (its "mean" is the yield of a 0/1 figure), so rows cmp_climb_first_bias and cmp_climb_second_bias bound the magnitude in every sample at 1 mV, which bounds the mean too.

## Detector ring guarded by a row

The common-mode ring of the detector chain (above) had been checked by hand at two corners only. Bench detector_quiet runs the detector with no tone for 1.5 us and prints the output's peak-to-peak from 1 to 1.5 us (row det_quiet, at most 0.2 mV, a tenth of the least step that det_step allows). On the schematic it gave 0 mV at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/blaze_rx.toml detector_quiet --corner C`). Run by hand in ngspice on the deck that signoff wrote for detector_quiet, set to ss_cold, with the fifth coupling network returned into the shared bias again, it gave 213 mV of ripple at the output and 893 mV at the stage-4 common mode, so the row catches that loop.

## CPU of the top bench: a looser tolerance moves the gain

The top bench takes about 8 CPU minutes at tt, most of it in the climb at steps near 10 ps, which the truncation error sets, not the 20 ps ceiling. We tried to cut it on the schematic at tt (`signoff sim signoff/blaze_rx.toml top --corner tt`, commit 4890a9a, one change at a time in the deck):

| Change | CPU | Code | cg_db |
|---|---|---|---|
| none (reltol 1e-4, step ceiling 20 ps) | 8 min 5 s | 9 | 22.509 |
| step ceiling 50 ps | 8 min 4 s | 9 | 22.509 |
| reltol 3e-4 | 6 min 26 s | 9 | 22.377 |
| reltol 1e-3 | 3 min 37 s | 9 | 22.279 |

The code holds, but the gain moves by 0.13 and 0.23 dB, over the 0.05 dB that we allow, so the top bench keeps reltol 1e-4. The cal bench keeps it too: a decision there rests on steps of about 2 mV at hold levels near 0.5 V, where reltol 1e-3 allows 0.5 mV of error. Each check of a looser cal deck would take nine runs of 10 to 20 CPU minutes. (The climbs later moved to the trapezoidal rule; see the next section.) The CPU saved in this issue comes from the merged fingers of the extracted core, from the comparator benches' 0.5 ns step, and from keeping the crossings and the faults on short benches.

## CI time: Gear's step-dependent damping, and the order of the long runs

CI on a clean clone of commit fba927b took 59 minutes against the 35 that we aim for; the main configuration alone took 48.5, 95 % of its CPU in the 13 climbs of benches top and cal. Counted in ngspice (`rusage all` on the first 400 ns of top at tt, the deck that signoff wrote in that run), 82 % of the time goes into the matrix load (device evaluation), at steps near 9 ps that the truncation error sets, with 31 % of the time points rejected. The extracted core is not the cause: the same 400 ns with the schematic core took as long (232 against 217 s, three runs at a time; 1292 against 1312 equations). ngspice lowers trtol from 7 to 1 whenever a circuit holds XSPICE devices, as the logic's bridges are.

Runs of the whole top bench at tt on that deck, one ngspice thread each, three or four at a time on the machine (so the CPU times compare only roughly):

| Integration | Time points | CPU | Code | cg_db |
|---|---|---|---|---|
| Gear, reltol 1e-4 (as in CI) | 142,951 | 708 s | 7 | 24.6214 |
| Gear, reltol 1e-4, KLU solver | 142,954 | 798 s | 7 | 24.6214 |
| Gear, reltol 1e-4, trtol 2 (`set xtrtol=2`) | 111,284 | 637 s | 7 | 24.5789 |
| Gear, reltol 2e-4 | 111,289 | 633 s | 7 | 24.5787 |
| Gear, reltol 1e-4, trtol 7 | 81,131 | 365 s | 6 | 24.5927 |
| trapezoidal, reltol 1e-4 | 98,855 | 607 s | 7 | 24.6546 |
| trapezoidal, reltol 2e-4 | 78,230 | 413 s | 7 | 24.6591 |
| trapezoidal, reltol 1e-4, trtol 2 | 78,213 | 427 s | 7 | 24.6591 |

Gear's gain falls as its steps grow (24.621, 24.579, and code 6 at trtol 7, where the steps reach the 20 ps ceiling), as numerical damping of the tank would make it; the trapezoidal rule gives 24.655 and 24.659 dB at reltol 1e-4 and 2e-4, 0.004 dB apart. The climbing decks (bench top and the cal bench's calibration deck, through `bench/chip_sources.spice`) now run the trapezoidal rule at reltol 2e-4; every other bench keeps the configuration's Gear at 1e-4.

The 13 climbs were run again with that change (`signoff sim signoff/blaze_rx.toml top cal -j 8`, 8 runs at a time) against the CI run of fba927b:

| Run | Gear, reltol 1e-4 (CI of fba927b) | trapezoidal, reltol 2e-4 |
|---|---|---|
| top tt | code 7, 24.6214 dB | code 7, 24.6591 dB |
| top ss_cold | code 4, 25.2733 dB | code 5, 25.2999 dB |
| top ss_hot | code 4, 22.9932 dB | code 4, 23.0241 dB |
| top ff_cold | code 10, 25.6656 dB | code 10, 25.6906 dB |
| cal tt from 0, 15, 10 | code 7, gap 0 | code 7, gap 0 |
| cal ss_cold from 0 | code 5, gap 0 | code 5, gap 0 |
| cal ss_cold from 15 | code 4, gap 0.055 dB | code 5, gap 0 |
| cal ss_hot from 0, 15 | code 4, gap 0 | code 4, gap 0 |
| cal ff_cold from 0, 15 | code 10, gap 0 | code 10, gap 0 |

Where the code holds, the gain moves by 0.025 to 0.038 dB. Two climbs at ss_cold changed their code, both from 4 to 5, the code that the AC sweep ranks best (codes 4 and 5 differ by 0.055 dB there). The 13 climbs took 22 minutes with 8 at a time; in the CI run of fba927b each took 14 to 29 minutes.

signoff starts runs in the order of the rows. In the CI run of fba927b the own row cal_gap_start10 came after the short benches, so its climb started at minute 30 and the last long runs ended alone. It is now the first own row. `make test` also runs the crossings and lna_core configurations beside the main one at a lower priority (`nice -n 10`), so that they take the cores that the last climbs leave idle.

## CI time on a slower machine

On the machine of the CI run of f254052, CI took 95 minutes, against the 35 that we aim for (README, section CPU time). The top bench at tt alone took 11 min 6 s there, against 7 min 37 s on the machine of the earlier runs. We tried three things, each measured on decks of that run:

- A looser tolerance for the climbs. The top deck at tt, cut to its first 400 ns and run three at a time, took 269 CPU s at reltol 2e-4, 184 s at 4e-4, 281 s with a 40 ps step ceiling and 259 s with trtol 14. Over a whole run the saving was smaller. With reltol 4e-4 in `bench/chip_sources.spice` (scratch clone), `signoff sim signoff/blaze_rx.toml top --corner tt -j 1` took 67,937 time points against 78,236 (code 7 both, 24.3208 against 24.3065 dB), and cal at tt from code 0 took 93,782 against 104,611 (code 7, gap 0 both). We kept 2e-4, because 10 to 13 % fewer points did not justify proving every climb again on hold differences of a fraction of a millivolt.
- Fewer devices. On the same 400 ns deck the chip has 217 MOS devices and took 269 CPU s. With the bias block's 34 PMOS copies drawn as two devices (187 devices) it took 249 s. With the detector and comparator cut out of a scratch copy (116 devices fewer, only to measure their share) it took 171 s. The bias block now has 42 devices (bias notes, section Devices). The detector and comparator keep theirs, since each device has a job in the calibration.
- The mixer fault at one corner. For the mixer replica fault the faults stage ran the model bench at the four corners again, 23 minutes after the rows. The fault now names row iip3_lowest, which holds the specification's IIP3 limit at ss_cold alone, where the model's IIP3 is lowest. One model run there with the fault took 8 min 10 s alone and gave −23.15 dBm.

The climbs set a floor. A top or cal run took 11.5 to 15 CPU minutes on this machine with four to six other runs beside it, so the nine cal runs and four top runs need about 170 CPU minutes. The specification's rows need twelve of them (cal_gap from codes 0 and 15 and conversion_gain at the four corners), and the own row cal_gap_start10 the thirteenth.

Result: the `.ci/run` of ea8f3d6 on a clean clone with an empty HOME, on a machine with 8 hardware threads, took 35.3 minutes and passed. The main configuration used 205 user CPU minutes against 637 in the run of f254052, its rows took 28.6 minutes and its faults 4.0 minutes against 23.2. The top bench at tt, beside `make test`, took 9.6 minutes. The top bench alone was not timed on this machine, so the share of the machine and the share of the two changes taken (the device merge and the mixer fault at one corner) in the difference are not known. CI's length therefore stays an open item on a machine as slow as the one of f254052 (README, section Open items).

## Detector step at the crossings: a bias that tracks gm·R is not enough

At ss_bcs_lv_hot (ss devices, best-case passives, 1.08 V, 85 C) the detector step is 1.18 mV at the 35 mV swing, under the 2 mV of row det_step. The chain's gain at 1.3 GHz falls with heat and with low sheet resistance while ib stays at 20 uA. A small-signal run of the schematic detector (ngspice by hand, op and one AC point, ideal 20 uA into ib) gave a differential gain from the input to the stage-4 output of 9.2 at tt, 4.8 at ss_bcs_lv_hot and 16.4 at ff_wcs_hv_cold.

We replaced the detector's fixed nb current by a constant-gm loop (an NMOS beta multiplier of four to one with an rppd source resistor and a start-up kick from the ib copy, all cut while cal_en is low). With long (0.5 um) loop devices the gain stayed between 7.8 and 18.6 over the four corners and ten crossings. The step then moved from the small swing to the large one. At ss_bcs_lv_hot the current that lifts the 35 mV step lowers the load's drain level, so stage 1 enters triode at the 250 mV swing and tap 2 stops adding to the step:

| Bias | 35 mV step | 250 mV step | Level at 250 mV |
|---|---|---|---|
| ib fixed at 20 uA (commit 5bbe017) | 1.18 mV | 3.30 mV | 0.33 V |
| loop, source resistor 4.5 um | 2.81 mV | 1.50 mV | 0.37 V |
| loop, source resistor 5.5 um | 1.95 mV | 2.20 mV | 0.35 V |

With the 5.5 um resistor the 35 mV step at ss_bcs_lv_cold also fell to 1.96 mV, because the loop's current falls in the cold. All figures are from the schematic, `signoff sim signoff/crossings.toml detector_step --corner C --at arf=0.035,0.25 -j 2`. At ss_bcs_lv_hot the sum of the two steps stays near 4.2 to 4.5 mV whatever the current, so no bias level gives both ends 2 mV with margin there. The bias change was not kept. Closing this needs a change to the stages themselves, for example more headroom in stage 1 at 1.08 V or a lower stage-1 current than the later stages, so that the top of the detection range no longer rests on the shared bias.

We count the constant-gm bias above as attempt 1. The later attempts changed the stages, the taps and the output only, with ib still an ideal 20 uA. Figures are the step at 35 and 250 mV of swing, from the schematic, `signoff sim signoff/crossings.toml detector_step --corner C --at arf=0.035,0.25 -j 2` (ss_hot and tt from `signoff/blaze_rx.toml`).

- Attempt 2, a fifth gain stage. A copy of stage 4 (20 k loads, 23 uA, biased from nb5) feeds a sixth tap through its own coupling network and bias diode nb6. Tap 6 takes the double weight and tap 5 drops to single weight. At ss_bcs_lv_hot the 35 mV step rose to 2.72 mV, but the 250 mV step fell from 3.30 to 2.13 mV (level 0.22 and 0.36 V). A hand ngspice run of the deck that signoff wrote, with a 0 V source in each tap's drain, showed why: at 250 mV the mean current of tap 6 falls by 0.37 uA for the 5.5 % rise while its peak-to-peak swing stays at 1.33 V. A 10 k load on stage 5 changed this little (0.33 uA).
- Attempt 3, more weight on the early taps, which only add at large swings. Tap 2 doubled gave 2.45 and 2.25 mV at ss_bcs_lv_hot and 4.96 and 2.01 mV at ss_hot. Doubling tap 1 as well lowered both ends again (2.25 and 2.15 mV, and 4.48 and 1.96 mV at ss_hot). Added tap current lowered every step, which pointed at the summing mirror rather than the chain.
- Attempt 4, a wider summing diode. The hand run put the sum node at 0.10 V at ss_bcs_lv_hot and 250 mV: the 4 um PMOS diode and its copy needed almost 1 V of gate to source voltage for about 100 uA, so every tap sat in triode at its peak, and the last taps, with the largest swing, lost current as the swing grew. With both mirror devices at 16 um (0.5 um long) and taps 1 and 2 back at single weight, the steps became 3.56 and 7.55 mV at ss_bcs_lv_hot (level 0.27 and 0.56 V) and 8.23 and 5.94 mV at ss_hot (0.37 and 0.69 V). The levels were now too high for the comparator.
- Attempt 5, a smaller output resistor. Ro at 5.6 um (about 2.9 k) left the 250 mV level at 0.63 V at ss_cold, 0.58 V at ss_lv_cold and 0.78 V at ss_bcs_hv_cold. Bench comparator_offset at ss_cold with two mismatch samples (`signoff sim signoff/blaze_rx.toml comparator_offset --corner ss_cold --at level=0.5,0.6,0.7 --samples 2 -j 2`) gave offsets of −0.58 and −0.29 mV at a 0.5 V level, 0.07 and 0.25 mV at 0.6 V, and 1.01 and 2.36 mV at 0.7 V, so we keep the slow low-supply levels near 0.55 V at most. Ro is now 5 um (about 2.6 k) with Cr at 0.59 pF, so the output time constant stays at 1.5 ns.

With attempt 5 the least step over the ten crossings is 2.29 mV (ss_bcs_lv_hot, 35 mV) and the highest level 0.94 V (ff_wcs_hv_cold, 250 mV), from `signoff sim signoff/crossings.toml detector_step --corner ss_lv_cold,ff_lv_hot,ss_bcs_lv_cold,ss_bcs_lv_hot,ss_bcs_hv_cold,ss_bcs_hv_hot,ff_wcs_lv_cold,ff_wcs_lv_hot,ff_wcs_hv_cold,ff_wcs_hv_hot --at arf=0.035,0.07,0.14,0.25 -j 2` on the schematic:

| Crossing | 35 mV | 70 mV | 140 mV | 250 mV | Level at 35 mV | Level at 250 mV |
|---|---|---|---|---|---|---|
| ss_lv_cold | 8.76 mV | 7.01 mV | 5.98 mV | 4.28 mV | 0.29 V | 0.54 V |
| ff_lv_hot | 4.81 mV | 7.57 mV | 6.15 mV | 5.20 mV | 0.26 V | 0.50 V |
| ss_bcs_lv_cold | 7.69 mV | 7.16 mV | 5.94 mV | 5.43 mV | 0.23 V | 0.48 V |
| ss_bcs_lv_hot | 2.29 mV | 6.06 mV | 6.18 mV | 5.16 mV | 0.17 V | 0.37 V |
| ss_bcs_hv_cold | 13.61 mV | 10.06 mV | 8.78 mV | 7.70 mV | 0.35 V | 0.71 V |
| ss_bcs_hv_hot | 5.04 mV | 10.18 mV | 8.50 mV | 7.22 mV | 0.23 V | 0.54 V |
| ff_wcs_lv_cold | 9.75 mV | 7.25 mV | 5.62 mV | 4.96 mV | 0.39 V | 0.65 V |
| ff_wcs_lv_hot | 6.33 mV | 7.62 mV | 5.90 mV | 4.96 mV | 0.30 V | 0.54 V |
| ff_wcs_hv_cold | 13.30 mV | 9.54 mV | 7.17 mV | 5.52 mV | 0.60 V | 0.94 V |
| ff_wcs_hv_hot | 12.25 mV | 10.36 mV | 8.17 mV | 6.85 mV | 0.43 V | 0.78 V |

At the four corners the least step rose from 2.70 mV (ss_hot, 250 mV) to 4.09 mV (ss_cold, 250 mV), from `signoff sim signoff/blaze_rx.toml detector_step --corner tt,ss_cold,ss_hot,ff_cold --at arf=0.035,0.07,0.14,0.25 -j 2` on the schematic:

| Corner | 35 mV | 70 mV | 140 mV | 250 mV | Level at 35 mV | Level at 250 mV |
|---|---|---|---|---|---|---|
| tt | 9.87 mV | 9.08 mV | 7.36 mV | 6.31 mV | 0.31 V | 0.62 V |
| ss_cold | 8.53 mV | 6.63 mV | 5.18 mV | 4.09 mV | 0.34 V | 0.57 V |
| ss_hot | 5.35 mV | 6.82 mV | 5.50 mV | 4.65 mV | 0.24 V | 0.46 V |
| ff_cold | 15.54 mV | 11.71 mV | 9.42 mV | 7.88 mV | 0.41 V | 0.81 V |

The 35 mV step at ss_bcs_lv_hot keeps the least margin. Its level (0.17 V) stays below the bottom of the comparator's input range (about 0.22 V), as it was before these changes (0.18 V). The detector's supply current at 35 mV of swing rose from 309 to 422 uA at ss_bcs_lv_hot, and it is 536 uA at tt (872 uA at 250 mV), mostly the fifth stage and the taps that now rectify. Row det_quiet gives 0 mV of ripple at the four corners and at most 0.0001 mV at the ten crossings (`signoff sim CONFIG detector_quiet --corner C -j 2`). Signoff took the 0.0001 mV for a figure without its unit prefix and left the row unmeasured, so the bench lists ripple_mv in as_printed. The climb still finds the best code at tt: from start code 10 it found code 7, the best swept code, 0 dB below its 20.26 dB (`signoff sim signoff/blaze_rx.toml cal --corner tt --at start_code=10 -j 1`, schematic).

## LNA current at ff_wcs_hv_hot

Row lna_current reads 2.197 mA at ff_wcs_hv_hot against a limit of 2.2 mA, and 1.837 mA at ss_cold against 1.8 mA, a spread of 0.36 mA where 3 % margin on both sides leaves 0.28 mA. Most of the spread follows the supply. From ff_wcs_lv_hot to ff_wcs_hv_hot the LNA current rises 8.8 % (2.020 to 2.197 mA), of which 4.4 % is the replica's own current (drop across its 48 ohm source resistor, 5.08 to 5.31 mV) and the rest is the LNA rising against its replica. Doubling the length of every PMOS copy and of the diode (64 um by 4 um) moved ss_cold to 1.868 mA and ff_wcs_hv_hot to 2.189 mA only, and the supply step still gave 8.2 %, so the PMOS copies are not the main path. A cascode on the copies has no room at 1.08 V (0.39 V across them at ff_wcs_lv_hot). This was not changed. All figures are from `signoff sim signoff/crossings.toml bias_current` and `signoff sim signoff/blaze_rx.toml bias_current` on the schematic (the LNA core as extracted), the split by hand in ngspice on the decks that signoff wrote.

## Comparator bench with no operating point at ss, 1.32 V, −40 °C, best-case passives

`make crossings` found bench comparator_offset with no operating point at ss_bcs_hv_cold: dynamic and true gmin stepping, source stepping and the transient operating point all failed. The bench held cal_en high from time zero while az was low, so the comparator's parking switches were off and its stage-2 storage nodes and latch inputs had no DC path, the case that the parking switches mend in the chip. The bench now starts as the chip does, with cal_en and the bias sink rising at 10 ns. `signoff sim signoff/crossings.toml comparator_offset --corner ss_bcs_hv_cold` then gave an offset of −0.285 mV, resolving 1 mV, and at tt with no mismatch −0.176 mV (schematic).

## Comparator benches at a fixed detector level

Benches comparator_offset and comparator_climb held the detector level at 0.35 V, while the climb decides near the tuned code's level. That level is about 0.55 V at tt and 0.84 to 0.91 V at ff, 1.32 V, −40 °C with worst-case passives, where the PMOS preamp's tail comes near triode. Their rows therefore did not judge the offset at the levels that the climb compares.

Both benches are now command benches (`python -m blaze_rx.comparator BENCH`) on the chain's cells, and the deck of each is run unchanged with its `.param level` set to the tuned level. The level is found at the run's own corner and sample, so it follows any change of the LNA, bank or detector:
- The chain's AC sweep with the LO off (as in chain_gain) gives the best code and its tank gain. The tank swing is that gain times the available amplitude of the −30 dBm tone.
- The detector alone is fed that swing through 150 ohm for two steps of 60 ns, and the level is read at the end of the second step. The hold's last millivolts settle with a tail of about 15 ns, so at tt the first step read 4.8 mV low.

The swing is taken with cal_en low, as in the model's tank runs. The bench fails if the detector's input swing lies more than 5 % from the tank swing (0.65 % at tt). The search of each deck is unchanged.

On the schematic, from the working tree of commit 63da9ea (the comparator code as committed there), with `signoff sim CONFIG BENCH --corner C --samples 10 -j 2`:

| Bench, corner | Level over the samples (V) | Offset, sigma of 10 (mV) | Largest magnitude (mV) | CPU a sample |
|---|---|---|---|---|
| comparator_offset, tt | 0.515 to 0.588 | 0.253 | 0.652 | 38 s |
| comparator_climb, tt | 0.515 to 0.588 | first 0.191, second 0.183 | first 0.367, second 0.320 | 47 s |
| comparator_climb, ff_cold | 0.694 to 0.787 | first 0.187, second 0.180 | first 0.336, second 0.305 | 52 s |
| comparator_climb, ff_wcs_hv_cold (crossings configuration) | 0.835 to 0.911 | first 0.226, second 0.201 | first 0.539, second 0.352 | 61 s |

Every row holds (sigma at most 0.33 mV, magnitude at most 1 mV). At 0.35 V the CI run of e11063b gave 0.28 mV for comparator_offset and 0.17 and 0.18 mV for the climb's decisions at tt. The crossings configuration now judges the four comparator_climb rows over ten samples at ff_wcs_hv_cold, the crossing with the highest level. With no mismatch at tt (`--samples 0`) the level is 0.5461 V at code 7 (145.7 mV of swing), and the offsets are −0.152 mV (comparator_offset) and 0.023 and −0.102 mV (comparator_climb), in 40 and 50 s.

## Comparator offset at ss_cold's tuned level

With the benches at the tuned level, the comparator missed its 1 mV rows at ss_cold. The level there is 0.51 V at code 5, and with no mismatch the offset after storage is −2.77 mV and the climb's first decision offset −2.65 mV, against at most 0.40 mV in magnitude at tt, ss_hot and ff_cold (`signoff sim signoff/blaze_rx.toml comparator_climb comparator_offset --corner ss_cold,ss_hot,ff_cold --samples 0 -j 2`, schematic, commit 63da9ea):

| Corner | Level (V) | comparator_offset (mV) | First decision (mV) | Second decision (mV) |
|---|---|---|---|---|
| tt | 0.546 | −0.152 | 0.023 | −0.102 |
| ss_cold | 0.510 | −2.770 | −2.648 | −0.023 |
| ss_hot | 0.392 | −0.105 | 0.367 | −0.086 |
| ff_cold | 0.735 | −0.402 | 0.117 | −0.102 |

The offset deck that signoff wrote at ss_cold, run by hand at other levels, gave −0.18 mV at 0.35 V, −0.23 mV at 0.42 V, −0.73 mV at 0.47 V and −2.78 mV at 0.51 V. The typical-passive crossing ss_lv_cold gave −0.70 mV at 0.47 V and ss_bcs_lv_cold −0.24 mV at 0.42 V (`signoff sim signoff/crossings.toml comparator_offset --corner ss_lv_cold,ss_bcs_lv_cold --samples 0 -j 2`).

The level of 0.51 V lies near half of the 1.08 V supply, where both halves of the holds' complementary track switches (NMOS 2u, PMOS 8u) are near their thresholds at −40 °C. The comparator_offset deck at ss_cold, run by hand with diff = 0, shows each hold jumping by about +4.6 mV when its switch opens, and hold A, which tracks for only 30 ns after cal_en rises, still 2 mV above its source when it is held, while hold B tracks for 50 ns and settles. At the latch the holds then differ by 2.2 mV. The stage-1 tail of the preamp has 77 mV across it at this level, but it is not the cause. We tried, each with `signoff sim ... --corner ss_cold --samples 0` on the schematic:

| Change | comparator_offset (mV) | First decision (mV) |
|---|---|---|
| none | −2.77 | −2.65 |
| bias diode and both preamp tails four times wider (lower saturation voltage) | −3.31 | |
| stage-1 input pair at l = 0.13u | −2.43 | |
| input switches and their dummies four times wider | −2.22 | |
| track switches of both holds twice as wide (4u, 16u), in the detector and both decks | −1.41 | 0.85 |
| track switches three times as wide (6u, 24u) | −1.61 | 1.65 |

Wider track switches settle the holds, but their turn-off charge grows with them (a pedestal of 17 mV at four times), and what differs between the two holds then grows too. None of these brings both benches under 1 mV. The cause lies in the sequence. In comparator_climb, which follows cal_ctrl, both holds sit at 0 V from power-up and track the level for the first time in the reference period, a single 50 ns cycle, through switches that conduct least near mid-supply. Hold B tracks again in its trial and settles, while hold A keeps the error of its one cycle. The comparator_offset deck gave hold A only 30 ns after cal_en rose.

Fix: cal_ctrl raises trk_a and trk_b through the whole first code period as well, so that both holds follow the detector's level for 150 ns before the reference period tracks them again. The settling period still stores no offset and decides nothing, and the logic bench checks that both holds track there. comparator_climb follows the new sequence, and comparator_offset lets both holds track for 190 ns, through a settling period of three cycles, before its trial period. With no mismatch (`signoff sim signoff/blaze_rx.toml comparator_offset comparator_climb --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 6`, the redrawn core):

| Corner | Level (V) | comparator_offset (mV) | First decision (mV) | Second decision (mV) |
|---|---|---|---|---|
| tt | 0.541 | −0.152 | 0.211 | −0.102 |
| ss_cold | 0.507 | −0.621 | 0.320 | 0.086 |
| ss_hot | 0.388 | −0.090 | 0.195 | −0.086 |
| ff_cold | 0.727 | −0.387 | 0.148 | −0.102 |

Over ten samples at tt the offset's sigma is 0.251 mV, the decisions' 0.180 and 0.180 mV, with the largest magnitudes 0.430 and 0.305 mV. At ff_wcs_hv_cold (`signoff sim signoff/crossings.toml comparator_offset comparator_climb -j 4`) the sigmas are 0.301, 0.196 and 0.191 mV, with the largest magnitudes 0.320 and 0.336 mV.

The chain still calibrated there before the fix. Rows cal_gap held at ss_cold in the CI run of e11063b, and the model bench at ss_cold, which now takes its comparator parameters at the tuned level (an offset of 1.10 mV and a droop of 1.13 mV a code period), gave a gap of 0.18 dB from start code 5 with the coils at +5 % (`signoff sim signoff/blaze_rx.toml model --corner ff_cold,ss_cold --samples 0 -j 2`, commit 63da9ea).

Rows cmp_offset_corners, cmp_climb_first_corners and cmp_climb_second_corners judge the benches with no mismatch at every corner, with the limit of the magnitude rows (1 mV).

## Chain gain on the RC extraction timed out in CI

In the CI run of 200559e the RC configuration failed row core_conversion_gain at three corners with "ngspice took longer than 30 minutes". Its benches run at the lower priority beside the main configuration, which keeps all eight cores busy for its first 31 minutes, so they wait. The bench's own limit on each ngspice run was 30 minutes as well, so raising the bench's limit in the configuration alone would not have helped.

The conversion deck that signoff wrote in that run at tt, run by hand (two threads), took 339 s with ngspice's Sparse solver and 142 s with KLU, and both gave 23.334248 dB (4.6e-8 dB apart). The core's RC netlist has about 5,400 elements against about 600 in the merged capacitance-only one, so the solver is a larger share of each step. On the whole chain with the merged core KLU saves only 10 % (top at tt, 6 min 55 s against 7 min 37 s, both 24.3065 dB).

Fix: every deck of the chain (benches chain_gain, comparator_offset, comparator_climb and the model's transistor runs) uses KLU, and the bench allows each ngspice run 60 minutes, the bench's limit in the RC configuration. The noise and sparam benches keep Sparse. Alone, `signoff sim signoff/lna_core_rc.toml chain_gain --corner ss_hot` now takes 4 min 7 s (21.808 dB), and `signoff sim signoff/crossings.toml chain_gain --corner ff_wcs_hv_cold` 1 min 2 s (25.681 dB, as in CI).

## The main command and the side configurations timed out in CI on a slower machine

A `.ci/run` on a clean clone of 58bf2f9 with an empty HOME, on a machine that ran the top bench at tt alone in 11 min 6 s (7 min 37 s on the machine of the earlier CI runs), was stopped after 56 minutes. `make`'s top run at tt, started at the lower priority beside `make test`, had timed out at its 40 minutes, and the four conversions of the RC configuration had had about 4 CPU minutes each in 49 minutes, so they would have passed the bench's 60. The main configuration keeps all eight cores busy until its faults, and at nice 10 the runs beside it get about a tenth of a core each. The main configuration's runs took 1.5 to 2.5 times as long as in the CI run of e11063b (top 21 to 25 minutes, cal 18 to 30).

Fix: `make` runs at the main configuration's priority, so its one run has a fair share of a core. The crossings and RC configurations keep the lower priority, so that they fill the cores that the main configuration's faults leave idle, and triple their time-outs (signoff's `patience`) for the wait. The command benches no longer set their own 30 or 60 minute limit on each ngspice run: signoff's time-out for the bench, with the configuration's patience, ends the command and the ngspice runs that it started, since signoff kills the command's process group.

## Comparator offset at the hot crossings: the latch's offset over a preamp gain that fell

`make crossings` at f254052 ran the comparator_offset bench's ten samples at every crossing. Row cmp_offset holds them at ff, 1.32 V, −40 °C with worst-case passives, taken as the worst because its tuned detector level is the highest (0.82 to 0.90 V), and gave 0.301 mV. The hot crossings were worse: 0.545 mV at ff, 1.08 V, 85 °C with worst-case passives, 0.524 at ff, 1.08 V, 85 °C, 0.453 at ff, 1.32 V, 85 °C with worst-case passives, 0.375 and 0.335 at the slow, hot crossings with best-case passives, and 0.336 at ss, 1.08 V, −40 °C. Six of the ten crossings exceeded the budget of 0.33 mV. The worst crossing, run again at af33f1b (`signoff sim signoff/crossings.toml comparator_offset --corner ff_wcs_lv_hot --samples 10 -j 3`, schematic comparator and detector, C core), gave the same 0.545 mV, with samples from −1.129 to 0.293 mV at levels of 0.442 to 0.502 V.

Leakage of the holds and storage switches over a code period, the first suspect, is not the cause. We ran the offset decks that signoff wrote in that run by hand, in scratch copies:
- Read at 334.5 ns, just before the strobe, with diff at 0 and at 1 mV, the latch inputs give the preamp's gain from the holds and the offset that the holds and the storage leave. The gain was only 15.7 to 19.3, against about 40 at tt. The offset left before the latch had a sigma of 0.036 mV, of which the holds' own share (droop, charge and leakage) was 0.026 mV.
- With the mismatch of the latch, its buffers and the set-reset latch switched off (`mm_ok=0`) the offset's sigma fell to 0.050 mV.

So the StrongARM latch's own offset, about 9 mV, passed through a gain of 17. At this crossing the stage-2 pair sat in triode. Its gates rest at vr (0.18 V with worst-case passives), the pair's Vsg at 10 uA is only 0.40 V when fast and hot, and the 50 k loads put its drains at 0.54 V, which left 0.09 V across the pair (sample 1 at 334 ns). Stage 1, with its gates at the hold level, had 0.33 V. The gain of sample 1 against the length of the vr resistor (the deck's linear reading, and no mismatch at the two cold crossings):

| vr resistor (nominal vr) | ff_wcs_lv_hot, sample 1 | ss_bcs_lv_cold | ss_lv_cold |
|---|---|---|---|
| 58u (0.15 V) | 17.2 | 41.5 | 45.7 |
| 87u (0.23 V) | 32.2 | 42.8 | 47.5 |
| 116u (0.30 V) | 36.1 | 43.5 | 48.5 |
| 145u (0.38 V) | 37.3 | 43.8 | |

The gain at the slow, cold crossings, where the stage-2 tail has the least room, did not fall. With vr at 0.30 V the worst crossing gave 0.295 mV (`signoff sim signoff/crossings.toml comparator_offset --corner ff_wcs_lv_hot --samples 10 -j 3`, working tree of af33f1b with that change). Switching off the mismatch of parts of the latch on that run's decks then showed which part sets its offset:

| Mismatch switched off | Sigma (mV) |
|---|---|
| none | 0.295 |
| latch input pair (XMlp, XMln) | 0.228 |
| cross-coupled pairs (XMcnl, XMcnr, XMcpl, XMcpr) | 0.127 |
| none, cross-coupled pairs at 16u/1u, ng=4 | 0.187 |

The cross-coupled pairs' threshold mismatch reaches the input divided by the input pair's low gm/ID, since the latch inputs rest at vdd. Four times their area halves it. The decision then takes 0.74 ns instead of 0.43 ns, with 24 ns left before the reading edge, and every sample resolves 1 mV.

Fix:
- vr comes from a 60 k rppd (0.30 V), so the stage-2 pair stays in saturation at fast, hot, low supply.
- The cross-coupled pairs of the latch are 16u/1u with four fingers.

After the fix (commit e5ecb69), on the schematic comparator and detector with the C core. The figures before it are those of `make crossings` at f254052 for the crossings and those of the section above for tt and the four corners. Rows with samples give the sigma of ten unless they say otherwise.

| Run | Command | Before (mV) | After (mV) |
|---|---|---|---|
| comparator_offset, ff_wcs_lv_hot | `signoff sim signoff/crossings.toml comparator_offset --corner ff_wcs_lv_hot,ff_wcs_hv_cold --samples 10 -j 2` | 0.545 | 0.187 |
| comparator_offset, ff_wcs_hv_cold | same run | 0.301 | 0.173 |
| comparator_offset, ff_lv_hot and ff_wcs_hv_hot | `signoff sim signoff/crossings.toml comparator_offset --corner ff_lv_hot,ff_wcs_hv_hot --samples 10 -j 2` | 0.524, 0.453 | 0.206, 0.198 |
| comparator_offset, ss_bcs_lv_hot and ss_bcs_hv_hot | `signoff sim signoff/crossings.toml comparator_offset --corner ss_bcs_lv_hot,ss_bcs_hv_hot --samples 10 -j 1` | 0.375, 0.335 | 0.217, 0.211 |
| comparator_offset, ss_lv_cold | `signoff sim signoff/crossings.toml comparator_offset --corner ss_lv_cold --samples 10 -j 2` | 0.336 | 0.260 |
| comparator_offset, ss_bcs_lv_cold | `signoff sim signoff/crossings.toml comparator_offset --corner ss_bcs_lv_cold --samples 10 -j 1` | 0.191 | 0.112 |
| comparator_offset, ff_wcs_lv_cold | `signoff sim signoff/crossings.toml comparator_offset --corner ff_wcs_lv_cold --samples 10 -j 2` | 0.204 | 0.100 |
| comparator_climb, ff_wcs_hv_cold, first and second decision, sigma and largest magnitude | `signoff sim signoff/crossings.toml comparator_climb --corner ff_wcs_hv_cold --samples 10 -j 2` | 0.196, 0.191, largest 0.320, 0.336 | 0.175, 0.169, largest 0.430, 0.477 |
| comparator_offset, tt | `signoff sim signoff/blaze_rx.toml comparator_offset comparator_climb --corner tt --samples 10 -j 2` | 0.251 | 0.142 |
| comparator_climb, tt, first and second decision, sigma and largest magnitude | same run | 0.180, 0.180, largest 0.430, 0.305 | 0.167, 0.147, largest 0.523, 0.398 |
| comparator_offset, no mismatch, tt, ss_cold, ss_hot, ff_cold | `signoff sim signoff/blaze_rx.toml comparator_offset comparator_climb --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 1` | −0.152, −0.621, −0.090, −0.387 | −0.145, −0.613, −0.082, −0.332 |
| comparator_climb, no mismatch, same corners | same run | first 0.211, 0.320, 0.195, 0.148 | first 0.195, 0.336, 0.180, 0.148 |
| | | second −0.102, 0.086, −0.086, −0.102 | second −0.102, 0.086, −0.086, −0.117 |

Every sample resolves 1 mV. The decision takes 0.70 to 1.48 ns over these runs. The top bench at tt (`signoff sim signoff/blaze_rx.toml top --corner tt -j 1`) still ends at code 7 with 24.31 dB and draws 6.91 mA. With cal_en low the comparator's mirror is parked and its latch tail is off, as before, so it draws nothing in operation.

Nine of the ten crossings now lie from 0.100 to 0.260 mV. The comparator_offset samples at ss_bcs_hv_cold (0.185 mV before) and the comparator_climb samples at every crossing but ff_wcs_hv_cold were not run after the fix. Neither was the model bench, which takes its comparator parameters from the climb deck.

## CI time on a machine twice as slow

CI of commit b8fe7b7 was stopped at its 120 minutes. A `.ci/run` of 5bf86f4 on a clean clone, on the same kind of machine (8 hardware threads, an AMD EPYC of the first Zen generation), had taken 119.8 minutes and 917 CPU minutes, and failed where two top runs passed their 40 minutes (the time-outs are now doubled). The lna_core configuration, whose benches had not changed since the CI run of 02da72e, took 395 user CPU seconds in a `.ci/run` of b8fe7b7 that the end of a session cut off, against 193 there, and `signoff sim signoff/lna_core_rc.toml chain_gain --corner ss_hot` took 8 min 51 s with one other run beside it, against 5 min 55 s alone.

Measured here with one ngspice thread a run and seven runs at a time (`signoff sim signoff/blaze_rx.toml BENCH --corner C --samples 0 -j 1`, commit b8fe7b7): cal at tt from code 0 took 1274 CPU s, the model at ss_cold 1195 s, comparator_offset 100 s, comparator_climb 85 s, quadrature 91 s, supply 66 s and detector_step at one swing 51 s. The same detector_step run took 60 s with about 36 runs on the machine. The 13 climbs and `make`'s top run are therefore about a third of the work, and the runs with the LO on (the chain's conversions, the model's mixer runs, the quadrature and supply benches) most of the rest.

Three changes, with no change to a circuit, a row, a corner or a sample count:

- The climbs at trtol 7. ngspice cuts trtol from 7 to 1 in a circuit with XSPICE devices, as the logic's bridges are, so the climbs stepped under a truncation bound seven times tighter than every deck without logic. `set xtrtol=7` in bench top and in the cal bench's calibration deck keeps 7, and the 20 ps ceiling then sets the steps of the climb. The top deck that signoff wrote at tt in the CI run of b8fe7b7 took 270,181 iterations against 420,425, 72,467 accepted time points against 100,779 and 7,084 rejected against 29,828 (the second counts from the same deck under ngspice's default of two threads); up to done, 175,288 iterations against 246,287, with 78 rejected points against 15,738. It ended at the same code (7) and the same time (1.07663 µs), with 23.448 dB on the weaker path against 23.426 dB in that run's `make`, 9.2384 mA against 9.2377 mA and a phase error of 0.356° against 0.347°. With xtrtol at 7, `signoff sim` of the climbs that take longest ended where the AC sweep ranks best: cal at ss_cold from code 15 at code 5 (1496 CPU s) and at ff_cold from code 0 at code 11 (1632 CPU s), each with a gap of 0, and top at ff_cold at code 11 with 24.361 dB (1261 CPU s).
- The chain's conversion at reltol 5e-4 (bench chain_gain of the crossings and RC configurations, and the model's conversion). The conversion deck of signoff/lna_core_rc.toml at ss_hot, three side by side, took 527 CPU s against 658 s at 2e-4 (520 s at 1e-3) and gave 21.7844 and 21.7838 dB on the I and Q paths against 21.7819 and 21.7824 dB. The quadrature bench keeps 2e-4: at 5e-4 it gave the same figures at tt (phase error 0.36051° against 0.36057°), and under a different load it took 118 s against 91 s, so no saving was shown.
- The model's transistor runs side by side. The six runs of a corner's model that need only the best code (the LNA's two tones, the mixer's four quadrature runs and the chain's conversion) now start each as another ends, three at a time (two at tt, beside the chain's two-tone), where the mixer's four ran two at a time, each pair waiting for its first, and the other two ran alone. The model's run in the faults, alone at ss_cold after the rows, is on CI's critical path. With three at a time the model at ss_cold took 12.3 minutes against 21.8 (14.5 with four at a time), each with two to six other runs beside it; its figures were the same but for the transistors' conversion gain, 24.536 against 24.538 dB, from the conversion at reltol 5e-4.

Result: the `.ci/run` of 7c36dc9 on a clean clone with an empty HOME, on the same machine, passed in all four configurations but took 122.8 minutes, over CI's 120. The main configuration took 690 user CPU minutes against 886 (5bf86f4, where two top runs had been stopped at their 40 minutes) and 114.3 minutes (rows 101.1, faults 13.1 against 23.2 of the model fault alone before); the crossings and RC configurations, at the lower priority beside it, ended at 120.8 and 119.7 minutes. The machine was busy for 971 of its 982 CPU minutes, so the order of the runs cannot bring this under 120: the work itself must shrink by a tenth or more. After that run a 25 ps step ceiling for the climbs was measured and not kept: top at tt took 859 CPU s against 889 s at 20 ps (both with xtrtol at 7, two to three runs on the machine), with the same code and 23.451 against 23.448 dB, and cal at ss_cold from code 15 still ended at code 5 with a gap of 0. Three per cent did not justify a coarser integration of the tank. `make test` now starts the configurations at once and runs pytest beside them, where pytest's 87 seconds came first. Checked with a stand-in for signoff that prints and exits: the configurations start at once, pytest's printout follows theirs, and a failed test or a failed configuration each fails `make test`. This change has had no full CI run. Not fixed: CI stays over its time on this machine (README, section Open items).
