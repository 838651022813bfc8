# Verilog-A model of the chain

The model (`model/blaze_rx.va`, compiled by OpenVAF) stands in for the transistors where a carrier-level run would be too long: calibration from every start code with the coils spread, over mismatch, and a two-tone test on a 1 MHz grid. It has two views. Every voltage and current in it is differential.

## Carrier view

`lna_tank` is the LNA and its load. The input is a matched 100 ohm port. A transconductance `gm` with a cubic term `k3` drives the tank, which is the coil pair (series L and R, Q of 7 at 1.3 GHz, scaled together by `coil_shift`) in parallel with a conductance and a capacitance. Both follow the bank bits through four binary-weighted branches, and the capacitance follows `vtune` through a quadratic about its middle. A bit's weight is a smooth step of its voltage, so the bank can switch inside a transient.

`mixer_core` is the transconductor with its own cubic term, limited by the quad and commutated by the LO into an RC load at the IF:

i_if = −i_clip · tanh(gm (v + k3 v³) / i_clip) · tanh(v_lo / v_switch)

The model's current into the series IF load is one side's signal current. A quad side runs class A, so that current clips at a side's DC current, and `i_clip` is that limit. The transconductance is set so that the conversion gain equals the mixer's in the quadrature bench, where the LO comes from lo_quad's buffers.

The carrier view holds two instances of `mixer_core` on the same tank, one for each IF path. The I path's LO is a sine at 0 dBm. The Q path's LO leads it by 90° plus the phase error that the quadrature bench measures, so that Q lags I for a tone above the LO, and its `gm` and `i_clip` are the I path's times the measured gain ratio. The model's image rejection is then measured from its own two IF outputs, as the transistors' is.

## Envelope view

`cal_envelope` computes the tank swing at the calibration tone directly from the same tank equations, since the tank settles within a few ns of a code step and a 150 ns code period needs no carrier. The detector's level is its measured transfer at eight swings, joined by straight lines in the log of the swing and flat outside them, behind a 2 ns RC. Each hold tracks through a switch while its track phase is high and droops at a fixed rate otherwise, and both holds are parked on the detector output while `cal_en` is low. The comparator is continuous: its output is half the supply plus a tanh of the hold difference less its offset, times its preamp gain. `cal_ctrl` runs in d_cosim as in the transistor benches and samples the comparator through one threshold at half the supply.

## Parameters

The command bench `model` simulates the blocks through signoff's header and cells at the corner, so the LNA core is its extraction:

| Block run | Deck | Parameters |
|---|---|---|
| Tank of every code | the top level with zero-volt sources between the LNA's drains and the tank, AC at 1.28 to 1.34 GHz, codes 0 to 15 at mid `vtune`, code 8 at 0 and vdd | `gm`, shunt G and C of every code, bank weights, varactor slope and curvature |
| Detector | the detector alone, tracking on hold A through eight swings from 20 to 320 mV, 60 ns each | detector law |
| Comparator | bench `comparator_climb` on the run's cells at the tuned detector level, with the latch inputs read before the first strobe | offset, hold droop, preamp gain |
| LNA two tones | the chip with the LO off at the best code, 1.30 and 1.32 GHz at -20 dBm each | LNA `k3` |
| Quadrature, small tone | bench `quadrature` on the run's cells, 20 mV at 1.3 GHz | mixer gain (I path), gain ratio and phase error of Q against I |
| Quadrature, two tones | the same, 60 mV a tone at 1.300 and 1.301 GHz, transient lengthened to 1.2 us, read over 0.2 to 1.2 us | mixer `k3` |
| Quadrature, single tones | the same, 0.3 and 0.6 V at 1.3 GHz | mixer clipping level |
| Conversion | bench `chain_gain`'s conversion at the best code, -50 dBm | the transistors' conversion gain of each path |
| Chain two tones (tt only) | the chip with the LO on at the best code, 1.300 and 1.301 GHz at -41 dBm each, 1 us window after 200 ns | the transistors' IIP3 |

The mixer's parameters come from the quadrature bench, which drives both mixers from lo_quad at tank level, so the LO is the buffers' and not a sine:

| Parameter | Instance | Taken from |
|---|---|---|
| `gm` | I | the I path's gain at 20 mV, over the IF load's gain at 140 MHz, half the commutation's fundamental and the clipped transfer's gain at 20 mV |
| `k3` | I and Q | the two-tone ratio of the I path at 60 mV a tone, less what the tanh limit already gives |
| `i_clip` | I | `gm` times the clipping level fitted to the single-tone gains |
| `gm`, `i_clip` | Q | the I path's values times the gain ratio of Q against I at 20 mV |
| LO phase | Q | 90° plus the phase error of Q against I at 20 mV |
| `v_switch`, `r_load`, `c_load` | I and Q | design values |

