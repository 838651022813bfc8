blaze-rx LNA noise figure at 1.3 GHz, best code, mixer load

.include ../ip/blaze_rx.spice
.include ../ip/bias.spice
.include ../ip/lna_core.spice
.include ../ip/mixer.spice
.include ../ip/detector.spice

* KLU gives wrong .noise results, so this deck keeps the Sparse solver.
.options sparse

.param code3=1 code2=0 code1=0 code0=0 tune=0.5 lo_held=0

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 20u
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp bias

* RF SOURCE, 100 OHM DIFFERENTIAL, DC-BLOCKED
* The source resistors are silent so that inoise holds only the circuit's noise.
Vsrc src_p src_n dc 0 ac 1
Rsrc_p src_p port_p 50 noisy=0
Rsrc_n src_n port_n 50 noisy=0
Rref_p src_p 0 1G noisy=0
Rref_n src_n 0 1G noisy=0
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

* MIXERS WITH LO OFF
* For the front-end estimate each quad's gates are held one each side of vb_lo by the LO peak (0.45 V),
* through 1 k against the 20 k gate resistors, so one switch of each pair conducts.
Rlo_i_p lo_i_p 0 50
Rlo_i_n lo_i_n 0 50
Rlo_q_p lo_q_p 0 50
Rlo_q_n lo_q_n 0 50
xmix_i vdd 0 tank_p tank_n lo_i_p lo_i_n if_i_p if_i_n vg_mix vb_lo vcm_ref vb_cm mixer
xmix_q vdd 0 tank_p tank_n lo_q_p lo_q_n if_q_p if_q_n vg_mix vb_lo vcm_ref vb_cm mixer
Vhold_p hold_p vb_lo {0.45*lo_held}
Vhold_n hold_n vb_lo {-0.45*lo_held}
Rhold_i_p hold_p xmix_i.lp {1k + 1e12*(1 - lo_held)}
Rhold_i_n hold_n xmix_i.ln {1k + 1e12*(1 - lo_held)}
Rhold_q_p hold_p xmix_q.lp {1k + 1e12*(1 - lo_held)}
Rhold_q_n hold_n xmix_q.ln {1k + 1e12*(1 - lo_held)}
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

* LNA NOISE, INPUT-REFERRED TO THE SOURCE VOLTAGE
reset
noise v(tank_p, tank_n) vsrc lin 61 1.0e9 1.6e9
setplot noise1
wrdata noise_lna.txt inoise_spectrum

* FRONT END WITH THE SWITCHES HELD
* An estimate: ngspice has no periodic noise analysis, so the quad is frozen in one state and the
* noise is read at the IF pins at the RF frequency, without conversion loss or folded noise.
alterparam lo_held = 1
reset
noise v(if_i_p, if_i_n) vsrc lin 61 1.0e9 1.6e9
setplot noise3
wrdata noise_fe.txt inoise_spectrum
.endc
.end
