blaze-rx detector step at the weakest first decision

.include ../ip/detector.spice

.param arf=0.035
.param step=1.055
.param fr=1.3e9
.param tr=100p

* SUPPLIES AND BIAS
Vdddet vddd 0 {vdd}
Vddlog vddl 0 {vdd}
Iib ib 0 pwl(0 0 10n 0 10.1n 20u)          ; bias block sink, on with cal_en

* CONTROL, BUFFER EDGES AND DRIVE
Ven en_s 0 pwl(0 0 10n 0 {10n+tr} {vdd})
Vta ta_s 0 pwl(0 0 210n 0 {210n+tr} {vdd} 260n {vdd} {260n+tr} 0)
Vtb tb_s 0 pwl(0 0 360n 0 {360n+tr} {vdd} 410n {vdd} {410n+tr} 0)
Ren en_s cal_en 200
Rta ta_s trk_a 200
Rtb tb_s trk_b 200

* TANK-SIDE SOURCE, AMPLITUDE STEPS AT A ZERO CROSSING
Brfp rfp 0 V = {vdd} + 0.5 * {arf} * (1 + ({step} - 1) * u(time - 310n)) * sin(2 * pi * {fr} * time)
Brfn rfn 0 V = {vdd} - 0.5 * {arf} * (1 + ({step} - 1) * u(time - 310n)) * sin(2 * pi * {fr} * time)
Rrfp rfp in_p 150
Rrfn rfn in_n 150
Ctkp in_p 0 50f       ; tank side stray
Ctkn in_n 0 50f

xdet vddd 0 cal_en in_p in_n trk_a trk_b hold_a hold_b ib detector

* COMPARATOR INPUT STAND-IN
Ccmpa hold_a 0 10f
Ccmpb hold_b 0 10f

.tran 10p 460n 0 10p

.control
set num_threads=1
run
let vin = v(in_p) - v(in_n)
meas tran ha_end find v(hold_a) at=455n
meas tran hb_end find v(hold_b) at=455n
meas tran ha_held find v(hold_a) at=265n
meas tran det_idd avg i(vdddet) from=210n to=260n
meas tran va_rms rms vin from=210n to=260n
meas tran vb_rms rms vin from=360n to=410n
let step_mv = 1000 * (hb_end - ha_end)
let droop_mv = 1000 * (ha_held - ha_end)
let det_idd_ua = -1e6 * det_idd
let in_a_mv = 1000 * sqrt(2) * va_rms
let in_b_mv = 1000 * sqrt(2) * vb_rms
let level_a_v = ha_end
echo step_mv = $&step_mv
echo det_idd_ua = $&det_idd_ua
echo det_droop_mv = $&droop_mv
echo det_in_a_mv = $&in_a_mv
echo det_in_b_mv = $&in_b_mv
echo det_level_v = $&level_a_v
.endc

.end
