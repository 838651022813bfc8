# Bias

The bias block mirrors a 20 uA reference (`iref`) into PMOS copies, and sets the gates of the LNA input pair and the mixer transconductors from cascoded replicas of those devices. Each replica carries a fixed PMOS current, and a loop moves the gate until the copy draws exactly that current. The main devices then run at the copy's current density times their size.

## LNA gate replica

The copy is 1/5 of one input device (32u at 0.13u) under 1/5 of its cascode (16u), with the cascode copy's gate at vdd like the core's. 21.25 PMOS units of 20 uA feed it, about 425 uA, and a 12 ohm rppd under it stands for the source coil's 2.45 ohm.

The copy must sit at the input device's own drain voltage, which is vdd less the cascode's Vgs. That holds only while the cascode copy is saturated (its drain above about vdd − Vth) and the PMOS units are too (their drain below about vdd − 0.2 V). The window is near 0.2 V wide and hangs from vdd, while vg falls from 0.66 V at slow cold to 0.46 V at fast hot. The gate is therefore taken from the copy's drain through Rsh (10 k), whose current is a 1:1 copy of (vdd − Vgs)/26 k from XRsg and XMsg. XMsg's Vgs runs 0.1 to 0.17 V below vg and moves with it over the corners, so the shift follows vdd − vg: 0.26 V at ss, 1.08 V, −40 °C, 0.33 V at tt and 0.40 V at ff, 1.32 V, 85 °C. The PMOS units keep 0.16 V at the first of these, the least of any corner, and the input copy's drain is 0.04 V below the input device's at the last, against 0.10 V before.

The copy is drawn as 16 one-finger devices rather than one device of 16 fingers. The kit's mismatch model draws a device's length error (2 nm, one sigma) once per instance, whatever its width, so the length error of a single copy was the largest part of its spread. Separate instances average it.

## Mixer gate replica

