cal_ctrl in d_cosim with the comparator, a short climb from start code 7

.include ../ip/comparator.spice
.include cal_ctrl_cosim.spice

.param start_code=7

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iib ib 0 20u

* CLOCK AND CONTROLS
Vclk clk_s 0 pulse(0 {vdd} 24.5n 1n 1n 24n 50n)
Rclk clk_s clk 100
Cclk clk 0 5f
Vrst rst_s 0 pwl(0 0 100n 0 101n {vdd})
Rrst rst_s rst_n 1k
Vstart start_s 0 pwl(0 0 210n 0 211n {vdd} 310n {vdd} 311n 0)
Rstart start_s cal_start 1k

* START CODE
Vsc3 sc3 0 {vdd*floor(start_code/8)}
Vsc2 sc2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
Vsc1 sc1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
Vsc0 sc0 0 {vdd*(start_code-2*floor(start_code/2))}

* HOLD-LIKE INPUTS
* B sits 2 mV above A, so the first trial (tracked on B) rises and the second (on A) falls: the climb must end at start_code + 1.
Vha src_a 0 0.350
Vhb src_b 0 0.352
Rha src_a hold_a 20k
Rhb src_b hold_b 20k
XCha hold_a 0 cap_cmim w=13u l=13u
XChb hold_b 0 cap_cmim w=13u l=13u

* LOGIC AND COMPARATOR
xlogic vdd 0 clk rst_n cal_start sc3 sc2 sc1 sc0 cmp b3 b2 b1 b0 cal_en trk_a trk_b az latch done cal_ctrl_cosim
xcmp vdd 0 cal_en hold_a hold_b az latch cmp ib comparator
Cb3 b3 0 20f
Cb2 b2 0 20f
Cb1 b1 0 20f
Cb0 b0 0 20f
Cdone done 0 5f

.control
set num_threads=1
tran 0.1n 900n
meas tran b3_end find v(b3) at=890n
meas tran b2_end find v(b2) at=890n
meas tran b1_end find v(b1) at=890n
meas tran b0_end find v(b0) at=890n
meas tran done_level find v(done) at=890n
meas tran supply find v(vdd) at=890n
let half = supply / 2
let code = 0
if b3_end > half
  let code = code + 8
end
if b2_end > half
  let code = code + 4
end
if b1_end > half
  let code = code + 2
end
if b0_end > half
  let code = code + 1
end
let done_high = 0
if done_level > half
  let done_high = 1
end
echo final_code = $&code
echo done_high = $&done_high
.endc
.end
