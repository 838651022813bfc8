.subckt detector vdd vss cal_en in_p in_n trk_a trk_b hold_a hold_b ib

* ENABLE
XMeinp en_b cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMeinn en_b cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMoffp ib cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; parks the mirror off
XMoffn nb en_b vss vss sg13_lv_nmos w=0.5u l=0.13u       ; grounds the input gates when off
XMoffr rect en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* BIAS
XMpb ib ib vdd vdd sg13_lv_pmos w=2u l=0.5u
XMpm nb ib vdd vdd sg13_lv_pmos w=2u l=0.5u              ; 20 uA copy
XMnb nb nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; unit finger of the gain pair
XCnb nb vss cap_cmim w=18u l=18u                          ; 0.5 pF: holds the shared gate bias still at RF and at the chain's common-mode ring

* GAIN STAGE 1
XCc1p in_p g1p cap_cmim w=5.2u l=5.2u                     ; 40 fF, three times the stage input
XCc1n in_n g1n cap_cmim w=5.2u l=5.2u
XRb1p nb g1p vss rhigh w=0.5u l=15u                          ; 40 k, low capacitance
XRb1n nb g1n vss rhigh w=0.5u l=15u
XMa1p o1p g1p vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; copy of the bias diode, 23 uA
XMa1n o1n g1n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRl1p vdd o1p vss rppd w=0.5u l=38u                          ; 20 k
XRl1n vdd o1n vss rppd w=0.5u l=38u

* GAIN STAGE 2
XCc2p o1p g2p cap_cmim w=5.2u l=5.2u
XCc2n o1n g2n cap_cmim w=5.2u l=5.2u
XRb2p nb g2p vss rhigh w=0.5u l=15u
XRb2n nb g2n vss rhigh w=0.5u l=15u
XMa2p o2p g2p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa2n o2n g2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRl2p vdd o2p vss rppd w=0.5u l=38u
XRl2n vdd o2n vss rppd w=0.5u l=38u

* GAIN STAGE 3
XCc3p o2p g3p cap_cmim w=5.2u l=5.2u
XCc3n o2n g3n cap_cmim w=5.2u l=5.2u
XRb3p nb g3p vss rhigh w=0.5u l=15u
XRb3n nb g3n vss rhigh w=0.5u l=15u
XMa3p o3p g3p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa3n o3n g3n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRl3p vdd o3p vss rppd w=0.5u l=38u
XRl3n vdd o3n vss rppd w=0.5u l=38u

* GAIN STAGE 4
XCc4p o3p g4p cap_cmim w=5.2u l=5.2u
XCc4n o3n g4n cap_cmim w=5.2u l=5.2u
XRb4p nb g4p vss rhigh w=0.5u l=15u
XRb4n nb g4n vss rhigh w=0.5u l=15u
XMa4p o4p g4p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMa4n o4n g4n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRl4p vdd o4p vss rppd w=0.5u l=38u
XRl4n vdd o4n vss rppd w=0.5u l=38u

* STAGE 4 OUTPUT COUPLING
* Own bias diode: returned into nb, the stage-4 common mode closed a positive loop through four pseudo-differential stages.
XMpm5 nb5 ib vdd vdd sg13_lv_pmos w=0.5u l=0.5u           ; 5 uA copy
XMnb5 nb5 nb5 vss vss sg13_lv_nmos w=0.5u l=0.13u         ; same current density as nb, so the same gate level
XMoff5 nb5 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XCnb5 nb5 vss cap_cmim w=13u l=13u                        ; 250 fF
XCc5p o4p g5p cap_cmim w=5.2u l=5.2u
XCc5n o4n g5n cap_cmim w=5.2u l=5.2u
XRb5p nb5 g5p vss rhigh w=0.5u l=15u
XRb5n nb5 g5n vss rhigh w=0.5u l=15u

* GAIN STAGE 5
* At 35 mV of swing only the last taps move. With four stages the gain to the last tap fell to 4.8 at ss devices,
* best-case passives and 85 C, and the step there to 1.2 mV, so a fifth stage feeds a sixth tap.
XMa5p o5p g5p vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; nb5 has the diode's current density, so 23 uA as in stages 1 to 4
XMa5n o5n g5n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XRl5p vdd o5p vss rppd w=0.5u l=38u                          ; 20 k as in stages 1 to 4, 10 k gave a smaller step at 35 mV
XRl5n vdd o5n vss rppd w=0.5u l=38u

