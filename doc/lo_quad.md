# LO quadrature

lo_quad turns the chip's single 1.16 GHz LO into four phases for the I and Q mixers. A two-stage RC-CR polyphase filter of rppd resistors and cap_cmim capacitors makes the quadrature, and four chains of self-biased CMOS inverters limit each phase and drive one mixer LO pin rail to rail. While cal_en is high the chains are off and the block draws only leakage.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | |
| cal_en | in | high during calibration: buffers off, quads resting at vb_lo |
| lo_p, lo_n | in | the chip's LO, 0 dBm available from 100 ohm differential |
| lo_i_p, lo_i_n | out | LO of the I mixer, 0 and 180 degrees |
| lo_q_p, lo_q_n | out | LO of the Q mixer, 90 degrees ahead of the I mixer's |

## Polyphase

Each stage takes phase k through R from input k and through C from input k-1, so it passes the sequence in which phase k+1 leads phase k. The first stage is driven at inputs 0 and 2 (lo_p, lo_n), and inputs 1 and 3 are tied together, where they sit at the LO's common mode. That stage alone gives exactly 90 degrees at any frequency, with equal amplitudes only at its pole. After both stages the ratio of the Q amplitude to the I amplitude is (x1 + x2) / (1 + x1 x2), with x = omega R C of each stage. The ratio does not depend on the load as long as all four phases see the same load, so the buffers' input capacitance moves the amplitude but not the balance.

The poles are placed at 0.98 and 1.33 GHz, which keeps the ratio within 1.3 % of unity for RC from -21 % to +22 %, the spread of the kit's wcs and bcs corners (R and C each 10 % off in the same direction). The second stage has four times the first stage's impedance (2 k against 500 ohm) so that it loads the first stage little. The resistors are wide (4 and 3 um) for their mismatch.

Poles at 0.85 and 1.46 GHz would hold the balance within 5 % for R and C each 20 % off together (RC from -36 % to +44 %), but leave 3.6 % at nominal values. The buffers turn that into about 1.4 degrees at tt, and the staggering was therefore fitted to the kit's spread.

The chip's LO pins see 483 - j438 ohm differential at 1.16 GHz (a hand AC run of lo_quad with the loads below). The pins then carry 89 % of the open-circuit LO voltage, where a 100 ohm match would give 50 %. The buffers' inputs swing 0.21 V peak at tt and 0.24 V at ss_cold.

## Buffers

