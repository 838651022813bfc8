.subckt bias vdd vss iref cal_en vg_lna vg_mix vb_lo ib_det ib_cmp

* REFERENCE
* Long devices, so the mirrors copy 20 uA with little channel-length error.
XMref iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2            ; 20 uA at gm/ID about 14
XMsrc pgate iref vss vss sg13_lv_nmos w=4u l=1u ng=2           ; 20 uA into the PMOS diode
XMpd pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2           ; PMOS diode, 20 uA

* LNA GATE REPLICA
* 100 uA into a 1/20 copy of one LNA input device sets vg_lna for 2 mA a side.
XMplna1 vg_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMplna2 vg_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMplna3 vg_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMplna4 vg_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMplna5 vg_lna pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMrlna vg_lna vg_lna vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 1/20 of the input device
XCvg_lna vg_lna vss cap_cmim w=20u l=20u                         ; 0.6 pF, filters the replica's noise

* MIXER GATE REPLICA
* 120 uA into a 1/10 copy of a transconductor device with ten times its degeneration, 1.2 mA a side.
XMpmix1 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMpmix2 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMpmix3 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMpmix4 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMpmix5 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMpmix6 vg_mix pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMrmix vg_mix vg_mix mix_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; 1/10 of XMtp in the mixer
XRrmix mix_s vss vss rppd w=0.8u l=0.8u                         ; ten times the mixer's 35 ohm
XCvg_mix vg_mix vss cap_cmim w=15u l=15u

* LO SWITCH GATE BIAS
* 50 uA into a 1/10 copy of a switch, over 5.7 k, puts the quad sources near 0.28 V.
XMplo vb_lo pgate vdd vdd sg13_lv_pmos w=20u l=1u ng=5
XMrlo vb_lo vb_lo lo_s vss sg13_lv_nmos w=4u l=0.13u ng=2
XRrlo lo_s vss vss rppd w=0.5u l=11u
XCvb_lo vb_lo vss cap_cmim w=15u l=15u

* CALIBRATION CURRENTS
* Each sink is cut by its own switch while cal_en is low, so the detector and comparator draw nothing in operation.
XMdet ib_det_m iref vss vss sg13_lv_nmos w=4u l=1u ng=2
XSdet ib_det cal_en ib_det_m vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcmp ib_cmp_m iref vss vss sg13_lv_nmos w=4u l=1u ng=2
XScmp ib_cmp cal_en ib_cmp_m vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias
