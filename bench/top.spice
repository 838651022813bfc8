blaze-rx whole chain: calibrate at -30 dBm with the LO off, then convert -50 dBm with the LO on
.include ../ip/blaze_rx.spice
.include cal_ctrl_cosim.spice
.include chip_sources.spice

.param start_code=8

* The operating point needs ngspice's dynamic gmin stepping. The detector and comparator park their storage
* nodes while cal_en is low, so it converges at every corner and crossing without a transient operating point.

.control
* XSPICE devices (the logic's bridges) make ngspice cut trtol from 7 to 1; xtrtol keeps 7, as in the decks with no
* logic, so the 20 ps ceiling sets the steps of the climb. At tt it took a third fewer iterations and gave the same
* code and t_done, 0.02 dB more gain ("Whole-chain bench failures", section "CI time on a machine twice as slow").
set xtrtol=7
save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(done) v(b3) v(b2) v(b1) v(b0) vdd#branch v(clk) v(cal_en)
* Stop the run 260 ns after done: 150 ns to settle, then two whole 50 ns windows.
stop when v(done) > 0.6
tran 20p 3.2u 0 20p
let t_done = time[length(time)-1]
let t_end = t_done + 260n
delete all
stop when time > $&t_end
resume
wrdata top.txt v(if_i_p)-v(if_i_n) v(if_q_p)-v(if_q_n) v(done) v(b3) v(b2) v(b1) v(b0) vdd#branch v(clk) v(cal_en)
.endc
.end
