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
