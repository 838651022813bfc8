blaze-rx mixer common-mode loop gain and phase margin, LO off

.include ../ip/mixer.spice
.include ../ip/bias.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref 0 iref 20u
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm vdd vdd bias
Cvg_lna vg_lna 0 1p      ; LNA gates

* TANK AND LO PORTS
* The tank is 150 ohm a side to vdd as in the mixer bench, and the LO port its 50 ohm source with the LO off.
Rtank_p vdd in_p 150
Rtank_n vdd in_n 150
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

xmix vdd 0 in_p in_n lo_p lo_n if_p if_n vg_mix vb_lo vcm_ref vb_cm mixer

* IF LOAD
Cif_p if_p 0 0.5p
Cif_n if_n 0 0.5p

* LOOP BREAK
* The amplifier's input node is held by the source through 1 F, so the loop is open in AC and closed at DC. The
* sense resistors (20 k together) drive only the amplifier's gate there, so the IF common mode is the returned
* signal.
Vinj inj 0 dc 0 ac 1
Cinj inj xmix.cm 1

.control
set num_threads=1
ac dec 50 100 10g
let ret = (v(if_p) + v(if_n)) / 2
let loop = -ret / v(xmix.cm)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac unity_deg find loop_deg when loop_db=0 fall=1
let gain_db = loop_db[0]
let margin = 180 + unity_deg
let unity_mhz = unity / 1e6
echo cm_loop_gain_db = $&gain_db
echo cm_unity_mhz = $&unity_mhz
echo cm_phase_margin_deg = $&margin
.endc
.end