The clipping level and `k3` are fitted together. For a trial level `v_clip`, `k3` is the value that gives the measured two-tone ratio through the transfer v_clip · tanh((v + k3 v³) / v_clip), and the level is the one whose single-tone compression, relative to the 20 mV gain, best fits the measured one. The bench fails if the largest tone compresses the I path by less than 1 dB, since the level would then be unknown, or if no level within a factor of 50 of the largest tone fits.

A few points need care:
- The current through the drain port carries the cascode's own drain admittance, so it falls as the swing rises. A least-squares split of the 16 codes' currents into one source current and one drain admittance leaves a residual of about 2e-8 of the source current. Taking the drain current as the source instead gave a 13 % spread of `gm` over the codes and put the model's best code one step off.
- The comparator runs at the tuned detector level, the law's level at the tank swing that the −30 dBm tone gives at the best code of the tank runs. The offset and the droop move with the level (the climb decides at about 0.55 V at tt and up to 0.91 V at the fast crossings), so a fixed level would give the model the wrong ones. At tt the law put the level at 0.5459 V, against 0.5461 V from the detector run at that swing in bench comparator_offset.
- The two decision offsets of the comparator bench are the rise of the trial at which the decision turns, with the trial on hold B and then on hold A. A fixed offset moves them in opposite directions, while the droop of the older hold over one code period moves both alike, so the two figures give both parameters.
- The LNA's third-order term is taken as compressive. The mixer's polynomial term may take either sign, since the tanh limit already carries part of the compression. The IF load of the mixer model (1240 ohm, 0.28 pF) and its commutation width (0.1 V) are design values, and only the shape of the IF response across 120 to 180 MHz depends on them.
- The cubic term alone folds the transfer over beyond v = 1 / sqrt(3 |k3|) when it is compressive. A trial clipping level whose transfer does so at a single-tone level is not taken.
- The mixer's two tones are 1 MHz apart, as the chain's, and not the quadrature bench's 20 MHz. The mixer's common-mode loop, with its unity gain at 2 to 6 MHz, follows a 1 MHz beat and not a 20 MHz one, so the mixer's products depend on the spacing. At tt the deck with its second tone at 1.301 GHz and a 1 us window gave `k3` = −0.81 V⁻² against −1.10 V⁻² at 20 MHz, which had put the model's IIP3 1.2 dB low against the transistors'.
- The LNA's products at the tank are read from ngspice's time points by linear interpolation, whose error follows the 20 MHz beat through the step sizes and lands on the product frequencies. At 14 ps steps it sits near -55 dBc. At -25 dBm a tone the products were at that level and gave an LNA IIP3 of +2 dBm. At -35 dBm they fell only 8 dB, and with 5 ps steps they fell 7 dB more, to where a cubic with an intercept of -4.4 dBm puts them. At -15 dBm, 20 dB above the error, the same run gave -4.5 dBm. The bench now uses -20 dBm, where the LNA's intercept came out at -2.1 dBm at tt. Over these levels the LNA's term moves the chain's IIP3 by under 1 dB, since the mixer sets it. The mixer's products lie at the IF, where the error is far smaller, and its `k3` came out within 3 % at 30, 60 and 120 mV a tone.
- A polynomial in the log of the swing did not serve as the detector's law. A quadratic left 12 mV of residual against the eight points and a cubic 7 mV. A quartic left 1 to 2 mV at the corners, but in one mismatch sample of the CI run of 549e43c it fell between the two lowest points although every measured step rose, and the bench stopped. The model now joins the measured points. The bench fails if a measured step does not rise, or if a model swing leaves the measured range.

## Runs and figures

From the parameters the bench runs the model:
- Calibration from every start code 0 to 15 with the coils at -5, 0 and +5 %, 48 climbs in d_cosim, each against an operating-point sweep of the model's 16 codes at the same coils. `gap_db` is the worst gap, and the bench prints where it was found.
- Conversion gain of each path at the best code at -50 dBm, 100 ns window, against the transistors' of the same path. `cg_err_db` is the larger difference of the two paths. The same run gives the model's gain error, phase error and `image_rejection_db` of Q against I, printed beside the transistor figures that the model took from the quadrature bench (`tr_gain_error_db`, `tr_phase_error_deg`, `tr_image_rejection_db`).
- Two tones at 1.300 and 1.301 GHz at -40 and -34 dBm, 1 us coherent window after 200 ns, read on the I path. IIP3 comes from the -40 dBm run, and the slope of the products between the two levels (2.98 to 3.00 at the four corners in the CI run named below) shows that the third-order slope holds there.
- At tt only, the same two tones through the whole chain on transistors at the best code of the tank runs, with no climb, read on the I path. `iip3_tr_dbm` is its IIP3 and `iip3_err_db` the magnitude of its difference from the model's `iip3_dbm` (row iip3_transistors, at most 1.5 dB).

