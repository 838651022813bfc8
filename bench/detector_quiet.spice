blaze-rx detector with no input: output ripple after settling

.include ../ip/detector.spice

.param tr=100p

* SUPPLIES AND BIAS
Vdddet vddd 0 {vdd}
Iib ib 0 pwl(0 0 10n 0 10.1n 20u)          ; bias block sink, on with cal_en

* CONTROL
* cal_en steps up at 10 ns and kicks the common mode of every stage. Hold A tracks throughout.
Ven en_s 0 pwl(0 0 10n 0 {10n+tr} {vdd})
Ren en_s cal_en 200
Rta vddd trk_a 200
Rtb 0 trk_b 200

* TANK SIDE AT REST
* The tank sits at the supply through its coils with no tone.
Rrfp vddd in_p 150
Rrfn vddd in_n 150
Ctkp in_p 0 50f       ; tank side stray
Ctkn in_n 0 50f

xdet vddd 0 cal_en in_p in_n trk_a trk_b hold_a hold_b ib detector

* COMPARATOR INPUT STAND-IN
Ccmpa hold_a 0 10f
Ccmpb hold_b 0 10f

* A ring of 50 to 100 MHz takes five to ten cycles to show in the window, and the 0.2 ns step resolves it.
.tran 0.2n 1.5u 0 0.2n

.control
set num_threads=1
run
let cm4 = (v(xdet.o4p) + v(xdet.o4n)) / 2
meas tran rect_max max v(xdet.rect) from=1u to=1.5u
meas tran rect_min min v(xdet.rect) from=1u to=1.5u
meas tran cm_max max cm4 from=1u to=1.5u
meas tran cm_min min cm4 from=1u to=1.5u
meas tran level find v(hold_a) at=1.5u
let ripple_mv = 1000 * (rect_max - rect_min)
let cm_ripple_mv = 1000 * (cm_max - cm_min)
echo ripple_mv = $&ripple_mv
echo cm_ripple_mv = $&cm_ripple_mv
echo quiet_level_v = $&level
.endc

.end
