.subckt mixer vdd vss in_p in_n lo_p lo_n if_p if_n vg_mix vb_lo vb_bleed

* RF COUPLING AND TRANSCONDUCTOR BIAS
XCip in_p gp cap_cmim w=11.5u l=11.5u      ; 200 fF, ten times the degenerated gate load
XCin in_n gn cap_cmim w=11.5u l=11.5u
XRgp vg_mix gp vss rppd w=0.5u l=40u       ; 20 k, corner 40 MHz with the coupling cap
XRgn vg_mix gn vss rppd w=0.5u l=40u

* TRANSCONDUCTOR
XMtp xp gp sp vss sg13_lv_nmos w=24u l=0.13u ng=8    ; 1 mA at gm/ID 8, low Vov for headroom at ss_cold
XMtn xn gn sn vss sg13_lv_nmos w=24u l=0.13u ng=8
XRsp sp vss vss rppd w=8u l=0.8u           ; 35 ohm, gm*Rs about 0.3 for 0.57 V IIP3
XRsn sn vss vss rppd w=8u l=0.8u

* BLEEDERS
* 0.4 mA of each transconductor's 1.0 mA comes from vdd here rather than through the quad and load, which
* leaves the quad and transconductor their headroom at 1.08 V with worst-case sheet resistance.
XMbp xp vb_bleed vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
XMbn xn vb_bleed vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4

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
XRlp_load vdd if_p vss rppd w=2u l=4.5u    ; 620 ohm, 0.37 V drop at the 0.6 mA left after the bleeders
XRln_load vdd if_n vss rppd w=2u l=4.5u

* WIRING
Cwgp gp vss 5f      ; gate route
Cwgn gn vss 5f
Cwxp xp vss 15f     ; transconductor to quad
Cwxn xn vss 15f
Cwlp lp vss 15f     ; LO route to two gates
Cwln ln vss 15f
Cwip if_p vss 15f   ; IF route to pin
Cwin if_n vss 15f
.ends mixer
