blaze-rx quadrature: lo_quad and two mixers at tank level, 1.3 GHz against a 1.16 GHz LO

.include ../ip/bias.spice
.include ../ip/mixer.spice
.include ../ip/lo_quad.spice

.param arf=0.02
.param atwo=0
.param ftwo=1.32g
.param cal=0

* The trapezoidal rule at reltol 2e-4, as in the climbs, since lo_quad's rail-to-rail edges set the steps.
.option method=trap reltol=2e-4

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vddlo vddlo 0 {vdd}
Iref 0 iref 20u
Vcal cal_src 0 {cal*vdd}
Rcal cal_src cal_en 1k

xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp bias

* RF SOURCE AT TANK LEVEL, SECOND TONE FOR IIP3
Vrfp rfp r2p dc 0 sin(0 {arf/2} 1.3g 0 0 0)
Vrfn rfn r2n dc 0 sin(0 {arf/2} 1.3g 0 0 180)
Vr2p r2p 0 dc {vdd} sin({vdd} {atwo/2} {ftwo} 0 0 0)
Vr2n r2n 0 dc {vdd} sin({vdd} {atwo/2} {ftwo} 0 0 180)
Rrfp rfp in_p 150
Rrfn rfn in_n 150

* LO SOURCE, 0 DBM AVAILABLE FROM 100 OHM
Vlop lop 0 dc 0 ac 1 sin(0 0.447214 1.16g 0 0 0)
Vlon lon 0 dc 0 ac 1 180 sin(0 0.447214 1.16g 0 0 180)
Rlop lop lo_p 50
Rlon lon lo_n 50

xlo vddlo 0 cal_en lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n lo_quad

* MIXERS
xmi vdd 0 in_p in_n lo_i_p lo_i_n if_i_p if_i_n vg_mix vb_lo vcm_ref vb_cm mixer
xmq vdd 0 in_p in_n lo_q_p lo_q_n if_q_p if_q_n vg_mix vb_lo vcm_ref vb_cm mixer

* IF LOADS
Cip if_i_p 0 0.5p
Cin if_i_n 0 0.5p
Cqp if_q_p 0 0.5p
Cqn if_q_n 0 0.5p

.control
set num_threads=1

* POLYPHASE AT THE BUFFERS' INPUTS
ac lin 1 1.16g 1.16g
let amplitudes = vector(4)
let amplitudes[0] = mag(v(xlo.b0))
let amplitudes[1] = mag(v(xlo.b1))
let amplitudes[2] = mag(v(xlo.b2))
let amplitudes[3] = mag(v(xlo.b3))
let balance = 100 * (vecmax(amplitudes) / vecmin(amplitudes) - 1)
let lead = cph((v(xlo.b1) - v(xlo.b3)) / (v(xlo.b0) - v(xlo.b2))) * 180 / pi
let poly_error = lead - 90
echo poly_balance_pct = $&balance
echo poly_phase_error_deg = $&poly_error

* LO ON, WINDOW 150 TO 250 NS
save v(in_p) v(in_n) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vddlo)
+ @n.xmi.xms1.nsg13_lv_nmos[ids] @n.xmi.xms2.nsg13_lv_nmos[ids]
+ @n.xmi.xms3.nsg13_lv_nmos[ids] @n.xmi.xms4.nsg13_lv_nmos[ids]
+ @n.xmq.xms1.nsg13_lv_nmos[ids] @n.xmq.xms2.nsg13_lv_nmos[ids]
+ @n.xmq.xms3.nsg13_lv_nmos[ids] @n.xmq.xms4.nsg13_lv_nmos[ids]
tran 10p 250n 0 10p
wrdata quadrature.txt v(in_p)-v(in_n) v(if_i_p)-v(if_i_n) v(if_q_p)-v(if_q_n)
linearize
let win = (time ge 150n) * (time lt 249.999n)
let norm = mean(win)
let quad_ip = 1000 * mean(win * (@n.xmi.xms1.nsg13_lv_nmos[ids] + @n.xmi.xms2.nsg13_lv_nmos[ids])) / norm
let quad_in = 1000 * mean(win * (@n.xmi.xms3.nsg13_lv_nmos[ids] + @n.xmi.xms4.nsg13_lv_nmos[ids])) / norm
let quad_qp = 1000 * mean(win * (@n.xmq.xms1.nsg13_lv_nmos[ids] + @n.xmq.xms2.nsg13_lv_nmos[ids])) / norm
let quad_qn = 1000 * mean(win * (@n.xmq.xms3.nsg13_lv_nmos[ids] + @n.xmq.xms4.nsg13_lv_nmos[ids])) / norm
let lo_on = -1000 * mean(win * i(vddlo)) / norm
echo quad_ma = $&quad_ip
echo quad_ma = $&quad_in
echo quad_ma = $&quad_qp
echo quad_ma = $&quad_qn
echo lo_quad_ma = $&lo_on

* CALIBRATION, BUFFERS OFF
alterparam cal=1
reset
op
let lo_cal = -1000 * i(vddlo)
echo lo_quad_cal_ma = $&lo_cal
.endc

.end