The copy is 1/4 of a transconductor device, as four 1.5u devices for four length draws, with 140 ohm (four times the mixer's 35 ohm) under it and a switch copy at the quad's current density above it. 11.5 PMOS units feed it, 230 uA, which puts the centre of the corner spread at 1.0 mA.

## Currents

From `signoff sim signoff/blaze_rx.toml bias_current` and `signoff sim signoff/crossings.toml bias_current --samples 10`, on the merged C-only extraction of the core with the bias and mixer as schematics, at commit 83213a8. The last row is ten fixed-seed mismatch samples, both sides of the LNA in each.

| Corner | LNA current a side (mA) | Mixer current a side (mA) |
|---|---|---|
| tt | 1.980 | 1.015 |
| ss_cold | 1.872 | 0.965 |
| ss_hot | 1.912 | 0.963 |
| ff_cold | 2.019 | 1.058 |
| ss_lv_cold | 1.859 | 0.969 |
| ff_lv_hot | 1.996 | 0.998 |
| ss_bcs_lv_cold | 1.843 | 0.973 |
| ss_bcs_lv_hot | 1.884 | 0.972 |
| ss_bcs_hv_cold | 1.943 | 1.035 |
| ss_bcs_hv_hot | 1.958 | 1.026 |
| ff_wcs_lv_cold | 1.988 | 0.999 |
| ff_wcs_lv_hot | 2.014 | 0.995 |
| ff_wcs_hv_cold | 2.069 | 1.052 |
| ff_wcs_hv_hot | 2.077 | 1.039 |
| ff_wcs_hv_hot, 10 samples | 1.978 to 2.176 (sigma 0.057) | 0.985 to 1.086 (sigma 0.028) |

The limits are 1.8 to 2.2 mA and 0.9 to 1.1 mA. The spread over the corners is 1.843 to 2.077 mA for the LNA (1.837 to 2.197 before) and 0.963 to 1.058 mA for the mixer.

The bias block draws 0.80 mA from vdd at tt in operation, against 0.34 mA before (bench bias_current at tt with the supply current also printed, in a scratch copy). The chain's supply current at tt should therefore rise by about 0.46 mA from the 6.54 mA of the last full run, well inside the 10 mA limit. The top bench was not run on this change.

## Other blocks

The noise figure moved by under 0.01 dB and the conversion gain rose by 0.06 dB. These runs were made at commit 83213a8 on the same netlists, and on a scratch copy with the previous replicas:

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| noise, tt | LNA noise figure (dB) | 2.412 | 2.420 |
| noise, ss_hot | LNA noise figure (dB) | 3.001 | 2.993 |
| chain_gain, ss_hot | Conversion gain (dB) | 22.93 | 22.99 |

Bench model at tt (`signoff sim signoff/blaze_rx.toml model --corner tt --samples 0`, on a scratch copy of commit 83213a8) gives an IIP3 of −12.27 dBm, a calibration gap of 0 dB and 0.20 dB between the model's and the transistors' conversion gain. The last full run gave −12.45 dBm, 0 dB and 0.20 dB. Bench detector_quiet at tt gives 0 mV of ripple. Bench mixer runs at tt, but it biases the mixer from its own 1/10 replica, so its figures do not depend on this block.

## Planted faults

Both slips are drawn on the new copies:
- lna_replica_half_width draws the 16 LNA copy fingers at 1u. bias_current at tt with the patch gives 3.98 mA a side, which row lna_current catches.
- mixer_replica_whole_device draws the four mixer copy devices at 6u, a whole transconductor device in all. bias_current at tt gives 0.37 mA a side, and the model bench at tt with the patch gives an IIP3 of −22.4 dBm, which row iip3 catches.

## Mismatch budget

We took the spread apart at ff, 1.32 V, 85 °C with worst-case passives by switching off the mismatch of every device but one group (`mm_ok=0` in a scratch copy), over the same ten samples. Sigma of the LNA current a side, in mA:

| Group | Before | After |
|---|---|---|
| LNA replica and its cascode copy | 0.081 | 0.030 |
| Shift generator (XMsh, XMsg, XRsh, XRsg) | none | 0.009 |
| Input devices of the core, merged extraction | 0.041 | 0.040 |
| Reference mirror (XMref, XMsrc, XMpd), unchanged | 0.015 | 0.015 |
| PMOS units | 0.003 | not run |
| Old level shift and degeneration | 0.003 | none |

For the mixer current the replica gave 0.029 mA before and 0.023 mA after. Its own transconductors gave 0.014 mA and the reference 0.007 mA before, and these were not run again. All ten samples together give 0.057 mA for the LNA and 0.028 mA for the mixer (0.078 and 0.036 before).

The input devices' part is no longer the replica's to mend. The merged extraction joins both halves of a side, 80 fingers, into one device with one length draw. The unmerged extraction, one instance a finger, gives 0.022 mA for the same devices.

## Failures met

- **Cascode copy in triode at high supply.** The old shift was a fixed 0.2 V below the copy's drain. At ff, 1.32 V, 85 °C the cascode copy had 0.08 V across it and the input copy sat at 0.60 V against the input device's 0.70 V, so the core drew 8 to 9 % more at 1.32 V than at 1.08 V. The shift now follows vdd − vg.
- **A larger fixed shift starved the PMOS units.** A 0.45 V shift put the copy at the right drain voltage at 1.32 V, but at 1.08 V the PMOS units were left 0.14 V and the LNA current fell to 1.755 mA at ff, 1.08 V, 85 °C.
- **Shift generator with the wrong temperature slope.** A diode at high overdrive (1u at 2u or 4u) raised its Vgs when hot, so the shift shrank where it had to grow, and a weak-inversion diode (32u at 4u) moved too little between corners. XMsg at 4u, 0.5u is close to vg at every corner.
- **Length mismatch of one large copy.** Splitting the old 8u copy into four 2u devices of the same area cut its sigma from 0.081 to 0.053 mA, which showed that the length draw, not the threshold, dominated.

## Open: replica mismatch at the other crossings

`make crossings` at f254052 ran the bias bench's ten mismatch samples at every crossing, not only at ff, 1.32 V, 85 °C with worst-case passives, where rows lna_current_mismatch and mix_current_mismatch hold them (1.938 to 2.159 mA and 1.001 to 1.091 mA). At four crossings a sample of the LNA current falls below 1.8 mA: 1.686 mA at ss, 1.08 V, −40 °C with best-case passives, 1.690 at ss, 1.08 V, −40 °C, 1.751 at ss, 1.08 V, 85 °C with best-case passives and 1.792 at ss, 1.32 V, −40 °C with best-case passives. The sample spread is 0.058 to 0.072 mA sigma at every crossing, and the nominal currents run from 1.843 to 2.077 mA, so a window of ±0.2 mA holds the spread only near its middle. The recentring for the fast, hot crossing moved the slow, cold ones down. One mixer sample reaches 1.113 mA at ff, 1.32 V, −40 °C with worst-case passives.

Cause, as far as these runs show: a third of the LNA spread comes from the input devices of the merged extraction, whose fingers share one length draw (section Mismatch budget), and the replica follows the corners' spread of vg only as closely as its level shift does. Rows lna_current_mismatch_crossings and mix_current_mismatch_crossings of the crossings configuration now run the samples at the other nine crossings and stand in the pending list. No fix has been tried yet. Two candidates: a shift generator whose slope follows the slow, cold corners as well, and judging the input devices' share on the unmerged extraction (0.022 against 0.040 mA).
