blaze-rx mixer common-mode loop start-up: supply and reference ramped from zero, quad currents 5 us later

.include ../ip/mixer.spice
.include ../ip/bias.spice

* SUPPLY AND BIAS
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref 0 iref pwl(0 0 1u 20u)
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm vdd vdd bias
Cvg_lna vg_lna 0 1p      ; LNA gates

* TANK AND LO PORTS, LO OFF
Rtank_p vdd in_p 150
Rtank_n vdd in_n 150
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

xmix vdd 0 in_p in_n lo_p lo_n if_p if_n vg_mix vb_lo vcm_ref vb_cm mixer

* IF LOAD
Cif_p if_p 0 0.5p
Cif_n if_n 0 0.5p

* Every node starts at 0 V, so the reference's dead state and the loop's rails are both passed on the way up.
.control
set num_threads=1
save v(if_p) v(if_n) v(vcm_ref)
save @n.xmix.xms1.nsg13_lv_nmos[ids] @n.xmix.xms2.nsg13_lv_nmos[ids]
save @n.xmix.xms3.nsg13_lv_nmos[ids] @n.xmix.xms4.nsg13_lv_nmos[ids]
tran 10n 6u 0 10n uic
let quad_p = 1000 * (@n.xmix.xms1.nsg13_lv_nmos[ids] + @n.xmix.xms2.nsg13_lv_nmos[ids])
let quad_n = 1000 * (@n.xmix.xms3.nsg13_lv_nmos[ids] + @n.xmix.xms4.nsg13_lv_nmos[ids])
let cm_error = 1000 * ((v(if_p) + v(if_n)) / 2 - v(vcm_ref))
meas tran qp find quad_p at=6u
meas tran qn find quad_n at=6u
meas tran err find cm_error at=6u
echo quad_ma_startup = $&qp
echo quad_ma_startup = $&qn
echo cm_error_mv = $&err
.endc
.end
