.subckt comparator vdd vss cal_en inp inn az latch cmp ib

* ENABLE
XMeinp en_b cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMeinn en_b cal_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMoff ib cal_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u                ; parks the mirror off while cal_en is low

* BIAS
XMpb ib ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2                    ; 20 uA diode at gm/ID about 10
XMt1 t1 ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2                    ; stage 1 tail, 20 uA
XMt2 t2 ib vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2                    ; stage 2 tail, 20 uA
XMtr vr ib vdd vdd sg13_lv_pmos w=1u l=0.5u                         ; 5 uA into the reset level resistor
XRvr vr vss vss rppd w=0.5u l=116u                                   ; 0.3 V: at 0.15 V the stage-2 pair was in triode at ff, 1.08 V, 85 C

* PHASES
* Cross-coupled NORs give non-overlapping phases, so the holds are never joined through the switches.
XMia azb az vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMib azb az vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1a n1 az vdd vdd sg13_lv_pmos w=0.6u l=0.13u                     ; sense = nor(az, zero)
XM1b sense zero n1 vdd sg13_lv_pmos w=0.6u l=0.13u
XM1c sense az vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1d sense zero vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2a n2 azb vdd vdd sg13_lv_pmos w=0.6u l=0.13u                    ; zero = nor(azb, sense)
XM2b zero sense n2 vdd sg13_lv_pmos w=0.6u l=0.13u
XM2c zero azb vss vss sg13_lv_nmos w=0.3u l=0.13u
XM2d zero sense vss vss sg13_lv_nmos w=0.3u l=0.13u

* INPUT SWITCHES
* Complementary switches, since an NMOS alone barely conducts at a 0.5 V level at ss_cold. Each has a half-size dummy
* pair on the hold side, so a held level loses no net charge over a cycle.
XMic senseb sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMid senseb sense vss vss sg13_lv_nmos w=0.3u l=0.13u
XMie zerob zero vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMif zerob zero vss vss sg13_lv_nmos w=0.3u l=0.13u
XSa inp sense g1p vss sg13_lv_nmos w=1u l=0.13u
XSb inn sense g1n vss sg13_lv_nmos w=1u l=0.13u
XSap inp senseb g1p vdd sg13_lv_pmos w=2u l=0.13u
XSbp inn senseb g1n vdd sg13_lv_pmos w=2u l=0.13u
XDa inp zero inp vss sg13_lv_nmos w=0.5u l=0.13u
XDb inn zero inn vss sg13_lv_nmos w=0.5u l=0.13u
XDap inp zerob inp vdd sg13_lv_pmos w=1u l=0.13u
XDbp inn zerob inn vdd sg13_lv_pmos w=1u l=0.13u
XSz g1p zero g1n vss sg13_lv_nmos w=1u l=0.13u                     ; joins the preamp inputs during az
XSzp g1p zerob g1n vdd sg13_lv_pmos w=2u l=0.13u

* PREAMP STAGE 1
XM1p o1n g1p t1 vdd sg13_lv_pmos w=16u l=0.2u ng=8                  ; gain about 7 with the load, 20 fF gate load on the hold
XM1n o1p g1n t1 vdd sg13_lv_pmos w=16u l=0.2u ng=8
XR1p o1n vss vss rppd w=0.5u l=96u                                    ; 50 k, 0.5 V drop. rhigh rose 45 % at ss_cold and put the pair in triode
XR1n o1p vss vss rppd w=0.5u l=96u

* OFFSET STORAGE 1
XC1p o1p g2p cap_cmim w=11.6u l=11.6u                                ; 200 fF, ten times the stage-2 gate
XC1n o1n g2n cap_cmim w=11.6u l=11.6u
XS2p g2p zero vr vss sg13_lv_nmos w=0.3u l=0.13u
XS2n g2n zero vr vss sg13_lv_nmos w=0.3u l=0.13u

* PREAMP STAGE 2
XM2p o2n g2p t2 vdd sg13_lv_pmos w=16u l=0.2u ng=8
XM2n o2p g2n t2 vdd sg13_lv_pmos w=16u l=0.2u ng=8
XR2p o2n vss vss rppd w=0.5u l=96u
XR2n o2p vss vss rppd w=0.5u l=96u

* OFFSET STORAGE 2
* The latch inputs are released one phase edge after stage 2, so the charge that stage 2's switches inject is stored too.
XC2p o2p lp cap_cmim w=11.6u l=11.6u                                 ; 200 fF
XC2n o2n ln cap_cmim w=11.6u l=11.6u
XS3p lp sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS3n ln sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* STORAGE NODE PARKING
* While cal_en is low the preamp inputs, stage-2 gates and latch inputs are tied to the holds, vr and vdd. Their
* phase switches leave g1p and g1n floating with az high and the other four with az low, and the operating point
* found no solution at ss, 1.32 V, -40 C. Minimum size, and off with a negative or zero Vgs during calibration.
XPg1p g1p en_b inp vss sg13_lv_nmos w=0.15u l=0.13u
XPg1n g1n en_b inn vss sg13_lv_nmos w=0.15u l=0.13u
XPg2p g2p en_b vr vss sg13_lv_nmos w=0.15u l=0.13u
XPg2n g2n en_b vr vss sg13_lv_nmos w=0.15u l=0.13u
XPlp lp cal_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XPln ln cal_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* STRONGARM LATCH
XMlt tail latch vss vss sg13_lv_nmos w=2u l=0.13u
XMlp dp lp tail vss sg13_lv_nmos w=8u l=0.5u ng=2                   ; latch offset 5 to 10 mV, divided by the preamp gain of about 40
XMln dn ln tail vss sg13_lv_nmos w=8u l=0.5u ng=2
XMcnl outl outr dp vss sg13_lv_nmos w=16u l=1u ng=4                ; long, wide cross-coupled pairs: they set most of the latch offset
XMcnr outr outl dn vss sg13_lv_nmos w=16u l=1u ng=4
XMcpl outl outr vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMcpr outr outl vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMrl outl latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrr outr latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdl dp latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdr dn latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* Equal inverter loads on both latch outputs. The set-reset gates load them unequally, depending on the last decision.
XMbla bl outl vdd vdd sg13_lv_pmos w=1u l=0.13u
XMblb bl outl vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbra br outr vdd vdd sg13_lv_pmos w=1u l=0.13u
XMbrb br outr vss vss sg13_lv_nmos w=0.5u l=0.13u

* SET-RESET LATCH
XMsa ns1 br vdd vdd sg13_lv_pmos w=1u l=0.13u                      ; cmp = nor(br, cmpb)
XMsb cmp cmpb ns1 vdd sg13_lv_pmos w=1u l=0.13u
XMsc cmp br vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsd cmp cmpb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMra ns2 bl vdd vdd sg13_lv_pmos w=1u l=0.13u                      ; cmpb = nor(bl, cmp)
XMrb cmpb cmp ns2 vdd sg13_lv_pmos w=1u l=0.13u
XMrc cmpb bl vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrd cmpb cmp vss vss sg13_lv_nmos w=0.5u l=0.13u

* WIRING
Cwg1p g1p vss 2f
Cwg1n g1n vss 2f
Cwg2p g2p vss 2f
Cwg2n g2n vss 2f
Cwlp lp vss 2f
Cwln ln vss 2f
Cwoutl outl vss 2f
Cwoutr outr vss 2f
Cwcmp cmp vss 10f                                                    ; route to the logic
Cwib ib vss 10f                                                      ; route from the bias block's sink
.ends comparator