* STAGE 5 OUTPUT COUPLING
XMpm6 nb6 ib vdd vdd sg13_lv_pmos w=0.5u l=0.5u           ; own diode, so no common-mode path back into nb5
XMnb6 nb6 nb6 vss vss sg13_lv_nmos w=0.5u l=0.13u         ; same current density as nb5
XMoff6 nb6 en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XCnb6 nb6 vss cap_cmim w=13u l=13u                        ; 250 fF as on nb5
XCc6p o5p g6p cap_cmim w=5.2u l=5.2u                      ; 40 fF as on the other couplings
XCc6n o5n g6n cap_cmim w=5.2u l=5.2u
XRb6p nb6 g6p vss rhigh w=0.5u l=15u
XRb6n nb6 g6n vss rhigh w=0.5u l=15u

* RECTIFIER: SUCCESSIVE DETECTION
* A tap pair at every stage input draws a mean current that rises with its swing and stops rising once the stage
* before it limits, so the summed current grows about as the log of the tank swing. A peak detector after the
* last stage alone gave 3.4 mV for the weakest step at tt but 0.3 mV for a 5.5 % step at 140 mV, where the
* chain limits, and the climb stopped one code short of the peak.
XMr1p sum g1p vss vss sg13_lv_nmos w=0.5u l=0.13u          ; quarter of a stage device, about 5 uA each at rest
XMr1n sum g1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr2p sum g2p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr2n sum g2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr3p sum g3p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr3n sum g3n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr4p sum g4p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr4n sum g4n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr5p sum g5p vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr5n sum g5n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr6p sum g6p vss vss sg13_lv_nmos w=1u l=0.13u            ; double weight: sets the step at the weakest swing
XMr6n sum g6n vss vss sg13_lv_nmos w=1u l=0.13u
XMsd sum sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8        ; 16 um: at 4 um and 250 mV of swing it left the tap drains at 0.1 V, in triode at every peak
XMsc rect sum vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8        ; 1:1 copy into the output resistor
XRo rect vss vss rppd w=0.5u l=5u                           ; about 2.6 k: keeps the level at 250 mV of swing near 0.55 V at ss_cold
XCr rect vss cap_cmim w=20u l=20u                           ; 0.59 pF, 1.5 ns with Ro: ripple at 2.6 GHz filtered, settled in a track window

* TRACK AND HOLD
* Complementary switches, since an NMOS alone left hold B unsettled at a 0.5 V level at ss_cold. The NMOS stays at
* 2u because its channel charge mismatch grows at a low level.
XMtia trk_ab trk_a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtib trk_ab trk_a vss vss sg13_lv_nmos w=0.3u l=0.13u
XMtic trk_bb trk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMtid trk_bb trk_b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMta rect trk_a hold_a vss sg13_lv_nmos w=2u l=0.13u
XMtb rect trk_b hold_b vss sg13_lv_nmos w=2u l=0.13u
XMtap rect trk_ab hold_a vdd sg13_lv_pmos w=8u l=0.13u
XMtbp rect trk_bb hold_b vdd sg13_lv_pmos w=8u l=0.13u
XCha hold_a vss cap_cmim w=18.4u l=18.4u                  ; 500 fF, halves the switch charge and its mismatch
XChb hold_b vss cap_cmim w=18.4u l=18.4u

* HOLD PARKING
* The holds are tied to rect, which is grounded, while cal_en is low. With only off track switches on them the
* operating point found no solution at ss, 1.32 V, -40 C. Minimum size, and with rect on the far side the switch
* sits at Vds near zero and a negative Vgs in every hold phase, so it leaks far less than the track switch.
XMpka hold_a en_b rect vss sg13_lv_nmos w=0.15u l=0.13u
XMpkb hold_b en_b rect vss sg13_lv_nmos w=0.15u l=0.13u

* WIRING
Cw1p g1p vss 3f
Cw1n g1n vss 3f
Cw2p o1p vss 4f
Cw2n o1n vss 4f
Cw3p o2p vss 4f
Cw3n o2n vss 4f
Cw4p o3p vss 4f
Cw4n o3n vss 4f
Cw5p o4p vss 4f
Cw5n o4n vss 4f
Cw6p o5p vss 4f
Cw6n o5n vss 4f
Cwr rect vss 10f
Cwha hold_a vss 10f
Cwhb hold_b vss 10f
.ends detector