Each phase has three inverters, all at 0.13 um and with the PMOS twice the NMOS width: 2/4 um, 3/6 um and 6/12 um. The first is AC-coupled through 97 fF and biased at its own trip point through 100 k from its output. The last drives one mixer LO pin, which is 83 fF (the mixer's 380 fF coupling in series with its switch gates), plus an estimated 20 fF of route. Edges at that pin take 67 to 75 ps at tt and 101 to 121 ps at ss_cold (10 to 90 %). Each chain inverts, so both mixers see their LO inverted alike and the I/Q order is kept.

A limiter moves its output edge with its input amplitude, which turns the polyphase's residual imbalance into phase error. In the hand run below the buffers shift the LO by 0.40 degrees per percent of input amplitude at tt, 0.89 at ss_cold and 0.28 at ff_cold. At ss_cold the first inverter behaves as an integrator (about 105 degrees of lag, little amplitude dependence), and most of the shift comes from the second and third inverters. Larger first stages and a fourth inverter were tried in the same hand run. The best of them (four stages of 3, 3, 3 and 8 um NMOS) brought ss_cold to 0.71 degrees per percent for 0.26 mA more at ss_cold.

## Calibration

While cal_en is high each buffer's input is pulled to vss by a 0.5 um NMOS, and a transmission gate in series with the feedback resistor opens, so the bias loop can't pull the input back to the trip point. Every inverter then rests at a rail, the mixer LO pins are static and the quads sit at vb_lo through their own 20 k. The block draws 3.6 nA at tt.

## Phase convention

lo_q leads lo_i by 90 degrees at the LO. For an RF tone above the LO (1.3 GHz against 1.16 GHz) the IF phase is the RF phase less the LO phase, so the Q path's IF lags the I path's by 90 degrees. The quadrature bench confirms the sign: its phase error is near 0 and not near 180 degrees.

## Verification

The quadrature bench holds the bias block, lo_quad and two of today's mixers. The 1.3 GHz tone (20 mV differential) is fed at tank level through 150 ohm a side, the LO from 50 ohm a side at 0 dBm available, and each IF is loaded by 0.5 pF a side. The figures come from the window 150 to 250 ns. An AC run before the transient gives the polyphase's balance at the buffers' inputs, and an operating point with cal_en high gives the calibration current. One run takes about 70 s of CPU time, most of it in device evaluation.

Schematic results at commit 16cf4d3, from `signoff sim -j 2 signoff/blaze_rx.toml quadrature --corner tt,ss_cold,ss_hot,ff_cold --samples 0` and `signoff sim -j 2 signoff/crossings.toml quadrature` at the ten crossings:

| Corner | Image rejection (dB) | Phase error (deg) | Gain error (dB) | Gain I (dB) | Quad current a side (mA) | lo_quad (mA) | lo_quad, cal_en high (nA) | Polyphase balance (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 48.0 | 0.46 | -0.001 | 3.72 | 0.753 | 1.111 | 3.6 | 1.16 |
| ss_cold | 43.5 | -0.76 | 0.000 | 4.72 | 0.723 to 0.724 | 0.899 | 0.19 | 0.67 |
| ss_hot | 45.6 | -0.60 | 0.001 | 3.41 | 0.764 | 0.939 | 3.1 | 1.06 |
| ff_cold | 57.2 | -0.16 | 0.001 | 3.87 | 0.756 | 1.360 | 5.6 | 0.83 |
| ss_lv_cold | 39.0 | 1.28 | 0.004 | 4.36 | 0.731 to 0.733 | 0.888 | 0.19 | 1.19 |
| ff_lv_hot | 49.8 | 0.37 | 0.001 | 2.65 | 0.741 | 1.068 | 154 | 1.13 |
| ss_bcs_lv_cold | 42.4 | -0.86 | -0.005 | 3.93 | 0.738 to 0.739 | 0.875 | 0.19 | 0.83 |
| ss_bcs_lv_hot | 53.2 | -0.25 | -0.002 | 2.74 | 0.783 | 0.915 | 3.1 | 0.52 |
| ss_bcs_hv_cold | 50.2 | -0.36 | 0.000 | 4.34 | 0.767 | 1.157 | 0.44 | 0.83 |
| ss_bcs_hv_hot | 57.1 | -0.16 | 0.001 | 3.12 | 0.770 | 1.199 | 4.1 | 0.52 |
| ff_wcs_lv_cold | 51.8 | -0.29 | 0.000 | 4.04 | 0.725 | 1.024 | 2.6 | 0.67 |
| ff_wcs_lv_hot | 50.9 | -0.33 | 0.001 | 2.88 | 0.729 | 1.080 | 154 | 1.06 |
| ff_wcs_hv_cold | 58.4 | -0.14 | 0.001 | 4.22 | 0.739 | 1.387 | 5.6 | 0.67 |
| ff_wcs_hv_hot | 55.1 | -0.20 | 0.002 | 3.24 | 0.739 | 1.534 | 187 | 1.06 |

Four fixed-seed mismatch samples at tt (`signoff sim -j 2 signoff/blaze_rx.toml quadrature --corner tt --samples 4`, same commit) gave an image rejection of 37.4, 46.3, 37.6 and 47.0 dB, phase errors of -1.50, 0.31, 1.48 and 0.45 degrees, gain errors of 0.04 to 0.07 dB and quad currents of 0.746 to 0.810 mA. The polyphase's own phase error stayed within 0.6 degrees and its balance within 2.8 %, so most of the spread comes from the buffers and the quads.

The hand runs are lo_quad alone at the corner's models, each output loaded by a 380 fF cap_cmim into 105 fF and 20 k to 0.93 V, the LO as in the bench, 45 ns, with the LO fundamental taken over the last 25 periods. The deliberate spread scaled the polyphase's resistor lengths or capacitor areas at tt:

| Spread at tt | Balance (%) | LO phase error (deg) |
|---|---|---|
| R +20 % | 0.68 | -0.26 |
| R -20 % | 0.83 | -0.30 |
| C +20 % | 0.70 | -0.26 |
| C -20 % | 0.98 | -0.36 |
| R and C +20 % | 5.64 | -2.15 |
| R and C -20 % | 7.71 | -2.81 |

## Open points

- The buffers' amplitude-to-phase conversion at ss_cold is 0.89 degrees per percent, so 5 % of imbalance would cost about 4.5 degrees. The polyphase keeps the imbalance near 1 % over the kit's spread instead, and the worst corner or crossing is 39.0 dB.
- With R and C both 20 % off in the same direction the balance is 5.6 to 7.7 % at tt.
- lo_quad draws 1.11 mA at tt, most of it the four mixer LO pins and the last inverters switching at 1.16 GHz.
- The mismatch spread of the phase error (about 1.2 degrees, one sigma, from four samples) is the largest single term. Its split between the buffers and the quads has not been measured.
