blaze-rx LNA input match and stability, best code

.include ../ip/blaze_rx.spice
.include ../ip/bias.spice
.include ../ip/lna_core.spice
.include ../ip/mixer.spice
.include ../ip/detector.spice

.param code3=1 code2=0 code1=0 code0=0 tune=0.5 sp_on=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp bias

* PORTS
* Four 50 ohm ports make two 100 ohm differential ports. The AC runs drive the input ports in antiphase
* with the output ports cut off, and the .sp run connects the output ports through their DC blocks.
Vport1 port1 0 dc 0 ac 0.5 portnum 1 z0=50
Vport2 port2 0 dc 0 ac 0.5 180 portnum 2 z0=50
Cblk_1 port1 rf_p 1n
Cblk_2 port2 rf_n 1n
Cw_rf_p rf_p 0 50f      ; pad and route
Cw_rf_n rf_n 0 50f
Vport3 port3 0 dc 0 ac 0 portnum 3 z0=50
Vport4 port4 0 dc 0 ac 0 portnum 4 z0=50
Cblk_3 tank_p port3 {1e-18 + 1n*sp_on}
Cblk_4 tank_n port4 {1e-18 + 1n*sp_on}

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

* MIXER WITH LO OFF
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

* DETECTOR OFF
* Both track switches are held on so that the hold capacitors have a DC path in the operating point.
Rtrk_a vdd trk_a 1k
Rtrk_b vdd trk_b 1k
xdet vdd 0 0 tank_p tank_n trk_a trk_b hold_a hold_b ib_det detector
Ccmp_a hold_a 0 5f      ; comparator inputs
Ccmp_b hold_b 0 5f

.control
set num_threads=1

* BEST CODE BY LNA GAIN AT 1.3 GHZ
let best_gain = 0
let best_code = 0
let code = 0
while code lt 16
  let bit3 = floor(code / 8)
  let bit2 = floor(code / 4) - 2 * bit3
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  reset
  ac lin 1 1.3e9 1.3e9
  let gain = mag(v(tank_p) - v(tank_n)) / 0.5
    if gain gt best_gain
    let best_gain = gain
    let best_code = code
  end
  destroy
  let code = code + 1
end
let bit3 = floor(best_code / 8)
let bit2 = floor(best_code / 4) - 2 * bit3
let bit1 = floor(best_code / 2) - 2 * floor(best_code / 4)
let bit0 = best_code - 2 * floor(best_code / 2)
alterparam code3 = $&bit3
alterparam code2 = $&bit2
alterparam code1 = $&bit1
alterparam code0 = $&bit0
let lna_gain_db = 20 * log10(best_gain)
echo best_code = $&best_code
echo lna_gain_db = $&lna_gain_db

* INPUT IMPEDANCE
reset
ac lin 901 0.9e9 1.8e9
let zin = (v(rf_p) - v(rf_n)) / ((i(vport2) - i(vport1)) / 2)
wrdata zin.txt zin

* MIXED-MODE S-PARAMETERS AND STABILITY
alterparam sp_on = 1
reset
sp dec 100 0.1e9 10e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let sdd12 = (s_1_3 - s_1_4 - s_2_3 + s_2_4) / 2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2) / 2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4) / 2
wrdata sparam.txt sdd11 sdd21 sdd12 sdd22
.endc
.end
