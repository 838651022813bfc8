* INTEGRATION
* The climb carries a 1.3 GHz tone for about 2 us. Trapezoidal integration does not damp the LC tank as Gear does,
* and at reltol 2e-4 it takes about 1.8 times fewer time points than Gear at 1e-4. At the four corners every climb
* ended at the code that the AC sweep ranks best ("Whole-chain bench failures", section "CI time"). This card
* overrides the configuration's options.
.option method=trap reltol=2e-4

* SIGNALS
.param f_rf=1.3g f_lo=1.16g
* Available amplitudes into a matched 100 ohm load, equal to each side's open-circuit amplitude.
.param a_cal={sqrt(2*100*1e-3*10**(-30/10))}
.param a_op={sqrt(2*100*1e-3*10**(-50/10))}
.param a_lo={sqrt(2*100*1e-3*10**(0/10))}

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}

* BENCH REFERENCE
Iref 0 iref 20u

* RF SOURCE
* The controller drops the tone to -50 dBm and starts the LO once it sees done.
Brf_p rfs_p 0 v = {a_cal}*sin(2*pi*{f_rf}*time)*(v(done) > {vdd/2} ? {a_op/a_cal} : 1)
Brf_n rfs_n 0 v = -{a_cal}*sin(2*pi*{f_rf}*time)*(v(done) > {vdd/2} ? {a_op/a_cal} : 1)
Rrf_p rfs_p rfb_p 50
Rrf_n rfs_n rfb_n 50
Cblock_p rfb_p rf_p 100p
Cblock_n rfb_n rf_n 100p

* LO SOURCE
Blo_p los_p 0 v = (v(done) > {vdd/2} ? {a_lo} : 0)*sin(2*pi*{f_lo}*time)
Blo_n los_n 0 v = -(v(done) > {vdd/2} ? {a_lo} : 0)*sin(2*pi*{f_lo}*time)
Rlo_p los_p lo_p 50
Rlo_n los_n lo_n 50

* STATIC CONTROLS
Vtune vtune_s 0 {vdd/2}
Rtune vtune_s vtune 1k
Vsc3 sc3 0 {vdd*(floor(start_code/8)-2*floor(start_code/16))}
Vsc2 sc2 0 {vdd*(floor(start_code/4)-2*floor(start_code/8))}
Vsc1 sc1 0 {vdd*(floor(start_code/2)-2*floor(start_code/4))}
Vsc0 sc0 0 {vdd*(start_code-2*floor(start_code/2))}

* CLOCK, RESET AND START
Vclk clk_s 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clk_s clk 50
Crst_n rst_n 0 50f
Vrst rst_s 0 pwl(0 0 40n 0 41n {vdd})
Rrst rst_s rst_n 50
Vstart start_s 0 pwl(0 0 210n 0 211n {vdd} 310n {vdd} 311n 0)
Rstart start_s cal_start 50
Cclk clk 0 50f
Cstart cal_start 0 50f

* CHIP
xdut vdd 0 rf_p rf_n lo_p lo_n if_i_p if_i_n if_q_p if_q_n iref vtune b3 b2 b1 b0 cal_en trk_a trk_b az latch cmp blaze_rx
xlogic vddd 0 clk rst_n cal_start sc3 sc2 sc1 sc0 cmp b3 b2 b1 b0 cal_en trk_a trk_b az latch done cal_ctrl_cosim

* IF LOAD
Cif_i_p if_i_p 0 0.5p
Cif_i_n if_i_n 0 0.5p
Cif_q_p if_q_p 0 0.5p
Cif_q_n if_q_n 0 0.5p
