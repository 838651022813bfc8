blaze-rx bias currents: LNA and mixer at their operating point, cal_en low, LO off

.include ../ip/blaze_rx.spice
.include bias_loads.spice

* SUPPLIES, REFERENCE, TUNING AND BANK
Vdd vdd 0 {vdd}
Vddmix vddm 0 {vdd}
Iref 0 iref 20u
Vtune vtune 0 {vdd/2}
Vb3 b3 0 {vdd}
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0

.control
set num_threads=1
op
let lna_p = 1000 * i(vsense_p)
let lna_n = 1000 * i(vsense_n)
let mix_p = 1000 * @n.xmix.xmtp.nsg13_lv_nmos[ids]
let mix_n = 1000 * @n.xmix.xmtn.nsg13_lv_nmos[ids]
let quad_p = 1000 * (@n.xmix.xms1.nsg13_lv_nmos[ids] + @n.xmix.xms2.nsg13_lv_nmos[ids])
let quad_n = 1000 * (@n.xmix.xms3.nsg13_lv_nmos[ids] + @n.xmix.xms4.nsg13_lv_nmos[ids])
let mix_idd = -1000 * i(vddmix)
echo lna_ma = $&lna_p
echo lna_ma = $&lna_n
echo mix_ma = $&mix_p
echo mix_ma = $&mix_n
echo quad_ma = $&quad_p
echo quad_ma = $&quad_n
echo mix_idd_ma = $&mix_idd
echo vg_lna_v = $&v(vg_lna)
echo vg_mix_v = $&v(vg_mix)
echo vb_lo_v = $&v(vb_lo)
let qds = v(if_p) - v(xmix.xp)
let gds = v(xmix.xp) - v(xmix.sp)
echo quad_vds = $&qds
echo gm_vds = $&gds
.endc
.end
