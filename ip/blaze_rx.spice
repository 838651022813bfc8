* COILS
* Lumped coil off the core: the series R gives Q = 7 at 1.3 GHz.
.subckt coil a b l=4n
L1 a mid {l}
R1 mid b {2*3.14159265*1.3e9*l/7}
.ends coil

.subckt blaze_rx vdd vss rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vtune b3 b2 b1 b0 cal_en trk_a trk_b az latch cmp
.param lg=12n ls=2.1n ld=4n

* INPUT AND DEGENERATION COILS
xlg_p rf_p g_p coil l={lg}
xlg_n rf_n g_n coil l={lg}
xls_p s_p vss coil l={ls}
xls_n s_n vss coil l={ls}

* LOAD COILS
xld_p vdd tank_p coil l={ld}
xld_n vdd tank_n coil l={ld}

* BLOCKS
xbias vdd vss iref cal_en vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp bias
xlna vdd vss g_p g_n s_p s_n tank_p tank_n tank_p tank_n vg_lna vtune b3 b2 b1 b0 lna_core
xlo vdd vss cal_en lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n lo_quad
xmix_i vdd vss tank_p tank_n lo_i_p lo_i_n if_i_p if_i_n vg_mix vb_lo vcm_ref vb_cm mixer
xmix_q vdd vss tank_p tank_n lo_q_p lo_q_n if_q_p if_q_n vg_mix vb_lo vcm_ref vb_cm mixer
xdet vdd vss cal_en tank_p tank_n trk_a trk_b hold_a hold_b ib_det detector
xcmp vdd vss cal_en hold_a hold_b az latch cmp ib_cmp comparator

* WIRING ESTIMATES
* Routing from the core to both mixers and the detector, and from the pads to the gate coils.
Cw_tank_p tank_p vss 30f
Cw_tank_n tank_n vss 30f
Cw_rf_p rf_p vss 50f
Cw_rf_n rf_n vss 50f
Cw_if_i_p if_i_p vss 10f
Cw_if_i_n if_i_n vss 10f
Cw_if_q_p if_q_p vss 10f
Cw_if_q_n if_q_n vss 10f
.ends blaze_rx
