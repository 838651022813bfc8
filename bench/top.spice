blaze-rx whole chain: calibrate at -30 dBm with the LO off, then convert -50 dBm with the LO on
.include ../ip/blaze_rx.spice
.include cal_ctrl_cosim.spice
.include chip_sources.spice

.param start_code=8

* The operating point needs gmin stepping and fails at ss, 1.32 V, -40 C with best-case passives, because the
* detector's holds and the comparator's storage nodes have no DC path while the logic idles (cal_en low).

.control
save v(if_p) v(if_n) v(done) v(b3) v(b2) v(b1) v(b0) vdd#branch
* Stop the run 260 ns after done: 150 ns to settle, then two whole 50 ns windows.
stop when v(done) > 0.6
tran 20p 3.2u 0 20p
let t_done = time[length(time)-1]
let t_end = t_done + 260n
delete all
stop when time > $&t_end
resume
wrdata top.txt v(if_p)-v(if_n) v(done) v(b3) v(b2) v(b1) v(b0) vdd#branch
.endc
.end
