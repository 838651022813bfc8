blaze-rx bias start-up: supply and reference ramped from zero, LNA and mixer currents 40 us later

.include ../ip/blaze_rx.spice
.include bias_loads.spice

* SUPPLIES, REFERENCE, TUNING AND BANK
* The reference cascode's gate stack in the bias block has a second state with every device off, so the bench
* starts from zero supply and node voltages rather than from the operating point.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddmix vddm 0 pwl(0 0 1u {vdd})
Iref 0 iref pwl(0 0 1u 20u)
Vtune vtune 0 pwl(0 0 1u {vdd/2})
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

* The gate bias charges the 100 pF blocking capacitors of the RF port through the core's 21 k gate resistors, a
* 2.1 us time constant, so the currents are read 40 us after the ramp.
.control
set num_threads=1
save i(vsense_p) i(vsense_n) v(vg_lna)
save @n.xmix.xmtp.nsg13_lv_nmos[ids] @n.xmix.xmtn.nsg13_lv_nmos[ids]
save @n.xmix.xms1.nsg13_lv_nmos[ids] @n.xmix.xms2.nsg13_lv_nmos[ids]
save @n.xmix.xms3.nsg13_lv_nmos[ids] @n.xmix.xms4.nsg13_lv_nmos[ids]
tran 10n 40u 0 10n uic
let mix_p = @n.xmix.xmtp.nsg13_lv_nmos[ids]
let mix_n = @n.xmix.xmtn.nsg13_lv_nmos[ids]
let quad_p = @n.xmix.xms1.nsg13_lv_nmos[ids] + @n.xmix.xms2.nsg13_lv_nmos[ids]
let quad_n = @n.xmix.xms3.nsg13_lv_nmos[ids] + @n.xmix.xms4.nsg13_lv_nmos[ids]
meas tran lna_p find i(vsense_p) at=40u
meas tran lna_n find i(vsense_n) at=40u
meas tran mix_p_a find mix_p at=40u
meas tran mix_n_a find mix_n at=40u
meas tran quad_p_a find quad_p at=40u
meas tran quad_n_a find quad_n at=40u
meas tran vg find v(vg_lna) at=40u
let lna_p_ma = 1000 * lna_p
let lna_n_ma = 1000 * lna_n
let mix_p_ma = 1000 * mix_p_a
let mix_n_ma = 1000 * mix_n_a
let quad_p_ma = 1000 * quad_p_a
let quad_n_ma = 1000 * quad_n_a
echo lna_ma = $&lna_p_ma
echo lna_ma = $&lna_n_ma
echo mix_ma = $&mix_p_ma
echo mix_ma = $&mix_n_ma
echo quad_ma = $&quad_p_ma
echo quad_ma = $&quad_n_ma
echo vg_lna_v = $&vg
.endc
.end
