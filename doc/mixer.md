# Mixer

The mixer is one IF path: an NMOS and a PMOS transconductor on each side, a switching quad and rppd loads. Both gates of a side are AC-coupled to the tank through 200 fF, and each gate has its own 20 k bias resistor. The NMOS device sinks current from the quad's source node, and the PMOS device sources current into the same node, so their gm adds while the PMOS DC current is taken from the NMOS current instead of passing through the quad. The quad therefore carries the NMOS current less the PMOS current. The chip will hold two instances, one for I and one for Q.

## Ports

| Port | Description |
|---|---|
| vdd, vss | supply |
| in_p, in_n | tank, AC-coupled to both transconductors |
| lo_p, lo_n | LO, AC-coupled to the quad's gates (cap_cmim, rppd to vb_lo) |
| if_p, if_n | IF outputs, 0.5 pF a side off chip |
| vg_mix | NMOS gate bias from the replica in the bias block |
| vb_lo | quad gate bias from the bias block |
| vcm_ref | IF common-mode reference from the bias block |
| vb_cm | gate bias of the common-mode amplifier's 10 uA tail |

The bias block's port vb_bleed is gone, and vcm_ref and vb_cm take its place in both blocks.

## Currents

The NMOS current is set by its replica in the bias block (1/3 of a device under 210 uA, with three times its degeneration), 0.70 mA a side with the LO off. With the LO on it rises to 0.75 mA, because the quad's source node swings at twice the LO frequency. The quad's current is set by a common-mode loop inside the mixer. The IF common mode, taken through two 40 k rppd, is compared with vcm_ref, which is the drop of 30 load resistors in series carrying 20 uA from the reference. The loop moves the PMOS current until the loads drop the same voltage, so each quad side carries 30 × 20 uA = 0.60 mA whatever the sheet resistance and the NMOS current. The PMOS device takes up the rest, about 0.1 mA with the LO off and 0.15 mA with it on.

A path draws 1.61 mA at tt in bench supply (LO on, −30 dBm at the input, bias notes), with about 0.03 mA for the amplifier and the PMOS bias mirror.

## Common-mode loop

The amplifier is an NMOS pair (8u at 1u) with a PMOS mirror load and a 10 uA tail. The PMOS gates need 0.29 to 0.63 V over the corners, which such an amplifier cannot reach while its inputs sit at the IF common mode. Its output therefore drives a PMOS common source of twice a load device, whose current is mirrored by an NMOS pair into a diode that is 1/16 of a PMOS transconductor. The diode's gate is the PMOS bias node, and the transconductors' bias resistors hang from it. The common source matches the amplifier's load devices, so the amplifier's output sits near its balanced level at every supply.

The dominant pole is a 3 pF cap_cmim on the amplifier's output. The next poles are the PMOS gates' bias networks (20 k against the 200 fF coupling capacitor) near 30 MHz. The loop bench holds the amplifier's input node from an AC source through 1 F, so the loop is open in AC and closed at DC, and reads the IF common mode as the returned signal. The sense resistors then load the IF common mode with 20 k instead of driving only a gate, which changes the loop gain by about 1.5 %. The LO is off for the AC run.

The start-up bench ramps the supply and the reference from zero in 1 us with every node at 0 V. The quad current is settled within 2 us after the ramp and is read 5 us after it. A cold start cannot hold the loop at a rail. With the PMOS off the quad takes the whole NMOS current, the IF common mode falls below vcm_ref and the loop turns the PMOS on. With too much PMOS current the quad turns off, the IF nodes rise to vdd and the loop turns it off again.

## Sizing

The sizes come from the gm/ID tables (build/gmid) and were then tuned in hand runs of bench mixer at tt.
- The NMOS device keeps the previous mixer's current density (about 40 uA/um, gm/ID near 8) at 18u and 0.75 mA, with 47 ohm of degeneration for a gm·Rs near 0.3.
- The PMOS device is 3u at 0.13u, at high overdrive (about 50 uA/um). Wider devices gave more conversion gain but less IIP3 at the same quad current (16u gave 5.2 dB and 0.78 V, 8u 4.7 dB and 0.85 V, 4u 4.1 dB and 0.95 V at tt with a quad of 0.59 mA and 620 ohm loads).
- The loads are 680 ohm (w=2u l=5u). With the quad at 0.59 mA they drop 0.40 V at typical resistance, and the least quad Vds over the four corners and the four crossings that were run is 0.29 V (ff_wcs_lv_hot), as before.
- The quad switches, the LO coupling and the switch bias are unchanged.

## Comparison with the NMOS transconductor

The previous mixer is the NMOS transconductor at 1.0 mA a side with PMOS bleeders of 0.4 mA (commit 645e6bf). The new one is commit c60441a. Every figure is from the schematic of the mixer and the bias block (the noise bench uses the merged capacitance-only extraction of the LNA core).

