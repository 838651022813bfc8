# Bias

The bias block mirrors a 20 uA reference (`iref`) into PMOS copies, and sets the gates of the LNA input pair and the mixer transconductors from cascoded replicas of those devices. Each replica carries a fixed PMOS current, and a loop moves the gate until the copy draws exactly that current. The main devices then run at the copy's current density times their size.

## Reference

XMref takes `iref`, and XMsrc copies it into the PMOS diode XMpd, whose gate (`pgate`) feeds every PMOS copy. XMsrc is cascoded by XMsrcc. The cascode's gate comes from a small stack (XMpcas, XMcg, XMcb) that is one XMref Vgs plus one cascode Vgs high, so XMsrc's drain sits at XMref's own Vds. Without the cascode XMsrc's drain was `pgate` itself, which runs from 0.51 V at ss, 1.08 V, −40 °C to 0.88 V at ff, 1.32 V, 85 °C. Its output conductance then moved the diode current from 19.51 to 20.73 uA over the crossings, and every PMOS copy with it. With the cascode the diode current stays between 19.43 and 19.77 uA. At 1.08 V with slow devices there is no room for the cascode, and XMsrc sits at 0.49 V against XMref's 0.58 V.

XMpcas hangs from `pgate`, so the reference has a second state with everything off. XMst, a weak always-on PMOS, pulls the cascode gate out of it. A transient of the bias bench's deck at tt, run by hand with `iref` ramped from zero in 0.2 us, starts up, with vg_lna at 0.54 V after 4 us (0.56 V for the previous bias, which has no such state).

