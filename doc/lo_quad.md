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

The chip's LO pins see 483 - j438 ohm differential at 1.16 GHz (a hand AC run of lo_quad with the loads below). The pins then carry 89 % of the open-circuit LO voltage, where a 100 ohm match would give 50 %. The buffers' inputs swung 0.21 V peak at tt and 0.24 V at ss_cold with 0.13 um first inverters, and swing about 25 % less at ss_cold with today's larger ones.

## Buffers

Each phase has three inverters with the PMOS twice the NMOS width: 4/8 um at 0.26 um, then 3/6 um and 6/12 um at 0.13 um. The first is AC-coupled through 97 fF and biased at its own trip point through 100 k from its output. It is drawn at twice the minimum length for its mismatch (see Mismatch below). The last drives one mixer LO pin, which is 83 fF (the mixer's 380 fF coupling in series with its switch gates), plus an estimated 20 fF of route. Edges at that pin take 67 to 75 ps at tt and 101 to 121 ps at ss_cold (10 to 90 %). Each chain inverts, so both mixers see their LO inverted alike and the I/Q order is kept.

A limiter moves its output edge with its input amplitude, which turns the polyphase's residual imbalance into phase error. With 0.13 um first inverters, the hand run below shifted the LO by 0.40 degrees per percent of input amplitude at tt, 0.89 at ss_cold and 0.28 at ff_cold. At ss_cold the first inverter behaves as an integrator (about 105 degrees of lag, little amplitude dependence), and most of the shift comes from the second and third inverters. Larger first stages and a fourth inverter were tried in the same hand run. The best of them (four stages of 3, 3, 3 and 8 um NMOS) brought ss_cold to 0.71 degrees per percent for 0.26 mA more at ss_cold. Today's buffers give 0.68 degrees per percent at ss_cold (see Verification).

## Mismatch

The I/Q phase spread under mismatch comes almost entirely from the first inverters. We split it in scratch runs of the quadrature bench's ten fixed-seed samples at tt (seeds 1 to 10) that switched off the mismatch of one group of devices at a time. The kit's `mm_ok=0` skips a device's random draws, which shifts every later device's draw, so the scratch runs used a copy of the kit's model files in which the draws are always taken and only multiplied by `mm_ok`. With every `mm_ok` at 1 that copy reproduces the kit's samples exactly. A 40 ns transient gave the LO's phase error of Q against I at each buffer node and at the quads' gates. That phase error tracks the IF phase error of the full bench within 0.4 degrees (one sigma), which is the mixers' share.

| Mismatch switched off | LO phase error at the quads' gates, sigma (deg) | Share of the spread, sigma (deg) |
|---|---|---|
| none | 2.02 | |
| polyphase resistors and capacitors, buffer coupling | 1.98 | 0.38 |
| first inverters, feedback resistors, calibration switches | 0.70 | 1.90 |
| mixers (IF phase error less LO phase error) | | 0.40 |

The second and third inverters, the quads, the transconductors and the IF loads were not split further. The full bench at the same commit gave an IF phase error sigma of 2.15 degrees.

The first inverter's output phase is sensitive to its own device parameters, and most of them shrink with gate area. The kit's length mismatch is 2 nm a device whatever the width, though, which is 1.5 % at 0.13 um. A first inverter twice as wide at 0.13 um brought the gate sigma to 1.19 degrees for 0.10 mA, and one twice as wide and twice as long (4/8 um at 0.26 um) to 1.05 degrees for 0.14 mA, so the longer one was taken. Its input capacitance adds to the polyphase's load, which is the same on all four phases and moves the amplitude but not the balance.

## Calibration

While cal_en is high each buffer's input is pulled to vss by a 0.5 um NMOS, and a transmission gate in series with the feedback resistor opens, so the bias loop can't pull the input back to the trip point. Every inverter then rests at a rail, the mixer LO pins are static and the quads sit at vb_lo through their own 20 k. The block draws 6.4 nA at tt.

## Phase convention

lo_q leads lo_i by 90 degrees at the LO. For an RF tone above the LO (1.3 GHz against 1.16 GHz) the IF phase is the RF phase less the LO phase, so the Q path's IF lags the I path's by 90 degrees. The quadrature bench confirms the sign: its phase error is near 0 and not near 180 degrees.

## Verification

The quadrature bench holds the bias block, lo_quad and two of today's mixers. The 1.3 GHz tone (20 mV differential) is fed at tank level through 150 ohm a side, the LO from 50 ohm a side at 0 dBm available, and each IF is loaded by 0.5 pF a side. The figures come from the window 150 to 250 ns. An AC run before the transient gives the polyphase's balance at the buffers' inputs, and an operating point with cal_en high gives the calibration current. One run takes about 70 s of CPU time, most of it in device evaluation.

Schematic results at commit 2b74d20, from `signoff sim signoff/blaze_rx.toml quadrature --corner tt` (nominal run and ten samples), `signoff sim signoff/blaze_rx.toml quadrature --corner ss_cold,ss_hot,ff_cold --samples 0 -j 3` and `signoff sim signoff/crossings.toml quadrature --samples 0 -j 3` at the ten crossings:

| Corner | Image rejection (dB) | Phase error (deg) | Gain error (dB) | Gain I (dB) | Quad current a side (mA) | lo_quad (mA) | lo_quad, cal_en high (nA) | Polyphase balance (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 50.0 | 0.36 | -0.000 | 3.88 | 0.593 | 1.231 | 6.4 | 1.16 |
| ss_cold | 47.7 | -0.47 | -0.001 | 4.70 | 0.588 | 0.952 | 0.27 | 0.67 |
| ss_hot | 46.7 | -0.53 | -0.001 | 3.66 | 0.589 | 0.989 | 8.6 | 1.06 |
| ff_cold | 58.5 | -0.14 | -0.002 | 4.07 | 0.596 | 1.649 | 7.5 | 0.83 |
| ss_lv_cold | 43.7 | 0.75 | 0.002 | 4.27 | 0.588 | 0.940 | 0.27 | 1.19 |
| ff_lv_hot | 51.3 | 0.31 | -0.000 | 3.14 | 0.593 | 1.191 | 271 | 1.13 |
| ss_bcs_lv_cold | 46.9 | -0.52 | -0.001 | 3.77 | 0.589 | 0.927 | 0.27 | 0.83 |
| ss_bcs_lv_hot | 53.9 | -0.23 | -0.000 | 2.73 | 0.592 | 0.965 | 8.6 | 0.52 |
| ss_bcs_hv_cold | 53.2 | -0.25 | -0.001 | 4.33 | 0.594 | 1.277 | 0.63 | 0.83 |
| ss_bcs_hv_hot | 58.1 | -0.14 | -0.001 | 3.07 | 0.595 | 1.349 | 11 | 0.52 |
| ff_wcs_lv_cold | 53.4 | -0.24 | -0.001 | 4.53 | 0.592 to 0.593 | 1.114 | 3.6 | 0.67 |
| ff_wcs_lv_hot | 50.8 | -0.33 | 0.000 | 3.52 | 0.592 | 1.205 | 271 | 1.06 |
| ff_wcs_hv_cold | 59.2 | -0.13 | 0.000 | 4.69 | 0.594 | 1.674 | 7.5 | 0.67 |
| ff_wcs_hv_hot | 54.6 | -0.21 | 0.000 | 3.73 | 0.594 | 1.788 | 321 | 1.06 |

The ten fixed-seed mismatch samples at tt (same run at 2b74d20) gave:

| Sample | Image rejection (dB) | Phase error (deg) | Gain error (dB) | Polyphase phase error (deg) | Polyphase balance (%) |
|---|---|---|---|---|---|
| 1 | 40.8 | 0.89 | -0.082 | -0.02 | 2.65 |
| 2 | 37.9 | -1.32 | -0.096 | 0.31 | 1.59 |
| 3 | 40.2 | -1.12 | 0.007 | -0.22 | 1.31 |
| 4 | 64.1 | 0.02 | -0.011 | 0.09 | 1.34 |
| 5 | 44.1 | -0.06 | 0.108 | -0.20 | 2.21 |
| 6 | 47.4 | 0.49 | 0.004 | 0.08 | 2.31 |
| 7 | 43.9 | -0.72 | 0.013 | -0.07 | 1.82 |
| 8 | 33.7 | 2.36 | -0.009 | 0.28 | 1.77 |
| 9 | 44.9 | -0.34 | -0.085 | -0.23 | 1.98 |
| 10 | 42.6 | -0.80 | 0.045 | -0.28 | 1.56 |

The phase error has a sigma of 1.10 degrees and the gain error 0.063 dB, and the quad currents run from 0.569 to 0.614 mA. Before the longer first inverters (5f79e8a, same command) the samples gave 29.96 to 50.1 dB, a phase error from -3.14 to +3.64 degrees (sigma 2.15) and a gain error from -0.134 to +0.137 dB.

The buffers' inputs now swing about 25 % less than before, because the first inverter's gate is four times larger against the same 97 fF coupling. In a hand run of the quadrature deck at ss_cold with nominal models, 40 ns long, with the LO raised by 5 %, the buffers shift the LO by 0.68 degrees per percent of input amplitude, where the same run on 5f79e8a gives 0.98.

The hand runs of 16cf4d3 are lo_quad alone at the corner's models, each output loaded by a 380 fF cap_cmim into 105 fF and 20 k to 0.93 V, the LO as in the bench, 45 ns, with the LO fundamental taken over the last 25 periods. The deliberate spread scaled the polyphase's resistor lengths or capacitor areas at tt:

| Spread at tt | Balance (%) | LO phase error (deg) |
|---|---|---|
| R +20 % | 0.68 | -0.26 |
| R -20 % | 0.83 | -0.30 |
| C +20 % | 0.70 | -0.26 |
| C -20 % | 0.98 | -0.36 |
| R and C +20 % | 5.64 | -2.15 |
| R and C -20 % | 7.71 | -2.81 |

## Open points

- The worst of the ten samples at tt has a phase error of 2.36 degrees (33.7 dB), above the 2 degree budget. The rest of the spread comes from the second and third inverters and the mixers, which were not split further.
- lo_quad draws 1.23 mA at tt, 1.65 mA at ff_cold and 1.79 mA at ff_wcs_hv_hot, most of it the four mixer LO pins and the inverters switching at 1.16 GHz.
- With cal_en high lo_quad draws up to 0.32 uA at the hot ff crossings, from the larger first inverters' leakage.
- The buffers' amplitude-to-phase conversion at ss_cold is 0.68 degrees per percent, so 5 % of imbalance would cost about 3.4 degrees. The polyphase keeps the imbalance near 1 % over the kit's spread instead, and the worst corner or crossing is 43.7 dB.
- With R and C both 20 % off in the same direction the balance was 5.6 to 7.7 % at tt (hand runs of 16cf4d3 above, not rerun).
