blaze-rx LNA load resonance at both ends of the tuning range

.include ../ip/blaze_rx.spice
.include ../ip/bias.spice
.include ../ip/lna_core.spice
.include ../ip/mixer.spice
.include ../ip/detector.spice

.param code3=1 code2=1 code1=1 code0=1 tune=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp bias

* RF SOURCE, 100 OHM DIFFERENTIAL, DC-BLOCKED, AT AC GROUND
Vsrc src_p src_n dc 0
Rsrc_p src_p port_p 50
Rsrc_n src_n port_n 50
Rref_p src_p 0 1G
Rref_n src_n 0 1G
Cblk_p port_p rf_p 1n
Cblk_n port_n rf_n 1n
Cw_rf_p rf_p 0 50f      ; pad and route
Cw_rf_n rf_n 0 50f

* COILS
xlg_p rf_p g_p coil l=12n
xlg_n rf_n g_n coil l=12n
xls_p s_p 0 coil l=2.1n
xls_n s_n 0 coil l=2.1n
xld_p vdd tank_p coil l=4n
xld_n vdd tank_n coil l=4n

* CODE AND VTUNE
Vb3 b3_src 0 {vdd*code3}
Vb2 b2_src 0 {vdd*code2}
Vb1 b1_src 0 {vdd*code1}
Vb0 b0_src 0 {vdd*code0}
Rb3 b3_src b3 1k
Rb2 b2_src b2 1k
Rb1 b1_src b1 1k
Rb0 b0_src b0 1k
Vtune vtune_src 0 {vdd*tune}
Rtune vtune_src vtune 10k

* LNA
xlna vdd 0 g_p g_n s_p s_n tank_p tank_n tank_p tank_n vg_lna vtune b3 b2 b1 b0 lna_core
Cw_tank_p tank_p 0 30f  ; route to both mixers and the detector
Cw_tank_n tank_n 0 30f

* TANK DRIVE
* Current into the tank through 2 x 50 k, over 150 times the tank's peak impedance, so the cascode drains'
* capacitance is counted and the input loop is not. The floating source settles at the tank's DC level.
Vinj inj_p inj_n dc 0 ac 1
Rinj_p inj_p tank_p 50k
Rinj_n inj_n tank_n 50k
Rinj_ref_p inj_p 0 1G
Rinj_ref_n inj_n 0 1G

* LOADS ON THE TANK
Rlo_i_p lo_i_p 0 50
Rlo_i_n lo_i_n 0 50
Rlo_q_p lo_q_p 0 50
Rlo_q_n lo_q_n 0 50
xmix_i vdd 0 tank_p tank_n lo_i_p lo_i_n if_i_p if_i_n vg_mix vb_lo vcm_ref vb_cm mixer
xmix_q vdd 0 tank_p tank_n lo_q_p lo_q_n if_q_p if_q_n vg_mix vb_lo vcm_ref vb_cm mixer
Cif_i_p if_i_p 0 0.5p
Cif_i_n if_i_n 0 0.5p
Cif_q_p if_q_p 0 0.5p
Cif_q_n if_q_n 0 0.5p
* Both track switches are held on so that the hold capacitors have a DC path in the operating point.
Rtrk_a vdd trk_a 1k
Rtrk_b vdd trk_b 1k
xdet vdd 0 0 tank_p tank_n trk_a trk_b hold_a hold_b ib_det detector
Ccmp_a hold_a 0 5f      ; comparator inputs
Ccmp_b hold_b 0 5f

.control
set num_threads=1
save v(tank_p) v(tank_n) i(vinj)

* LOWEST RESONANCE
alterparam code3=1
alterparam code2=1
alterparam code1=1
alterparam code0=1
alterparam tune=0
reset
ac lin 2001 0.9e9 1.8e9
let tank = v(tank_p) - v(tank_n)
let injected = -i(vinj)
wrdata tune_low.txt tank injected

* HIGHEST RESONANCE
alterparam code3=0
alterparam code2=0
alterparam code1=0
alterparam code0=0
alterparam tune=1
reset
ac lin 2001 0.9e9 1.8e9
let tank = v(tank_p) - v(tank_n)
let injected = -i(vinj)
wrdata tune_high.txt tank injected
.endc
.end
