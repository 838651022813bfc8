# Quadrature path failures

These were met while building the complementary mixer, lo_quad and the quadrature bench, each on the schematic, one bench at one corner. Each is mended in the files named.

## Loop amplifier could not reach the PMOS gate bias

The first common-mode loop drove the PMOS transconductors' bias from a five-transistor amplifier's output. That output cannot fall below the amplifier's tail node, while the PMOS gates need 0.29 V at ss_cold and up to 0.63 V elsewhere. At ff_cold the output device went into triode, the loop gain fell to about 14 dB and the IF common mode sat 44 mV off its reference.

Fix: the amplifier drives a PMOS common source, an NMOS mirror and a PMOS diode that the transconductors copy (ip/mixer.spice). The common source matches the amplifier's load devices, so the amplifier's output stays near its balanced level at every supply.

## Loop gain too low

With 2u PMOS loads the loop gain was 17 to 21 dB, because their large Vsg pinched the amplifier's output device. Longer devices made it worse (9 dB).

Fix: 8u loads and input pair, for 22 to 27 dB over the four corners (rows cm_loop_gain and cm_loop_phase_margin).

## Mixer current over 1.6 mA with the LO on

The LO raises the NMOS transconductor's current by about 0.05 mA a side, because the quad's source node swings at twice the LO frequency, and the loop passes that current to the PMOS device. A design of 0.75 mA a side at DC drew 1.63 mA a path at tt.

Fix: the replica sets 0.70 mA a side with the LO off (ip/bias.spice), and a path draws 1.53 mA at tt with the LO on. The single-finger replica devices carry about 8 % more than a transconductor finger, so the replica runs at 10.5 units rather than the 12.5 that the plain ratio gives.

## Gain against linearity of the PMOS transconductor

At a fixed quad current a wider PMOS transconductor gave more gain and less IIP3 (16u: 5.2 dB and 0.78 V at the tank, 3u: 4.3 dB and 0.97 V, bench mixer at tt). The PMOS device is 3u at high overdrive, and the quad current was raised from 0.555 to 0.59 mA and the loads from 620 to 680 ohm, which recovered part of the IIP3. The mixer bench's IIP3 with two 0.2 V tones is still 0.3 to 1.0 dB below the NMOS-only mixer's at every corner, since those tones drive the quad well past class A (mixer notes).

## Buffers did not switch at ss_cold

The first buffer chain (1/2, 3/6 and 8/16 um inverters) reached only 14 mV at its output at ss_cold. At 1.08 V and −40 °C both devices of the self-biased inverter sit near threshold, and a fanout of 3 left the first stage too slow.

Fix: a larger first stage and a fanout of 1.5 (ip/lo_quad.spice).

## Polyphase fitted to too wide a spread

Poles at 0.85 and 1.46 GHz, chosen for RC from −36 % to +44 %, left 3.5 % of imbalance at nominal values, and the buffers turned it into 1.1° of phase error at tt (40 dB of image rejection).

Fix: poles at 0.98 and 1.33 GHz, fitted to the kit's RC corners, for 0.46° and 48 dB at tt (LO quadrature notes, section Polyphase).

## Image rejection under mismatch

Row image_rejection_mismatch failed at 29.96 dB (tt, sample 6): the phase error over ten samples had a sigma of 2.15°. Switching off one group's mismatch at a time showed that the first inverters set 1.90° of the 2.02° at the quads' gates. The kit draws a device's length error once whatever its width, 1.5 % at 0.13 um, so a wider inverter alone helped less than a longer one.

Fix: first inverters of 4/8 um at 0.26 um, for a sigma of 1.10° and 33.7 dB at the worst sample, at 0.13 mA more (LO quadrature notes, section Mismatch). The kit's mm_ok=0 removes a device's draws and so shifts every later device's draws, which makes a group's share unreadable; the split used a scratch copy of the model files that multiplies the draws by mm_ok instead, checked to give the kit's samples with every mm_ok at 1.

## Deck error in the polyphase's AC measurement

ngspice stopped the quadrature bench with "indexing a scalar" in the AC measurement of the buffers' inputs. Fix: the measurement gathers the four amplitudes into a vector of four before it takes the balance (bench/quadrature.spice).

## Model's IIP3 low against the transistors: tone spacing

With the complementary mixer, row iip3_transistors missed at tt: the model gave −12.27 dBm and the chain's two-tone on transistors −9.93 dBm, 2.34 dB apart (limit 1.5 dB). The model took the mixer's cubic term from two tones 20 MHz apart (1.30 and 1.32 GHz), the chain's two-tone puts them 1 MHz apart. The mixer's common-mode loop, with its unity gain at 2 to 6 MHz, follows a 1 MHz beat and not a 20 MHz one, so the products depend on the spacing. The quadrature deck at tt with its second tone at 1.301 GHz over a 1 us window gave a cubic term of −0.81 V⁻², against −1.10 V⁻² at 20 MHz.

Fix: the model takes the mixer's cubic term from the quadrature deck with the chain's own tones, 1.300 and 1.301 GHz, read over 0.2 to 1.2 us (blaze_rx/model.py). The deck's second tone frequency is its parameter ftwo.

## Chain's two-tone under the trapezoidal rule

The trapezoidal rule at reltol 2e-4, taken for the LO-on decks to save time (next section), put the chain's two-tone IIP3 on transistors at −8.20 dBm at tt, against −9.50 dBm with Gear at reltol 1e-4 on the same netlists (bench model at tt, `signoff sim signoff/blaze_rx.toml model --corner tt --samples 0`, once with each rule). The model gave −10.43 dBm, so the row read 2.23 dB under the trapezoidal rule and 0.92 dB under Gear. On the mixer alone the two rules gave the same products within 1.4 % (the quadrature deck's 1 MHz two-tone at tt, run by hand both ways).

Fix: the chain's two-tone keeps Gear at reltol 1e-4 with 10 ps steps, as it was validated (blaze_rx/model.py).

## Slow runs with the LO on

lo_quad's rail-to-rail edges set the time steps wherever the LO runs. Bench chain_gain on the RC extraction at ss_hot took 16 min 8 s alone (4 min 7 s with one mixer and a sine LO), and on the merged capacitance-only extraction at tt 5 min 45 s. The conversion deck of that tt run, run by hand four ways at once, took 5 min 6 s with Gear at reltol 1e-4 (23.537 dB on the I path), 4 min 8 s with Gear at 2e-4 (23.546 dB), 3 min 39 s with the trapezoidal rule at 1e-4 (23.536 dB) and 2 min 47 s with the trapezoidal rule at 2e-4 (23.546 dB, image rejection 50.05 against 50.41 dB).

Fix: the chain's conversion deck and bench quadrature integrate by the trapezoidal rule at reltol 2e-4, as the climbs do. chain_gain on the RC extraction at ss_hot then took 5 min 55 s (21.744 dB against 21.727 dB).
