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

The detector_step values are at arf = 35, 70, 140 and 250 mV. At the crossing the operating point put the holds at 77 nV, g1p at 80 nV, g2p at 37 nV and lp at 1.32 V, and the calibration reached done after 0.98 us. The top run at that crossing takes about 37 CPU minutes on this machine.

The added devices change the order of the mismatch draws, so the ten comparator samples are new ones and the sigma moved within its sampling spread (about a quarter for ten samples). Without mismatch (the run's deck by hand at tt with the typical models) the offset went from −0.191 to −0.145 mV.
