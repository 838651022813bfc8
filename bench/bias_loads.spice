* BIAS
* The calibration outputs are parked at vdd, where the detector and comparator hold them while cal_en is low.
xbias vdd 0 iref 0 vg_lna vg_mix vb_lo vcm_ref vb_cm vdd vdd bias

* RF PORT, DC-BLOCKED 100 OHM
Rrf_p rfb_p 0 50
Rrf_n rfb_n 0 50
Cblock_p rfb_p rf_p 100p
Cblock_n rfb_n rf_n 100p

* COILS
xlg_p rf_p g_p coil l=12n
xlg_n rf_n g_n coil l=12n
xls_p s_p 0 coil l=2.1n
xls_n s_n 0 coil l=2.1n
xld_p vdd tank_p coil l=4n
xld_n vdd tank_n coil l=4n

* LNA WITH DRAIN CURRENT SENSE
Vsense_p tank_p d_p 0
Vsense_n tank_n d_n 0
xlna vdd 0 g_p g_n s_p s_n d_p d_n tank_p tank_n vg_lna vtune b3 b2 b1 b0 lna_core

* MIXER ON ITS OWN SUPPLY, LO OFF
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50
xmix vddm 0 tank_p tank_n lo_p lo_n if_p if_n vg_mix vb_lo vcm_ref vb_cm mixer
