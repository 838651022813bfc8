.subckt lo_quad vdd vss cal_en lo_p lo_n lo_i_p lo_i_n lo_q_p lo_q_n

* POLYPHASE, FIRST STAGE
* Phase k takes R from input k and C from input k-1, so phase k+1 leads phase k by 90 degrees. Inputs 1 and 3
* are tied and sit at the LO's common mode, so the stage gives exactly 90 degrees at any frequency and equal
* amplitudes only at its pole. The two stages' amplitude ratio is (x1 + x2) / (1 + x1 x2), with x the
* product of omega, R and C of each stage, whatever the load as long as all four phases see the same one.
* Poles at 0.98 and 1.33 GHz hold the four amplitudes within 1.3 % for RC from -21 % to +22 %.
XR1a lo_p pa0 vss rppd w=4u l=7.43u        ; 500 ohm, wide for 0.4 % mismatch
XR1b mid pa1 vss rppd w=4u l=7.43u
XR1c lo_n pa2 vss rppd w=4u l=7.43u
XR1d mid pa3 vss rppd w=4u l=7.43u
XC1a mid pa0 cap_cmim w=14.66u l=14.66u    ; 325 fF, pole at 0.98 GHz
XC1b lo_p pa1 cap_cmim w=14.66u l=14.66u
XC1c mid pa2 cap_cmim w=14.66u l=14.66u
XC1d lo_n pa3 cap_cmim w=14.66u l=14.66u

* POLYPHASE, SECOND STAGE
* Four times the first stage's impedance, so it takes little of the first stage's output.
XR2a pa0 pb0 vss rppd w=3u l=22.85u        ; 2 k
XR2b pa1 pb1 vss rppd w=3u l=22.85u
XR2c pa2 pb2 vss rppd w=3u l=22.85u
XR2d pa3 pb3 vss rppd w=3u l=22.85u
XC2a pa3 pb0 cap_cmim w=6.26u l=6.26u      ; 60 fF, pole at 1.33 GHz
XC2b pa0 pb1 cap_cmim w=6.26u l=6.26u
XC2c pa1 pb2 cap_cmim w=6.26u l=6.26u
XC2d pa2 pb3 cap_cmim w=6.26u l=6.26u

* CALIBRATION ENABLE
XMcn cal_b cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcp cal_b cal_en vdd vdd sg13_lv_pmos w=1u l=0.13u

* BUFFERS
* One chain a phase: a self-biased inverter, AC-coupled, then two inverters into the mixer's LO coupling
* (83 fF through its 380 fF) and the route. Every chain inverts, so both mixers see their LO inverted alike
* and the I/Q order holds. While cal_en is high the input is pulled to vss and the feedback is cut by its
* transmission gate, so every inverter rests at a rail and the quads rest at vb_lo.
* The first inverter is drawn at 0.26 um. At minimum length its own mismatch set most of the LO phase spread,
* and the kit's length mismatch (2 nm a device) does not shrink with width.
XCb0 pb0 b0 cap_cmim w=8u l=8u         ; 97 fF
XMd0 b0 cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u      ; input to vss in calibration
XMtn0 f0 cal_b b0 vss sg13_lv_nmos w=0.5u l=0.13u       ; either half conducts at any corner
XMtp0 f0 cal_en b0 vdd sg13_lv_pmos w=0.5u l=0.13u
XRf0 a0 f0 vss rppd w=0.5u l=194u          ; 100 k, corner with the coupling far below the LO
XM1n0 a0 b0 vss vss sg13_lv_nmos w=4u l=0.26u ng=2      ; 0.26 um against the length mismatch
XM1p0 a0 b0 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
XM2n0 c0 a0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2  ; must stay fast at ss_cold
XM2p0 c0 a0 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM3n0 lo_i_p c0 vss vss sg13_lv_nmos w=6u l=0.13u ng=3  ; 10 to 90 % edges of 120 ps into 115 fF at ss_cold
XM3p0 lo_i_p c0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

XCb1 pb1 b1 cap_cmim w=8u l=8u
XMd1 b1 cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtn1 f1 cal_b b1 vss sg13_lv_nmos w=0.5u l=0.13u
XMtp1 f1 cal_en b1 vdd sg13_lv_pmos w=0.5u l=0.13u
XRf1 a1 f1 vss rppd w=0.5u l=194u
XM1n1 a1 b1 vss vss sg13_lv_nmos w=4u l=0.26u ng=2
XM1p1 a1 b1 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
XM2n1 c1 a1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2p1 c1 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM3n1 lo_q_p c1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM3p1 lo_q_p c1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

XCb2 pb2 b2 cap_cmim w=8u l=8u
XMd2 b2 cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtn2 f2 cal_b b2 vss sg13_lv_nmos w=0.5u l=0.13u
XMtp2 f2 cal_en b2 vdd sg13_lv_pmos w=0.5u l=0.13u
XRf2 a2 f2 vss rppd w=0.5u l=194u
XM1n2 a2 b2 vss vss sg13_lv_nmos w=4u l=0.26u ng=2
XM1p2 a2 b2 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
XM2n2 c2 a2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2p2 c2 a2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM3n2 lo_i_n c2 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM3p2 lo_i_n c2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

XCb3 pb3 b3 cap_cmim w=8u l=8u
XMd3 b3 cal_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtn3 f3 cal_b b3 vss sg13_lv_nmos w=0.5u l=0.13u
XMtp3 f3 cal_en b3 vdd sg13_lv_pmos w=0.5u l=0.13u
XRf3 a3 f3 vss rppd w=0.5u l=194u
XM1n3 a3 b3 vss vss sg13_lv_nmos w=4u l=0.26u ng=2
XM1p3 a3 b3 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
XM2n3 c3 a3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM2p3 c3 a3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
XM3n3 lo_q_n c3 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
XM3p3 lo_q_n c3 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* WIRING
Cwpa0 pa0 vss 5f     ; between the stages
Cwpa1 pa1 vss 5f
Cwpa2 pa2 vss 5f
Cwpa3 pa3 vss 5f
Cwpb0 pb0 vss 5f     ; polyphase to buffer
Cwpb1 pb1 vss 5f
Cwpb2 pb2 vss 5f
Cwpb3 pb3 vss 5f
Cwa0 a0 vss 2f
Cwa1 a1 vss 2f
Cwa2 a2 vss 2f
Cwa3 a3 vss 2f
Cwc0 c0 vss 3f
Cwc1 c1 vss 3f
Cwc2 c2 vss 3f
Cwc3 c3 vss 3f
Cwip lo_i_p vss 20f  ; route to a mixer beside the block, about 150 um
Cwin lo_i_n vss 20f
Cwqp lo_q_p vss 20f
Cwqn lo_q_n vss 20f
.ends lo_quad