The conversion gain agrees by construction, since the mixer's gain is fitted to the transistors at the same point, so the chain's two-tone is what checks the model's third-order terms. It runs with 10 ps steps. The deck that the bench wrote at tt, run by hand at three tone levels, gave these IIP3 figures:

| Tone level a tone | 20 ps steps | 10 ps steps |
|---|---|---|
| −47 dBm | −13.04 dBm | −12.15 dBm |
| −41 dBm | −12.42 dBm | −12.15 dBm |
| −35 dBm | −11.49 dBm | −12.18 dBm |

At 10 ps the products rise 3.00 and 2.99 dB per dB between the levels, so the transistors' third-order slope holds from −47 to −35 dBm. At 20 ps the integration error bent it to 2.79 and 2.68 and lowered the fundamentals by 1.5 %. The same deck at 20 ps run to 1.4 us gave the same IIP3 to 0.001 dB from windows starting at 0.2, 0.3 and 0.4 us, so 200 ns is enough for the chain to settle. The run is a 1.2 us transient of every block, 349 s of CPU at 10 ps (about 250 s at 20 ps), so the bench starts it right after the tank runs, beside its own block runs, and collects it at the end. A model run at tt therefore uses two cores for most of its length. The chain's two-tone is not run at the other corners, nor in a mismatch sample.

The quadrature bench runs at every corner where the carrier figures are made, four times: the small tone, the two tones over 1.2 us and two single tones over 250 ns. They integrate by the trapezoidal rule at reltol 2e-4, as the bench does. At tt they run one at a time beside the chain's two-tone, and at the other corners two at a time. The chain's two-tone keeps Gear at reltol 1e-4, since the trapezoidal rule moved its IIP3 by 1.3 dB (quadrature path failure notes).

A mismatch sample simulates again only the tank, the detector and the comparator, which are what the climb reads, and runs the 48 climbs. The third-order terms and the mixer's gain do not enter the calibration and are not simulated there.

One run at a corner takes about 4.5 minutes, a mismatch sample about 1.8. At tt the run took 5.6 minutes of elapsed time and 9.2 CPU minutes with the chain's two-tone beside it, which then sets its length (`signoff sim signoff/blaze_rx.toml model --corner tt --samples 0 -j 1`, commit 62e175c). With the two-tone at 20 ps it took 3.8 minutes and 7.5 CPU minutes.

The next table is from the chain with both IF paths at commit d2661bd, whose circuits and benches are those of 02da72e: `signoff sim signoff/blaze_rx.toml model --corner tt,ss_cold --samples 0 -j 2`, with lo_quad, the complementary mixer and the rest as schematics and the LNA core extracted (C only). The run took 19.5 minutes at tt, set by the chain's two-tone, and 12.3 minutes at ss_cold, two runs at a time on a machine that other runs shared.

| Figure | tt | ss_cold | Specification |
|---|---|---|---|
| Calibrated gap, every start code, coils −5/0/+5 % (dB) | 0.012 | 0 | ≤ 1 |
| Conversion gain, model against transistors, worse path (dB) | 0.15 | 0.13 | ≤ 1 |
| Image rejection, transistors and model (dB) | 50.0, 49.8 | 47.9, 47.9 | ≥ 30 at ss_cold (own row) |
| Mixer clipping level `i_clip` (mA) and the largest misfit of the compression (dB) | 0.83, 0.11 | 0.90, 0.80 | |
| IIP3, model (dBm) | −10.43 | −15.15 | ≥ −20 |
| IIP3, whole chain on transistors, −41 dBm tones (dBm) | −9.50 | | |
| IIP3, model against transistors (dB) | 0.92 | | ≤ 1.5 (own row) |

The mixer's clipping level now lands near the quad's DC current a side (0.59 mA) at both corners. The CI run named in the project overview gives the figures at every corner.

The tables below are from the chain with one IF path.

| Figure (model, parameters from block runs on the extracted core) | tt | ss_cold | ss_hot | ff_cold | Specification |
|---|---|---|---|---|---|
| Calibrated gap, every start code, coils −5/0/+5 % (dB) | 0 | 0.004 | 0.001 | 0 | ≤ 1 |
| The same, each of 10 mismatch samples at tt (dB) | 0 | | | | ≤ 1 |
| IIP3, two tones 1 MHz apart (dBm) | −12.45 | −13.64 | −12.42 | −11.96 | ≥ −20 |
| Conversion gain, model against transistors (dB) | 0.20 | 0.25 | 0.18 | 0.15 | ≤ 1 |
| Model's conversion gain at the best code (dB) | 24.73 | 25.38 | 23.11 | 25.76 | |
| LNA IIP3 alone, from its two-tone run at −20 dBm (dBm) | −2.1 | 1.8 | 0.1 | −4.5 | |

These come from the CI run of commit e11063b (`.ci/run` on a clean clone). The planted mixer replica fault moved the model's IIP3 to −20.2 to −24.0 dBm at the four corners in that run, so row iip3 caught it.

The next table adds the comparator's tuned level and the chain's two-tone. It is from `signoff sim signoff/blaze_rx.toml model --corner tt --samples 0 -j 1` at commit 62e175c and `--corner ff_cold,ss_cold --samples 0 -j 2` at commit 63da9ea (the same code apart from the two-tone's step), with the LNA core extracted (capacitance only, fingers merged) and the other blocks as schematics. ss_hot was not run.

| Figure | tt | ss_cold | ff_cold | Specification |
|---|---|---|---|---|
| Tank swing of the −30 dBm tone at the best code (mV) | 145.7 | 143.0 | 162.3 | |
| Comparator level from the detector law (V) | 0.5459 | 0.5069 | 0.7341 | |
| First and second decision offsets (mV) | 0.023, −0.102 | −2.227, −0.023 | 0.117, −0.102 | |
| Model's comparator offset `vos` (mV) | −0.063 | 1.102 | −0.109 | |
| Calibrated gap, every start code, coils −5/0/+5 % (dB) | 0 | 0.179 | 0 | ≤ 1 |
| IIP3, model (dBm) | −12.45 | −13.64 | −11.96 | ≥ −20 |
| IIP3, whole chain on transistors, −41 dBm tones (dBm) | −12.15 | | | |
| IIP3, model against transistors (dB) | 0.30 | | | ≤ 1.5 (own row) |

At ss_cold the level lies where the comparator's offset climbs steeply with it (Whole-chain bench failures, section "Comparator offset at ss_cold's tuned level", before cal_ctrl tracked the holds through the settling period). There the law's level is 3 mV below the detector run's in bench comparator_climb (0.5099 V), and the model's first decision offset is −2.23 mV against the bench's −2.65 mV.

## Logic bench around the model

After the Icarus benches, `python -m blaze_rx.rtl_model` runs cal_ctrl in d_cosim against the model's envelope view (`cal_envelope`), with the comparator sampled by a single threshold at half the supply. The cases use parameter sets near those of the model bench at tt:

| Case | Set-up | Start codes |
|---|---|---|
| from_0, from_15, from_8 | typical tank, peak at code 7 | 0, 15, 8 |
| beyond_0_from_15, beyond_0_from_0 | c_fixed 1.98 pF, swing rising all the way to code 0 | 15, 0 |
| beyond_15_from_0, beyond_15_from_15 | c_fixed 0.99 pF, swing rising all the way to code 15 | 0, 15 |
| weak_offset_up, weak_offset_down | 1 mV tone, every swing under the detector's floor, vos at +0.3 and −0.3 mV | 8 |

Each case first sweeps its own 16 codes by an operating point. A case whose levels do not give a clear answer (steps below twice the decision offset, or a weak tone whose steps are not under a tenth of vos) stops the bench as an error. The climb then fails a check when done does not rise within 54 clocks of the accepted start, when cal_en does not fall on the same edge as done, when the final code is not the swept best code, or when the code, sampled on every falling clock edge, holds an undefined bit or steps by more than two. In the weak cases the final code must lie within one step of the start code instead. Every failed check prints a line naming its case. `failures` is the sum of `table_failures` and `model_failures`.

The model cases use `build/model/blaze_rx.osdi` and `build/rtl/cal_ctrl.vvp`, so the bench needs `make model` and `make rtl`, and it stops when the logic build is older than `rtl/cal_ctrl.sv`. They run in `$SIGNOFF_DIR` (or `build/rtl/model_cases`), one ngspice thread at a time, in about 4 s of CPU.
