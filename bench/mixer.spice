blaze-rx mixer conversion gain, 1.3 GHz to 140 MHz

.include ../ip/mixer.spice
.include ../ip/bias.spice

.param arf=0.05
.param atwo=0
.param alo=0.894

* SUPPLIES AND BIAS
* The bias block has its own supply source, so that the mixer's current is read alone.
Vddmix vddm 0 {vdd}
Vddbias vddb 0 {vdd}
Iref 0 iref 20u
xbias vddb 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm vddb vddb bias
Cvg_lna vg_lna 0 1p      ; LNA gates

* RF SOURCE AT TANK LEVEL, SECOND TONE FOR IIP3
Vrfp rfp r2p dc 0 sin(0 {arf/2} 1.3g 0 0 0)
Vrfn rfn r2n dc 0 sin(0 {arf/2} 1.3g 0 0 180)
Vr2p r2p 0 dc {vdd} sin({vdd} {atwo/2} 1.32g 0 0 0)
Vr2n r2n 0 dc {vdd} sin({vdd} {atwo/2} 1.32g 0 0 180)
Rrfp rfp in_p 150
Rrfn rfn in_n 150

* LO SOURCE, 0 DBM AVAILABLE FROM 100 OHM
Vlop lop 0 dc 0 sin(0 {alo/2} 1.16g 0 0 0)
Vlon lon 0 dc 0 sin(0 {alo/2} 1.16g 0 0 180)
Rlop lop lo_p 50
Rlon lon lo_n 50

xmix vddm 0 in_p in_n lo_p lo_n if_p if_n vg_mix vb_lo vcm_ref vb_cm mixer

* IF LOAD
Clp if_p 0 0.5p
Cln if_n 0 0.5p

.tran 10p 250n 150n 10p

.control
set num_threads=1

* TRANSCONDUCTOR AND QUAD CURRENTS A SIDE, LO ON
save v(if_p) v(if_n) v(in_p) v(in_n) i(vddmix)
save @n.xmix.xmtp.nsg13_lv_nmos[ids] @n.xmix.xmtn.nsg13_lv_nmos[ids]
save @n.xmix.xmpp.nsg13_lv_pmos[ids] @n.xmix.xmpn.nsg13_lv_pmos[ids]
save @n.xmix.xms1.nsg13_lv_nmos[ids] @n.xmix.xms2.nsg13_lv_nmos[ids]
save @n.xmix.xms3.nsg13_lv_nmos[ids] @n.xmix.xms4.nsg13_lv_nmos[ids]

* SINGLE TONE, WINDOWS 150 TO 250 NS
run
linearize v(if_p) v(if_n) v(in_p) v(in_n) i(vddmix) @n.xmix.xmtp.nsg13_lv_nmos[ids] @n.xmix.xmtn.nsg13_lv_nmos[ids] @n.xmix.xmpp.nsg13_lv_pmos[ids] @n.xmix.xmpn.nsg13_lv_pmos[ids] @n.xmix.xms1.nsg13_lv_nmos[ids] @n.xmix.xms2.nsg13_lv_nmos[ids] @n.xmix.xms3.nsg13_lv_nmos[ids] @n.xmix.xms4.nsg13_lv_nmos[ids]
let vif = v(if_p) - v(if_n)
let vin = v(in_p) - v(in_n)
let win = (time ge 150n) * (time lt 249.999n)
let norm = mean(win)
let caif = mean(win * vif * cos(2 * pi * 140e6 * time)) / norm
let saif = mean(win * vif * sin(2 * pi * 140e6 * time)) / norm
let aif = 2 * sqrt(caif * caif + saif * saif)
let carfin = mean(win * vin * cos(2 * pi * 1.3e9 * time)) / norm
let sarfin = mean(win * vin * sin(2 * pi * 1.3e9 * time)) / norm
let arfin = 2 * sqrt(carfin * carfin + sarfin * sarfin)
let gain = 20 * log10(aif / arfin)
let idd = -1000 * mean(win * i(vddmix)) / norm
let if_mv = 1000 * aif
let in_mv = 1000 * arfin
echo mix_gain_db = $&gain
echo mix_idd_ma = $&idd
echo mix_if_mv = $&if_mv
echo mix_in_mv = $&in_mv
let ntp = 1000 * mean(win * @n.xmix.xmtp.nsg13_lv_nmos[ids]) / norm
let ntn = 1000 * mean(win * @n.xmix.xmtn.nsg13_lv_nmos[ids]) / norm
let ptp = 1000 * mean(win * @n.xmix.xmpp.nsg13_lv_pmos[ids]) / norm
let ptn = 1000 * mean(win * @n.xmix.xmpn.nsg13_lv_pmos[ids]) / norm
let qp = 1000 * mean(win * (@n.xmix.xms1.nsg13_lv_nmos[ids] + @n.xmix.xms2.nsg13_lv_nmos[ids])) / norm
let qn = 1000 * mean(win * (@n.xmix.xms3.nsg13_lv_nmos[ids] + @n.xmix.xms4.nsg13_lv_nmos[ids])) / norm
let quad = qp
if qn < qp
  let quad = qn
end
echo mix_nmos_ma = $&ntp
echo mix_nmos_ma = $&ntn
echo mix_pmos_ma = $&ptp
echo mix_pmos_ma = $&ptn
echo mix_quad_ma = $&quad
wrdata mixer_if.txt vif

* TWO TONES OF 200 MV, IM3 AT 120 MHZ
alterparam arf=0.2
alterparam atwo=0.2
reset
run
linearize v(if_p) v(if_n) v(in_p) v(in_n)
let vif = v(if_p) - v(if_n)
let vin = v(in_p) - v(in_n)
let win = (time ge 150n) * (time lt 249.999n)
let norm = mean(win)
let cafund = mean(win * vif * cos(2 * pi * 140e6 * time)) / norm
let safund = mean(win * vif * sin(2 * pi * 140e6 * time)) / norm
let afund = 2 * sqrt(cafund * cafund + safund * safund)
let caim3 = mean(win * vif * cos(2 * pi * 120e6 * time)) / norm
let saim3 = mean(win * vif * sin(2 * pi * 120e6 * time)) / norm
let aim3 = 2 * sqrt(caim3 * caim3 + saim3 * saim3)
let catone = mean(win * vin * cos(2 * pi * 1.3e9 * time)) / norm
let satone = mean(win * vin * sin(2 * pi * 1.3e9 * time)) / norm
let atone = 2 * sqrt(catone * catone + satone * satone)
let iip3 = atone * sqrt(afund / aim3)
echo mix_iip3_vpk = $&iip3
.endc

.end