XMref, XMsrc and every other copy of XMref (XMcb, the IF common-mode reference's sink and the two calibration sinks) are 8u by 8u. Their threshold mismatch moves every PMOS copy together, so it moves the chip's supply current as one (section Supply current over mismatch).

The calibration sinks and the common-mode amplifiers' bias diode mirror XMref directly. The IF common-mode reference's sink is cascoded as XMsrc is, since its current sets the quad current of both mixers.

## LNA gate replica

The copy is 1/5 of one input device (32u at 0.13u, as 16 one-finger devices) under 1/5 of its cascode (16u), with the cascode copy's gate at vdd like the core's. A single PMOS device of 21 units feeds it, 420 uA at a 20 uA reference, of which the level shift below takes 5 to 22 uA, and a 12 ohm rppd under it stands for the source coil's 2.45 ohm.

The copy must sit at the input device's own drain voltage, which is vdd less the cascode's Vgs. That holds only while the cascode copy is saturated and the PMOS copies are too, and the room for both is the cascode's Vgs, 0.60 to 0.75 V. The gate is taken from the copy's drain through Rsh (20 k). Its current is a 1:1 copy (XMsh) of the current in Rsg (20 k), which runs from a PMOS diode of one unit (XMpsg) to an NMOS diode of the input device's length (XMsg, 4u at 0.13u). The copy's drain therefore sits one PMOS Vsg below vdd, plus vg less XMsg's Vgs, and these two follow each other over process and temperature. Over the ten crossings the PMOS copies keep 0.26 to 0.42 V and the cascode copy 0.28 to 0.43 V. The shift runs from 0.10 V at ss, 1.08 V, −40 °C to 0.51 V at ff, 1.32 V, 85 °C.

The copy is drawn as 16 devices rather than one device of 32 fingers. The kit's mismatch model draws a device's length error (2 nm, one sigma) once per instance, whatever its width, so separate instances average it. A 2/5 copy would halve the variance of its threshold error, but its 0.42 mA more leaves the supply current no room for the mismatch spread (section Supply current over mismatch). The PMOS copies, whose own mismatch is under a tenth of the replica's, are one device.

## Mixer gate replica

The copy is 1/3 of an NMOS transconductor device, as four 1.5u devices for four length draws, with 141 ohm (three times the mixer's 47 ohm) under it and a switch copy at the quad's current density above it. One PMOS device of 10.5 units feeds it, 210 uA, which sets 0.70 mA a side with the LO off. With the LO on the NMOS current rises to about 0.75 mA, because the quad's source node swings at twice the LO frequency.

## IF common-mode reference

Thirty copies of the mixer's 680 ohm IF load in series carry 20 uA from a cascoded XMref copy, so vcm_ref sits one load drop at 0.60 mA below vdd. Each mixer's common-mode loop holds its IF common mode there, which sets the quad current by the resistor ratio whatever the sheet resistance, and the PMOS transconductors take the rest of the NMOS current (mixer notes). Both mixers share the reference. A one-unit PMOS copy into an NMOS diode gives vb_cm, the gate bias of each loop amplifier's 10 uA tail.

## Devices

The block has 42 MOS devices, against 68 before. The 34 PMOS copies of the two replicas became two devices, and the reference cascode with its start-up device (five devices) and the level shift's PMOS diode were added. Every chain transient evaluates these devices at each time step.

## Currents

The mixer columns below are the NMOS-only mixer's transconductor current before the complementary mixer, whose currents are in the mixer notes. From `signoff sim signoff/blaze_rx.toml bias_current --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2 --out build/bias_m` and `signoff sim signoff/crossings.toml bias_current --corner ss_lv_cold,ff_lv_hot,ss_bcs_lv_cold,ss_bcs_lv_hot,ss_bcs_hv_cold,ss_bcs_hv_hot,ff_wcs_lv_cold,ff_wcs_lv_hot,ff_wcs_hv_cold,ff_wcs_hv_hot --samples 10 -j 2 --out build/bias_x`, at commit c55ab9c. The LNA core is the merged capacitance-only extraction (make extract), and the bias and mixer are schematics. The sample columns give the least and greatest of ten fixed-seed mismatch samples, both sides of the LNA in each, with the sigma in parentheses.

| Corner | LNA current a side (mA) | LNA, 10 samples (mA) | Mixer current a side (mA) | Mixer, 10 samples (mA) |
|---|---|---|---|---|
| tt | 2.027 | | 0.998 | |
| ss_cold | 2.011 | | 0.962 | |
| ss_hot | 2.003 | | 0.960 | |
| ff_cold | 2.020 | | 1.012 | |
| ss_lv_cold | 2.002 | 1.907 to 2.067 (0.046) | 0.965 | 0.929 to 1.005 (0.023) |
| ff_lv_hot | 2.016 | 1.883 to 2.074 (0.048) | 0.985 | 0.949 to 1.020 (0.022) |
| ss_bcs_lv_cold | 1.993 | 1.900 to 2.060 (0.046) | 0.969 | 0.931 to 1.010 (0.024) |
| ss_bcs_lv_hot | 1.990 | 1.888 to 2.041 (0.041) | 0.968 | 0.934 to 1.001 (0.020) |
| ss_bcs_hv_cold | 2.020 | 1.915 to 2.076 (0.046) | 1.012 | 0.968 to 1.057 (0.027) |
| ss_bcs_hv_hot | 2.019 | 1.913 to 2.071 (0.042) | 1.009 | 0.971 to 1.046 (0.023) |
| ff_wcs_lv_cold | 2.030 | 1.906 to 2.088 (0.049) | 0.981 | 0.942 to 1.024 (0.025) |
| ff_wcs_lv_hot | 2.021 | 1.873 to 2.081 (0.054) | 0.981 | 0.947 to 1.016 (0.021) |
| ff_wcs_hv_cold | 2.040 | 1.911 to 2.101 (0.050) | 1.007 | 0.964 to 1.053 (0.027) |
| ff_wcs_hv_hot | 2.038 | 1.912 to 2.099 (0.046) | 1.006 | 0.969 to 1.044 (0.023) |

The limits are 1.8 to 2.2 mA and 0.9 to 1.1 mA. Without mismatch the LNA current spreads 1.990 to 2.040 mA over all fourteen corners (1.843 to 2.077 before) and the mixer current 0.960 to 1.012 mA. Over the samples the LNA current keeps 0.073 mA from the low limit (ff_wcs_lv_hot) and 0.099 mA from the high one, and the mixer current 0.029 mA from the low limit (ss_lv_cold). Rows lna_current_mismatch, mix_current_mismatch, lna_current_mismatch_crossings and mix_current_mismatch_crossings are met in that run.

The bias block drew 1.19 mA from vdd at tt in operation with the 2/5 LNA replica, against 0.80 mA before (bench bias_current at tt with the block on its own supply source, in a scratch copy of the run's deck). Almost all of the rise was the larger LNA replica, which the supply current later could not carry (section Supply current over mismatch). The chain's supply current at tt should rise by about 0.39 mA from the 6.91 mA of the last top run (f254052), well inside the 10 mA limit. In the CI run of ea8f3d6 the top bench at tt drew 7.35 mA, 0.44 mA more than in f254052 (7.20 to 7.39 mA at the four corners).

## Other blocks

These runs are at commit c55ab9c on the merged extraction. The last column of the chain_gain row at ss_hot is the same bench on a scratch clone of c55ab9c with the bias of af33f1b put back.

| Bench, corner | Figure | Value | Bias of af33f1b |
|---|---|---|---|
| chain_gain, tt | Conversion gain at the best code (dB) | 24.30 (code 7) | not run |
| chain_gain, ss_hot | Conversion gain at the best code (dB) | 22.75 (code 5) | 22.56 (code 5) |
| tune, tt | Load peak at the largest and smallest code (GHz) | 1.121 and 1.495 | not run |

The commands were `signoff sim signoff/blaze_rx.toml chain_gain --corner tt,ss_hot -j 2 --out build/cg`, `signoff sim signoff/blaze_rx.toml chain_gain --corner ss_hot -j 1 --out build/cg_old` (in the scratch clone) and `signoff sim signoff/blaze_rx.toml tune --corner tt -j 1 --out build/tune_tt`. The chain gains a little at ss_hot because the LNA current there rose from 1.91 to 2.00 mA. The noise, sparam and model benches were not run on this change.

From a cold start vg_lna settles more slowly than before, because Rsh is twice as large and it charges the core's gate network. In the start-up transient of section Reference it is at 0.39 V after 1 us against 0.49 V, and within 4 mV of the old value after 5 us. The chain_gain bench starts its transient from the operating point, so this does not show in it.

## Start-up

Bench bias_startup ramps the supply and the reference from zero in 1 us, with every node starting at 0 V, and reads the currents 40 us later. The gate bias charges the bench's 100 pF blocking capacitors through the core's 21 k gate resistors (2.1 us), so at 10 us the LNA still drew only 1.40 mA at ss_cold while vg_lna had settled. Rows lna_current_startup and mix_current_startup hold the same windows as lna_current and mix_current at every corner and crossing. From `signoff sim signoff/blaze_rx.toml bias_startup --corner tt,ss_cold,ss_hot,ff_cold -j 3` and the same bench in signoff/crossings.toml at its ten crossings, after 58d5df3 (schematic bias and mixer, merged extraction of the core), the LNA current a side is 1.990 to 2.040 mA and the mixer current 0.960 to 1.012 mA, within 0.1 uA of the bias_current bench's operating point (section Currents) at every corner and crossing. With XMst taken out of a scratch copy of the deck at tt the bias still started (2.026 mA), so this ramp does not reach the dead state, and the start-up device is kept for slower or interrupted ramps.

## Planted faults

- lna_replica_half_width draws the 16 LNA copies at 1u, half an input finger. It gives 4.11 mA a side at tt (scratch copy of 0075a45 with the patch applied, `signoff sim signoff/blaze_rx.toml bias_current --corner tt`), which row lna_current catches.
- mixer_replica_whole_device draws the four mixer copy devices at 6u, a whole transconductor device in all. It gives 0.225 mA a side at tt for both the NMOS transconductor and the quad (same bench, on a scratch copy of 0075a45 with the patch applied), which row mix_current catches. The starved mixer is more linear at the model's tone levels, so the model's IIP3 rows no longer catch this slip, as they did for the NMOS-only mixer.

## Mismatch budget

We took the spread apart at ff, 1.32 V, 85 °C with worst-case passives by switching off the mismatch of every device but one group (`mm_ok=0` in scratch copies of the decks of the crossings run above), over the same ten samples. Sigma of the LNA current a side, in mA:

| Group | At 83213a8 | At c55ab9c |
|---|---|---|
| LNA replica and its cascode copy | 0.030 | 0.023 |
| Level shift (XMsh, XMsg, XMpsg, XRsh, XRsg) | 0.009 | 0.020 |
| Input devices of the core, merged extraction | 0.040 | 0.028 |
| Reference (XMref, XMsrc, XMpd and the cascode stack) | 0.015 | 0.009 |
| PMOS copies | 0.003 (before 83213a8) | 0.002 |
| All devices | 0.057 | 0.046 |

For the mixer current the replica gives 0.015 mA and the reference 0.004 mA, 0.023 mA with all devices. The new level shift costs more than the old one because its NMOS diodes are short devices at low current. Wider ones lost the tracking of vg at the fast, hot crossings.

The merged extraction now keeps the schematic's instances: where the schematic draws a device as several instances (the two halves of each input and cascode side), the merged netlist deals the fingers out to that many instances with the schematic's finger counts. This is closer to the drawn layout, where each half is its own device, and adds four devices to the core. With it the input devices' part fell from 0.040 to 0.028 mA. Magic's own netlist, one instance a finger, gave 0.022 mA.

## Supply current over mismatch

Every PMOS copy takes its current from the reference, and the LNA and mixer currents follow their replicas, so the mismatch of a few bias devices moves the whole chip's supply current. Bench supply holds it in operation at tt (LO on, −30 dBm at 1.3 GHz, code 7, exactly 20 uA into iref and counted) in each of 20 samples. The table splits the spread of the operating-point current (LO off) over 20 samples, from hand runs of that bench's deck with an operating point in place of the transient and the mismatch of all devices but one group switched off (`mm_ok=0`). The right column is the new LNA replica and reference before the mixer replica's PMOS copy went from 10.75 to 10.5 units.

| Group | Sigma with the 2/5 replica and the 4u reference (mA) | Sigma with the 1/5 replica and the 8u reference (mA) |
|---|---|---|
| Reference (XMref, XMsrc, XMpd and the cascode stack) | 0.057 | 0.034 |
| LNA replica and its cascode copy | 0.046 | 0.087 |
| Level shift | 0.030 | 0.036 |
| Mixer replica | 0.062 | 0.062 |
| Input devices of the core, merged extraction | 0.055 | 0.054 |
| Both mixers | 0.032 | 0.032 |

The 1/5 replica nearly doubles its own share, but it removes 0.42 mA, and the larger reference takes back part of the spread at no current. `signoff sim signoff/blaze_rx.toml supply --corner tt` at 0075a45 gave 9.109 to 9.593 mA over the 20 samples (sigma 0.135 mA) and 9.364 mA without mismatch. In that nominal run, split by block in a hand run of its deck, the LNA draws 4.106 mA, the two mixers 1.609 mA each, lo_quad 1.239 mA, the bias block 0.781 mA and the reference 0.020 mA.

## Failures met

- **Supply current over mismatch.** Bench supply at tt gave 9.459 to 10.088 mA over 20 samples (sigma 0.171 mA) at 1cec590, 7 samples over 10 mA. The 2/5 LNA replica took 0.83 mA, and the benches fed the reference through 2 Mohm, so their 19.7 uA hid 0.11 mA. Fix: the 1/5 replica and the 8u reference of section Supply current over mismatch, and exactly 20 uA into iref in every bench. With the full reference the mixer's NMOS current reached 0.773 mA in one sample at ss, 1.32 V, −40 °C with best-case passives (row mix_current_mismatch_crossings), so the mixer replica's copy went from 10.75 to 10.5 units.

- **Cascode copy in triode at high supply.** The first shift was a fixed 0.2 V below the copy's drain. At ff, 1.32 V, 85 °C the cascode copy had 0.08 V across it and the input copy sat at 0.60 V against the input device's 0.70 V, so the core drew 8 to 9 % more at 1.32 V than at 1.08 V. The shift was made to follow vdd − vg.
- **A larger fixed shift starved the PMOS units.** A 0.45 V shift put the copy at the right drain voltage at 1.32 V, but at 1.08 V the PMOS units were left 0.14 V and the LNA current fell to 1.755 mA at ff, 1.08 V, 85 °C.
- **Shift generator with the wrong temperature slope.** A diode at high overdrive (1u at 2u or 4u) raised its Vgs when hot, so the shift shrank where it had to grow, and a weak-inversion diode (32u at 4u) moved too little between corners. The same held again for the new level shift (below).
- **Length mismatch of one large copy.** Splitting the old 8u copy into four 2u devices of the same area cut its sigma from 0.081 to 0.053 mA, which showed that the length draw, not the threshold, dominated.
- **Replica mismatch at the other crossings.** `make crossings` at f254052 ran the ten mismatch samples at every crossing, not only at ff, 1.32 V, 85 °C with worst-case passives. At four slow crossings a sample of the LNA current fell below 1.8 mA, as low as 1.686 mA at ss, 1.08 V, −40 °C with best-case passives, and one mixer sample reached 1.113 mA at ff, 1.32 V, −40 °C with worst-case passives. The sample sigma was 0.058 to 0.072 mA, and without mismatch the LNA current ran from 1.843 to 2.077 mA, so a window of ±0.2 mA held only near its middle. The attempts are below. The fix is the design described above, and rows lna_current_mismatch_crossings and mix_current_mismatch_crossings are met.

Attempts on the replica mismatch at the crossings, in order. Figures in the first row are from `signoff sim signoff/crossings.toml bias_current` with the ten crossings and `--samples 10 -j 2`. The others are from hand ngspice runs (`ngspice -b run.sp` with SPICE_USERINIT_DIR set to the run's spice folder) of the decks that the same command wrote at af33f1b (`--out build/bias_x0`), with the bias subcircuit replaced in cells.spice and, from the third row on, the core replaced by the new merged extraction. Every figure is on the schematic of the bias with the merged extraction of the core.

| Attempt | Run | LNA without mismatch (mA) | LNA over 10 samples (mA) | Outcome |
|---|---|---|---|---|
| Merged extraction keeps the schematic's halves, bias unchanged | `--out build/bias_x1`, af33f1b with the new layout/merge_fingers.py | 1.843 to 2.077 | 1.685 to 2.182, 14 of 200 outside | kept; the sigma did not visibly move (0.057 to 0.072), partly because the four added devices change which random draw each later device gets |
| Taking the old bias apart at the ten crossings | hand runs of the decks of `--out build/bias_x0` (af33f1b) | | | the diode current ran 19.51 to 20.73 uA with `pgate`, the PMOS copies gave 0.945 to 1.001 of it as their Vds ran 0.16 to 0.46 V, and the core drew 1.010 to 1.037 times five replica currents as the cascode copy's Vds fell to 0.18 V |
| Level shift with Rsh = Rsg, a short narrow NMOS diode and a fixed PMOS current taken off the shift, 1/5 replica, self-cascoded reference | hand runs | 2.042 to 2.163 | 1.638 to 2.311 | dropped; the shift current is the difference of two near-equal currents, so the diodes' mismatch (1.2u at 0.13u) was multiplied |
| Self-cascoded (split) mirrors for the whole reference | hand runs | diode current 19.58 to 20.03 uA | | dropped; the calibration and bleeder sinks, which share the reference, sit as low as 0.16 V, where a self-cascoded sink is in triode |
| Shift diode at high overdrive (0.3u to 0.5u at 1u to 2u) with Rsh = 0.8 Rsg, 1/5 replica, self-cascoded reference | hand runs | 1.837 to 2.170 | | dropped; its Vgs rose when hot, and the PMOS copies fell to 0.11 V at 1.08 V |
| 2/5 replica with the old shift and the self-cascoded reference | hand runs | 1.919 to 2.113 | 1.787 to 2.158 | kept the 2/5 copy, which shrank the sample spread at every crossing |
| Shift from a PMOS diode to an NMOS diode at 0.13u, with the reference cascode and the 2/5 replica | the two commands of section Currents | 1.990 to 2.040 | 1.873 to 2.101 | this design |
