.subckt bias vdd vss iref cal_en vg_lna vg_mix vb_lo vcm_ref vb_cm ib_det ib_cmp

* REFERENCE
* Long devices: at l=1u the copies' spread of Vds moved their currents by up to 8 %. Every copy of XMref is
* 8u by 8u, where the reference's mismatch moves the chip's supply current by 0.034 mA (one sigma), against
* 0.057 mA at 4u by 4u.
XMref iref iref vss vss sg13_lv_nmos w=8u l=8u ng=2            ; 20 uA
XMsrc xsrc iref vss vss sg13_lv_nmos w=8u l=8u ng=2            ; 20 uA into the PMOS diode
XMsrcc pgate vcas xsrc vss sg13_lv_nmos w=16u l=0.5u ng=4      ; cascode, holds XMsrc at XMref's Vds
XMpd pgate pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8          ; PMOS diode, 20 uA
* XMsrc alone sat at the diode's gate voltage, 0.51 V at ss, 1.08 V, -40 C and 0.88 V at ff, 1.32 V, 85 C,
* and its output conductance moved every PMOS copy by 6 % over the crossings. The cascode gate is one XMref
* Vgs plus one cascode Vgs, so XMsrc's drain follows XMref's. At 1.08 V and slow devices the cascode runs out
* of room and XMsrc sits at 0.49 V against XMref's 0.58 V. XMpcas hangs from pgate, so with pgate at vdd the
* reference has a second, dead state. XMst pulls vcas up out of it.
XMpcas vcas pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8         ; one unit, 20 uA
XMcg vcas vcas xcas vss sg13_lv_nmos w=16u l=0.5u ng=4         ; as XMsrcc
XMcb xcas xcas vss vss sg13_lv_nmos w=8u l=8u ng=2             ; as XMref
XMst vcas vss vdd vdd sg13_lv_pmos w=0.15u l=10u               ; start-up, well under 1 uA

* LNA GATE REPLICA
* A 1/5 copy of one input device under a 1/5 copy of its cascode, gate at vdd, so the copy sits at the input
* device's own drain voltage. The copy is 16 separate one-finger devices because the kit draws each device's
* length error once, whatever its width, and 16 draws average it down. A 2/5 copy would halve the variance of
* its threshold, but its 0.42 mA more leaves the supply current no room for the mismatch spread.
* The PMOS copies are one device: their own mismatch is under a tenth of the replica's, so separate instances
* buy nothing.
XMplna d_lna pgate vdd vdd sg13_lv_pmos w=672u l=2u ng=168     ; 21 units of 20 uA, 420 uA, the shift's current included
XMclna d_lna vdd xr_lna vss sg13_lv_nmos w=16u l=0.13u ng=8    ; 1/5 of the cascode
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
XRdlna sr_lna vss vss rppd w=16u l=0.6u                          ; 12 ohm, 5 times the source coil's 2.45 ohm

* LEVEL SHIFT
* The gate is taken from the copy's drain through Rsh. Its current is a 1:1 copy of the current in Rsg, which
* sits between a PMOS diode (a mirror unit) and an NMOS diode of the input device's length. So the copy's
* drain sits one PMOS Vsg below vdd, plus vg less XMsg's Vgs, which track each other over process and
* temperature. The PMOS copies then keep 0.26 to 0.42 V and the cascode copy 0.28 to 0.43 V at every crossing.
XRsh d_lna vg_lna vss rppd w=0.5u l=40u                         ; 20 k, 0.1 to 0.5 V
XMsh vg_lna shift_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; 1:1 with XMsg
XMpsg shift_p shift_p vdd vdd sg13_lv_pmos w=32u l=2u ng=8      ; as a PMOS unit
XRsg shift_p shift_g vss rppd w=0.5u l=40u                      ; 20 k, same as Rsh, 5 to 22 uA
XMsg shift_g shift_g vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; 1.3 to 5.6 uA/um; wider lost the tracking
XCvg_lna vg_lna vss cap_cmim w=20u l=20u                         ; 0.6 pF, filters the replica's noise

* MIXER GATE REPLICA
* 210 uA into a 1/3 copy of an NMOS transconductor device with three times its degeneration, 0.70 mA a side
* with the LO off and 0.75 mA with it on.
* The copy is four devices for four draws of length. A switch copy at the quad's current density cascodes it,
* so it sits at the transconductor's own drain voltage.
XMpmix vg_mix pgate vdd vdd sg13_lv_pmos w=336u l=2u ng=84   ; 10.5 units, 210 uA, one device as for the LNA
XMcmix vg_mix vb_lo xr_mix vss sg13_lv_nmos w=30u l=0.13u ng=12 ; 210 uA in 30 um, as 280 uA in a 40 um switch
XMrmixa xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half a transconductor finger each, 1/3 in all
XMrmixb xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrmixc xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrmixd xr_mix vg_mix mix_s vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XRrmix mix_s vss vss rppd w=2.6667u l=1.1u                   ; 141 ohm, three times the mixer's 47 ohm
XCvg_mix vg_mix vss cap_cmim w=15u l=15u

