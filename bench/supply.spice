blaze-rx supply current in operation: LO on, -30 dBm at 1.3 GHz, calibrated code, 20 uA into iref
.include ../ip/blaze_rx.spice

.param code=7

* INTEGRATION
* The trapezoidal rule, since lo_quad's rail-to-rail edges set the steps. The mean current needs no more than
* reltol 1e-3, which runs 0.6 times as long as 2e-4 for 0.0005 mA, and the window from 50 ns lies within
* 0.001 mA of the one from 150 ns (sample 11 at tt).
.option method=trap reltol=1e-3

* SUPPLIES AND REFERENCE
* The reference is drawn from vdd, so the figure counts its 20 uA with the chip's own current.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Iref vdd iref 20u

* RF SOURCE, -30 DBM AVAILABLE FROM 100 OHM, DC-BLOCKED
Vrf_p rfs_p 0 dc 0 sin(0 0.0141421 1.3g 0 0 0)
Vrf_n rfs_n 0 dc 0 sin(0 0.0141421 1.3g 0 0 180)
Rrf_p rfs_p rfb_p 50
Rrf_n rfs_n rfb_n 50
Cblock_p rfb_p rf_p 100p
Cblock_n rfb_n rf_n 100p

* LO SOURCE, 0 DBM AVAILABLE FROM 100 OHM
Vlo_p los_p 0 dc 0 sin(0 0.447214 1.16g 0 0 0)
Vlo_n los_n 0 dc 0 sin(0 0.447214 1.16g 0 0 180)
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50

* STATIC CONTROLS AS CAL_CTRL HOLDS THEM AFTER A CLIMB
Vtune vtune_s 0 {vdd/2}
Rtune vtune_s vtune 1k
Vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vc0 c0 0 {vdd*(code-2*floor(code/2))}
Xbuf3 b3 c3 vddd 0 sg13g2_buf_2
Xbuf2 b2 c2 vddd 0 sg13g2_buf_2
Xbuf1 b1 c1 vddd 0 sg13g2_buf_2
Xbuf0 b0 c0 vddd 0 sg13g2_buf_2
Xbufen cal_en 0 vddd 0 sg13g2_buf_2
Xbufta trk_a 0 vddd 0 sg13g2_buf_2
Xbuftb trk_b 0 vddd 0 sg13g2_buf_2
Xbufaz az 0 vddd 0 sg13g2_buf_2
Xbufla latch 0 vddd 0 sg13g2_buf_2
Xbufcmp cmp_logic cmp vddd 0 sg13g2_buf_2

* CHIP AND IF LOADS
xdut vdd 0 rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vtune b3 b2 b1 b0 cal_en trk_a trk_b az latch cmp blaze_rx
Cif_i_p if_i_p 0 0.5p
Cif_i_n if_i_n 0 0.5p
Cif_q_p if_q_p 0 0.5p
Cif_q_n if_q_n 0 0.5p

.control
set num_threads=1
save vdd#branch
tran 20p 100n 0 20p
meas tran idd avg vdd#branch from=50n to=100n
let idd_ma = -1000 * idd
echo idd_ma = $&idd_ma
rusage all
.endc
.end
