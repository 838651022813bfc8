* cal_ctrl in d_cosim, with kit buffers on every output
.subckt cal_ctrl_cosim vdd vss clk rst_n cal_start sc3 sc2 sc1 sc0 cmp b3 b2 b1 b0 cal_en trk_a trk_b az latch done

* INPUT BRIDGES
Ain [clk rst_n cal_start sc3 sc2 sc1 sc0 cmp] [dclk drst dstart dsc3 dsc2 dsc1 dsc0 dcmp] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* LOGIC
Alogic [dclk drst dstart dsc3 dsc2 dsc1 dsc0 dcmp] [db3 db2 db1 db0 dcal_en dtrk_a dtrk_b daz dlatch ddone] cal_ctrl_vvp
.model cal_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]

* OUTPUT BRIDGES
* The bridges set only the logic levels; the kit buffers give every edge into the analog blocks.
Aout [db3 db2 db1 db0 dcal_en dtrk_a dtrk_b daz dlatch ddone] [ub3 ub2 ub1 ub0 ucal_en utrk_a utrk_b uaz ulatch udone] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* KIT BUFFERS
Xbuf3 b3 ub3 vdd vss sg13g2_buf_2
Xbuf2 b2 ub2 vdd vss sg13g2_buf_2
Xbuf1 b1 ub1 vdd vss sg13g2_buf_2
Xbuf0 b0 ub0 vdd vss sg13g2_buf_2
Xbufen cal_en ucal_en vdd vss sg13g2_buf_2
Xbufta trk_a utrk_a vdd vss sg13g2_buf_2
Xbuftb trk_b utrk_b vdd vss sg13g2_buf_2
Xbufaz az uaz vdd vss sg13g2_buf_2
Xbufla latch ulatch vdd vss sg13g2_buf_2
Xbufdn done udone vdd vss sg13g2_buf_2
.ends cal_ctrl_cosim