* LO SWITCH GATE BIAS
* A switch copy hung from vdd between two rppd: the quad's sources sit at a fixed fraction of vdd less a switch
* Vgs, so they rise with the supply and fall with the switch threshold. The loads' drop grows with sheet
* resistance, since the quad current is fixed by the mixer's loop, and is 0.40 V at typical resistance.
XRtlo vdd vb_lo vss rppd w=0.5u l=8u                              ; 4.2 k
XMrlo vb_lo vb_lo lo_s vss sg13_lv_nmos w=7.5u l=0.13u ng=3       ; switch current density at about 57 uA
XRrlo lo_s vss vss rppd w=0.5u l=11u                              ; 5.7 k
XCvb_lo vb_lo vss cap_cmim w=15u l=15u

* IF COMMON-MODE REFERENCE
* 20 uA through 30 copies of an IF load resistor in series: the mixer's loop holds its IF common mode here, so
* each quad side carries 30 times 20 uA, 0.6 mA, whatever the sheet resistance. The sink is cascoded as XMsrc.
XRcm1 vdd cmr1 vss rppd w=2u l=5u    ; 30 IF load units in series
XRcm2 cmr1 cmr2 vss rppd w=2u l=5u
XRcm3 cmr2 cmr3 vss rppd w=2u l=5u
XRcm4 cmr3 cmr4 vss rppd w=2u l=5u
XRcm5 cmr4 cmr5 vss rppd w=2u l=5u
XRcm6 cmr5 cmr6 vss rppd w=2u l=5u
XRcm7 cmr6 cmr7 vss rppd w=2u l=5u
XRcm8 cmr7 cmr8 vss rppd w=2u l=5u
XRcm9 cmr8 cmr9 vss rppd w=2u l=5u
XRcm10 cmr9 cmr10 vss rppd w=2u l=5u
XRcm11 cmr10 cmr11 vss rppd w=2u l=5u
XRcm12 cmr11 cmr12 vss rppd w=2u l=5u
XRcm13 cmr12 cmr13 vss rppd w=2u l=5u
XRcm14 cmr13 cmr14 vss rppd w=2u l=5u
XRcm15 cmr14 cmr15 vss rppd w=2u l=5u
XRcm16 cmr15 cmr16 vss rppd w=2u l=5u
XRcm17 cmr16 cmr17 vss rppd w=2u l=5u
XRcm18 cmr17 cmr18 vss rppd w=2u l=5u
XRcm19 cmr18 cmr19 vss rppd w=2u l=5u
XRcm20 cmr19 cmr20 vss rppd w=2u l=5u
XRcm21 cmr20 cmr21 vss rppd w=2u l=5u
XRcm22 cmr21 cmr22 vss rppd w=2u l=5u
XRcm23 cmr22 cmr23 vss rppd w=2u l=5u
XRcm24 cmr23 cmr24 vss rppd w=2u l=5u
XRcm25 cmr24 cmr25 vss rppd w=2u l=5u
XRcm26 cmr25 cmr26 vss rppd w=2u l=5u
XRcm27 cmr26 cmr27 vss rppd w=2u l=5u
XRcm28 cmr27 cmr28 vss rppd w=2u l=5u
XRcm29 cmr28 cmr29 vss rppd w=2u l=5u
XRcm30 cmr29 vcm_ref vss rppd w=2u l=5u
XMcms cm_s iref vss vss sg13_lv_nmos w=8u l=8u ng=2            ; 20 uA
XMcmc vcm_ref vcas cm_s vss sg13_lv_nmos w=16u l=0.5u ng=4     ; as XMsrcc
XCvcm_ref vcm_ref vdd cap_cmim w=15u l=15u

* COMMON-MODE AMPLIFIER BIAS
XMpcm vb_cm pgate vdd vdd sg13_lv_pmos w=32u l=2u ng=8         ; one unit, 20 uA
XMdcm vb_cm vb_cm vss vss sg13_lv_nmos w=4u l=4u ng=2
XCvb_cm vb_cm vss cap_cmim w=15u l=15u

* CALIBRATION CURRENTS
* Each sink is cut by its own switch while cal_en is low, so the detector and comparator draw nothing in operation.
XMdet ib_det_m iref vss vss sg13_lv_nmos w=8u l=8u ng=2
XSdet ib_det cal_en ib_det_m vss sg13_lv_nmos w=2u l=0.13u ng=1
XMcmp ib_cmp_m iref vss vss sg13_lv_nmos w=8u l=8u ng=2
XScmp ib_cmp cal_en ib_cmp_m vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends bias
