.subckt bias vdd vss iref cal_en vg_lna vg_mix vb_lo vb_bleed ib_det ib_cmp

* REFERENCE
* Long devices: at l=1u the copies' spread of Vds moved their currents by up to 8 %.
XMref iref iref vss vss sg13_lv_nmos w=4u l=4u ng=2            ; 20 uA
XMsrc pgate iref vss vss sg13_lv_nmos w=4u l=4u ng=2           ; 20 uA into the PMOS diode
XMpd pgate pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8          ; PMOS diode, 20 uA, wide so the copies stay saturated at 0.23 V

* LNA GATE REPLICA
* A 1/20 copy of one input device under a 1/20 copy of its cascode, gate at vdd, so the copy sits at the input
* device's own drain voltage. With the gate tied to the copy's drain the cascode fell into triode at the fast
* corners, so the gate is taken 0.2 V below that drain through Rsh and its sink. 120 uA in, 98.5 uA through the
* copy, which centres the spread over the corners on 2.0 mA.
XMplna1 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna2 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna3 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna4 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna5 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna6 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMclna d_lna vdd xr_lna vss sg13_lv_nmos w=4u l=0.13u ng=2     ; 1/20 of the cascode
XMrlna xr_lna vg_lna sr_lna vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 1/20 of the input device
XRdlna sr_lna vss vss rppd w=8u l=1.2u                          ; 48 ohm, twenty times the source coil's 2.45 ohm
XRsh d_lna vg_lna vss rppd w=0.5u l=18u                         ; 9.3 k level shift
XMsh vg_lna iref vss vss sg13_lv_nmos w=4.3u l=4u ng=2          ; 21.5 uA
XCvg_lna vg_lna vss cap_cmim w=20u l=20u                         ; 0.6 pF, filters the replica's noise

* MIXER GATE REPLICA
* 100 uA into a 1/10 copy of a transconductor device with ten times its degeneration, 1.0 mA a side. A switch
* copy at the quad's current density cascodes it, so it sits at the transconductor's own drain voltage.
XMpmix1 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix2 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix3 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix4 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix5 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMcmix vg_mix vb_lo xr_mix vss sg13_lv_nmos w=12.5u l=0.13u ng=5 ; 100 uA in 12.5 um, as 300 uA in a 40 um switch
XMrmix xr_mix vg_mix mix_s vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ; 1/10 of XMtp in the mixer
XRrmix mix_s vss vss rppd w=0.8u l=0.8u                         ; ten times the mixer's 35 ohm
XCvg_mix vg_mix vss cap_cmim w=15u l=15u

* LO SWITCH GATE BIAS
* A switch copy hung from vdd between two rppd: the quad's sources sit at a fixed fraction of vdd less a switch
* Vgs, so they rise with the supply and fall with the switch threshold. The loads' drop no longer grows
* with sheet resistance because the bleeders carry 40 % of the mixer current.
XRtlo vdd vb_lo vss rppd w=0.5u l=8u                              ; 4.2 k
XMrlo vb_lo vb_lo lo_s vss sg13_lv_nmos w=7.5u l=0.13u ng=3       ; switch current density at about 57 uA
XRrlo lo_s vss vss rppd w=0.5u l=11u                              ; 5.7 k
XCvb_lo vb_lo vss cap_cmim w=15u l=15u

* BLEEDER BIAS
* 40 uA into a 1/10 copy of a mixer bleeder, so each bleeder carries 0.4 mA.
XMbln vb_bleed iref vss vss sg13_lv_nmos w=8u l=4u ng=4           ; 40 uA
XMbld vb_bleed vb_bleed vdd vdd sg13_lv_pmos w=2u l=0.5u           ; 1/10 of a bleeder
XCvb_bleed vb_bleed vdd cap_cmim w=15u l=15u

* CALIBRATION CURRENTS
* Each sink is cut by its own switch while cal_en is low, so the detector and comparator draw nothing in operation.
XMdet ib_det_m iref vss vss sg13_lv_nmos w=4u l=4u ng=2
XSdet ib_det cal_en ib_det_m vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcmp ib_cmp_m iref vss vss sg13_lv_nmos w=4u l=4u ng=2
XScmp ib_cmp cal_en ib_cmp_m vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias
