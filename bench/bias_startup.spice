blaze-rx bias start-up: supply and reference ramped from zero, LNA and mixer currents 40 us later

.include ../ip/blaze_rx.spice

* SUPPLIES AND REFERENCE
* The reference cascode's gate stack in the bias block has a second state with every device off, so the bench
* starts from zero supply and node voltages rather than from the operating point.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddmix vddm 0 pwl(0 0 1u {vdd})
Iref 0 iref pwl(0 0 1u 20u)
Rref iref 0 2meg

* BIAS
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vb_bleed vdd vdd bias

* RF PORT, DC-BLOCKED 100 OHM
* The gate bias charges the 100 pF blocking capacitors through the core's 21 k gate resistors, a 2.1 us time
* constant, so the currents are read 40 us after the ramp.
Rrf_p rfb_p 0 50
Rrf_n rfb_n 0 50
Cblock_p rfb_p rf_p 100p
Cblock_n rfb_n rf_n 100p

* COILS
xlg_p rf_p g_p coil l=12n
xlg_n rf_n g_n coil l=12n
xls_p s_p 0 coil l=2.1n
xls_n s_n 0 coil l=2.1n
xld_p vdd tank_p coil l=4n
xld_n vdd tank_n coil l=4n

* LNA WITH DRAIN CURRENT SENSE
Vsense_p tank_p d_p 0
Vsense_n tank_n d_n 0
Vtune vtune 0 pwl(0 0 1u {vdd/2})
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
xlna vdd 0 g_p g_n s_p s_n d_p d_n tank_p tank_n vg_lna vtune b3 b2 b1 b0 lna_core

* MIXER ON ITS OWN SUPPLY, LO OFF
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50
xmix vddm 0 tank_p tank_n lo_p lo_n if_p if_n vg_mix vb_lo vb_bleed mixer

.control
set num_threads=1
tran 10n 40u 0 10n uic
meas tran lna_p find i(vsense_p) at=40u
meas tran lna_n find i(vsense_n) at=40u
meas tran mix find i(vddmix) at=40u
meas tran vg find v(vg_lna) at=40u
let lna_p_ma = 1000 * lna_p
let lna_n_ma = 1000 * lna_n
let mix_ma = -500 * mix
echo lna_ma = $&lna_p_ma
echo lna_ma = $&lna_n_ma
echo mix_ma = $&mix_ma
echo vg_lna_v = $&vg
.endc
.end