| Figure | Run | Previous, tt | New, tt | Previous, ss_hot | New, ss_hot |
|---|---|---|---|---|---|
| Conversion gain, tank to IF (dB) | bench mixer, mix_gain_db | 4.17 | 4.30 | 3.95 | 3.95 |
| Mixer IIP3 at the tank (V peak differential) | bench mixer, mix_iip3_vpk | 1.041 | 0.973 | 0.953 | 0.925 |
| Mixer IIP3 at the tank (dBm in 100 ohm differential) | same | 7.3 | 6.8 | 6.6 | 6.3 |
| Front-end noise figure estimate (dB) | bench noise, fe_nf_db | 3.15 | 3.12 | 3.94 | 3.92 |
| Mixer supply current, LO on (mA) | bench mixer, mix_idd_ma | 1.93 | 1.53 | 1.85 | 1.51 |
| Quad current a side, LO on (mA) | bench mixer, mix_quad_ma | | 0.592 | | 0.587 |
| Chain IIP3, two tones 1 MHz apart at the input (dBm) | bench model, iip3_dbm (model) | −11.98 | −10.43 | −12.09 | −10.83 |

The runs were `signoff sim signoff/blaze_rx.toml mixer --corner tt,ss_cold,ss_hot,ff_cold` and `signoff sim signoff/blaze_rx.toml noise --corner tt,ss_hot`, on each commit. The previous mixer bench fed the mixer from its own current-source replicas, and the new one reads the bias block. At ss_cold and ff_cold the gain is 5.11 and 4.13 dB before, 5.26 and 4.31 dB now, and the IIP3 0.877 and 1.120 V before, 0.834 and 0.994 V now.

The bench's IIP3 uses two tones of 0.2 V at the tank, which push up to 1.2 mA peak through a quad side, well past the quad's class A range. Its figure is then set largely by the quad current and the IF swing against the gain, and it stays 0.3 to 1.0 dB below the previous mixer's at every corner. With two tones of 0.06 V, the level at which the model takes the mixer's cubic term and inside class A, the IIP3 is 1.225 V at tt and 1.081 V at ss_hot, against 1.259 and 1.079 V before. These are hand runs of the decks of the bench runs above with the two-tone amplitude changed. The chain's IIP3 row comes from the model bench of two CI runs, `.ci/run` on clean clones of ea8f3d6 (one NMOS mixer) and 02da72e (both complementary mixers and lo_quad, the model's cubic term taken at the chain's 1 MHz spacing); the transistors' own two-tone at tt gave −11.61 and −9.50 dBm in those runs.

## Input capacitance

Both mixers' gates load the tank, and the LNA's fixed capacitor must shrink by what they add. An AC run of the mixer with the bias block at 1.3 GHz, LO off, gives the differential input capacitance and conductance:

| Corner | Previous (fF, uS) | New (fF, uS) |
|---|---|---|
| tt | 17.4, 18.9 | 19.7, 41.7 |
| ss_hot | 17.4, 17.7 | 19.6, 38.4 |

These are hand runs of a scratch deck on the schematics of 645e6bf and c60441a. Two new mixers add 39.5 fF differentially (79 fF a side) where the previous chip had 17.4 fF, so the fixed capacitor must shrink by about 22 fF differentially, 44 fF a side.

## Bias block

For the mixers the bias block holds the NMOS replica (210 uA), the common-mode reference and the amplifiers' bias diode (20 uA each), and the reference is shared by both mixers. The whole block draws 0.781 mA at tt in operation (bias notes, section Supply current over mismatch).

## Rows

| Row | Bench | Limit | Least value over the four corners |
|---|---|---|---|
| mix_current | bias_current, mix_ma | 0.63 to 0.77 mA | 0.678 mA (ss_cold) |
| quad_current | bias_current, quad_ma | at least 0.5 mA | 0.583 mA (ss_hot) |
| quad_current_startup | bias_startup, quad_ma | at least 0.5 mA | 0.583 mA (ss_hot) |
| quad_current_cm_startup | mixer_cm_startup, quad_ma_startup | at least 0.5 mA | 0.583 mA (ss_hot) |
| cm_loop_phase_margin | mixer_cm_loop, cm_phase_margin_deg | at least 45° | 64.5° (ss_cold) |
| cm_loop_gain | mixer_cm_loop, cm_loop_gain_db | at least 20 dB | 21.9 dB (ss_hot) |

From `signoff sim signoff/blaze_rx.toml mixer_cm_loop mixer_cm_startup bias_current bias_startup --corner tt,ss_cold,ss_hot,ff_cold` at c60441a. The loop's unity-gain frequency is 2.4 to 6.4 MHz. At the crossings ss_lv_cold, ff_wcs_lv_hot, ss_bcs_hv_cold and ff_wcs_hv_hot, with ten mismatch samples each (`signoff sim signoff/crossings.toml bias_current --samples 10`), the quad current a side runs from 0.564 to 0.611 mA and the NMOS current from 0.648 to 0.766 mA, 4 uA inside the upper limit at ss_bcs_hv_cold.
