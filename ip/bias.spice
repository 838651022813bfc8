.subckt bias vdd vss iref cal_en vg_lna vg_mix vb_lo vb_bleed ib_det ib_cmp

* REFERENCE
* Long devices: at l=1u the copies' spread of Vds moved their currents by up to 8 %.
XMref iref iref vss vss sg13_lv_nmos w=4u l=4u ng=2            ; 20 uA
XMsrc pgate iref vss vss sg13_lv_nmos w=4u l=4u ng=2           ; 20 uA into the PMOS diode
XMpd pgate pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8          ; PMOS diode, 20 uA, wide so the copies stay saturated at 0.23 V

* LNA GATE REPLICA
* A 1/5 copy of one input device under a 1/5 copy of its cascode, gate at vdd, so the copy sits at the input
* device's own drain voltage. The copy is 16 separate one-finger devices because the kit draws each device's
* length error once, whatever its width, and 16 draws average it down. The gate is taken below the copy's drain
* by Rsh, whose current follows vdd - vg, so the drain stays between the cascode copy's saturation (near
* vdd - Vth) and the PMOS copies' (0.16 V below vdd at 1.08 V slow cold, the least) at every corner.
XMplna1 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8   ; 21.25 units of 20 uA, 425 uA in
XMplna2 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna3 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna4 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna5 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna6 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna7 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna8 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna9 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna10 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna11 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna12 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna13 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna14 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna15 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna16 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna17 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna18 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna19 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna20 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna21 d_lna pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMplna22 d_lna pgate vdd vdd sg13_lv_pmos w=8u l=2u ng=2    ; quarter unit, recentres the spread
XMclna d_lna vdd xr_lna vss sg13_lv_nmos w=16u l=0.13u ng=8   ; 1/5 of the cascode
XMrlna1 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1   ; one input finger each, 16 for 1/5
XMrlna2 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna3 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna4 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna5 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna6 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna7 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna8 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna9 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna10 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna11 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna12 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna13 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna14 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna15 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XMrlna16 xr_lna vg_lna sr_lna vss sg13_lv_nmos w=2u l=0.13u ng=1
XRdlna sr_lna vss vss rppd w=16u l=0.6u                          ; 12 ohm, five times the source coil's 2.45 ohm
XRsh d_lna vg_lna vss rppd w=0.5u l=20u                         ; 10 k, 0.33 V shift at tt
XMsh vg_lna shift_g vss vss sg13_lv_nmos w=4u l=0.5u ng=2       ; 1:1 with XMsg
XRsg vdd shift_g vss rppd w=0.5u l=50u                          ; 26 k, about 30 uA at tt
XMsg shift_g shift_g vss vss sg13_lv_nmos w=4u l=0.5u ng=2      ; Vgs 0.1 to 0.17 V below vg, moving with it
XCvg_lna vg_lna vss cap_cmim w=20u l=20u                         ; 0.6 pF, filters the replica's noise

* MIXER GATE REPLICA
* 230 uA into a 1/4 copy of a transconductor device with four times its degeneration, 1.0 mA a side at the
* centre of the spread. The copy is four devices for four draws of length. A switch copy at the quad's current
* density cascodes it, so it sits at the transconductor's own drain voltage.
XMpmix1 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8   ; 11.5 units, 230 uA
XMpmix2 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix3 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix4 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix5 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix6 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix7 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix8 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix9 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix10 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix11 vg_mix pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMpmix12 vg_mix pgate vdd vdd sg13_lv_pmos w=16u l=2u ng=4   ; half unit
XMcmix vg_mix vb_lo xr_mix vss sg13_lv_nmos w=30u l=0.13u ng=12 ; 230 uA in 30 um, as 300 uA in a 40 um switch
XMrmixa xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half a transconductor finger each, 1/4 in all
XMrmixb xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrmixc xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrmixd xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRrmix mix_s vss vss rppd w=2u l=0.8u                         ; 140 ohm, four times the mixer's 35 ohm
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
