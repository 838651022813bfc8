# LNA benches: failures met and mended

## Floating hold capacitors stopped the operating point

With cal_en low and both track switches off, the detector's hold nodes had no DC path. Newton, gmin stepping and source stepping all failed, and ngspice silently took a transient operating point instead (ff_cold sparam gave a gain of -14.8 dB and S11 of -5.9 dB). The benches now hold trk_a and trk_b high through 1 k, so the hold capacitors follow the idle rectifier. Note that the bias block alone still needs gmin stepping at ff_cold, which converges.

## Comparisons in the control block read as redirection

`while code < 16` and `abs(...) < 1e6` made ngspice read from files named 16 and 1e6, so the noise figures came out empty. The decks use `lt` and `gt`.

## Figures lost between analyses

A vector made with let belongs to the current plot, so f_min_ghz computed after the first AC run was gone after the second. Each figure is now printed right after its own analysis, and the second noise run reads its spectrum from plot noise3.

## LNA gain too high

With Lg = 15 nH and Ls = 1.2 nH the LNA gain at the tank was 22.7 dB at tt. Against a mixer that takes 0.57 V peak differential, the chain IIP3 would land near -20.6 dBm. We moved to Lg = 12 nH and Ls = 2.1 nH with a larger Cgs extension, which gives 19.9 dB at tt and 18.4 dB at ss_hot.

## Tune benches left out the drain side

The tune benches divided the tank voltage by the drain current, sensed by 0 V sources between the cascode drains and the tank. The drains' own capacitance and wiring sat on the far side of the sense, so the bench read the tank without them, and f_max 1.1 to 1.3 % high (1.4992 against 1.4815 GHz at tt). The benches now drive the tank by current through 100 k with the RF input at AC ground, and a pytest case with a drain capacitor behind a 0 V sense checks the reading.
