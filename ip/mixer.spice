.subckt mixer vdd vss in_p in_n lo_p lo_n if_p if_n vg_mix vb_lo vcm_ref vb_cm

* RF COUPLING AND TRANSCONDUCTOR BIAS
XCip in_p gp cap_cmim w=11.5u l=11.5u      ; 200 fF, about ten times the NMOS gate load
XCin in_n gn cap_cmim w=11.5u l=11.5u
XRgp vg_mix gp vss rppd w=0.5u l=40u       ; 20 k, corner 40 MHz with the coupling cap
XRgn vg_mix gn vss rppd w=0.5u l=40u
XCqp in_p hp cap_cmim w=11.5u l=11.5u      ; PMOS gates, same coupling and bias resistors
XCqn in_n hn cap_cmim w=11.5u l=11.5u
XRhp vg_p hp vss rppd w=0.5u l=40u
XRhn vg_p hn vss rppd w=0.5u l=40u

* NMOS TRANSCONDUCTOR
XMtp xp gp sp vss sg13_lv_nmos w=18u l=0.13u ng=6    ; 0.75 mA with the LO on, gm/ID 8
XMtn xn gn sn vss sg13_lv_nmos w=18u l=0.13u ng=6
XRsp sp vss vss rppd w=8u l=1.1u           ; 47 ohm, gm*Rs about 0.3
XRsn sn vss vss rppd w=8u l=1.1u

* PMOS TRANSCONDUCTOR
* The common-mode loop sets its current to the NMOS current less the quad's, 0.16 mA with the LO on. It runs at
* high overdrive: wider devices gave more gain but a lower IIP3, since the quad current is fixed.
XMpp xp hp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMpn xn hn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* LO COUPLING AND SWITCH BIAS
XClp lo_p lp cap_cmim w=16u l=16u          ; 380 fF against 90 fF of switch gates
XCln lo_n ln cap_cmim w=16u l=16u
XRlp vb_lo lp vss rppd w=0.5u l=40u
XRln vb_lo ln vss rppd w=0.5u l=40u

* SWITCHING QUAD
XMs1 if_p lp xp vss sg13_lv_nmos w=40u l=0.13u ng=16    ; Vov near 0.1 V, so 0.9 V of LO commutates fully
XMs2 if_n ln xp vss sg13_lv_nmos w=40u l=0.13u ng=16
XMs3 if_n lp xn vss sg13_lv_nmos w=40u l=0.13u ng=16
XMs4 if_p ln xn vss sg13_lv_nmos w=40u l=0.13u ng=16

* LOADS
XRlp_load vdd if_p vss rppd w=2u l=5u      ; 680 ohm, 0.40 V at the quad's 0.60 mA
XRln_load vdd if_n vss rppd w=2u l=5u

* COMMON-MODE SENSE
XRcp if_p cm vss rppd w=0.5u l=80u         ; 40 k, 1.5 % of the load
XRcn if_n cm vss rppd w=0.5u l=80u

* COMMON-MODE AMPLIFIER
* The IF common mode against vcm_ref, the drop of a 30:1 load copy carrying 20 uA. Its output sets the PMOS
* current through a PMOS common source, an NMOS mirror and a diode that the PMOS transconductors copy, so no
* output swing is needed at the PMOS gates, whose bias runs from 0.29 V to 0.63 V over the corners.
XMap am cm at vss sg13_lv_nmos w=8u l=1u ng=4
XMan ao vcm_ref at vss sg13_lv_nmos w=8u l=1u ng=4
XMlp am am vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMln ao am vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMat at vb_cm vss vss sg13_lv_nmos w=2u l=4u             ; 10 uA, half the bias diode
XCao ao vss cap_cmim w=45u l=45u                          ; 3 pF, dominant pole, 2 to 6 MHz unity gain

* PMOS GATE BIAS
XMcs ni ao vdd vdd sg13_lv_pmos w=16u l=1u ng=4         ; twice a load device, so ao sits near am
XMni ni ni vss vss sg13_lv_nmos w=2u l=1u
XMnm vg_p ni vss vss sg13_lv_nmos w=2u l=1u
XMpd vg_p vg_p vdd vdd sg13_lv_pmos w=0.19u l=0.13u      ; 1/16 of a PMOS transconductor

* WIRING
Cwgp gp vss 5f      ; gate route
Cwgn gn vss 5f
Cwhp hp vss 5f
Cwhn hn vss 5f
Cwxp xp vss 20f     ; transconductors to quad
Cwxn xn vss 20f
Cwlp lp vss 15f     ; LO route to two gates
Cwln ln vss 15f
Cwip if_p vss 15f   ; IF route to pin
Cwin if_n vss 15f
Cwcm cm vss 5f
Cwvg_p vg_p vss 10f
.ends mixer
