* thorn-quench column: eight pixels, replica, DAC, comparator, ladder, interface and calibration FSM

.subckt column vdd vdd_logic vss vex iref clk rst_n clear
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode_replica
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ done saturated code0 code1 code2 code3 code4 code5 code6

* calibration FSM
ain [clk rst_n comp mask7 mask6 mask5 mask4 mask3 mask2 mask1 mask0]
+ [d_clk d_rst_n d_comp d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0] to_digital
afsm [d_clk d_rst_n d_comp d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_charge d_comp_clk_n
+  d_hold7 d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0 d_busy d_done d_saturated] fsm
aout [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_charge d_comp_clk_n
+  d_hold7 d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0 d_done d_saturated]
+ [fsm_code6 fsm_code5 fsm_code4 fsm_code3 fsm_code2 fsm_code1 fsm_code0 fsm_charge fsm_clock
+  fsm_hold7 fsm_hold6 fsm_hold5 fsm_hold4 fsm_hold3 fsm_hold2 fsm_hold1 fsm_hold0 fsm_done fsm_saturated] to_analog

* bridge delays are set because XSPICE defaults to 1 ns
.model to_digital adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=0.1n t_fall=0.1n

* fsm outputs into kit buffers
xbuf_code0 code0 fsm_code0 vdd_logic vss sg13g2_buf_1
xbuf_code1 code1 fsm_code1 vdd_logic vss sg13g2_buf_1
xbuf_code2 code2 fsm_code2 vdd_logic vss sg13g2_buf_1
xbuf_code3 code3 fsm_code3 vdd_logic vss sg13g2_buf_1
xbuf_code4 code4 fsm_code4 vdd_logic vss sg13g2_buf_1
xbuf_code5 code5 fsm_code5 vdd_logic vss sg13g2_buf_1
xbuf_code6 code6 fsm_code6 vdd_logic vss sg13g2_buf_1
xbuf_charge logic_charge fsm_charge vdd_logic vss sg13g2_buf_1
xbuf_clock logic_clock fsm_clock vdd_logic vss sg13g2_buf_1
xbuf_hold0 logic_hold0 fsm_hold0 vdd_logic vss sg13g2_buf_1
xbuf_hold1 logic_hold1 fsm_hold1 vdd_logic vss sg13g2_buf_1
xbuf_hold2 logic_hold2 fsm_hold2 vdd_logic vss sg13g2_buf_1
xbuf_hold3 logic_hold3 fsm_hold3 vdd_logic vss sg13g2_buf_1
xbuf_hold4 logic_hold4 fsm_hold4 vdd_logic vss sg13g2_buf_1
xbuf_hold5 logic_hold5 fsm_hold5 vdd_logic vss sg13g2_buf_1
xbuf_hold6 logic_hold6 fsm_hold6 vdd_logic vss sg13g2_buf_1
xbuf_hold7 logic_hold7 fsm_hold7 vdd_logic vss sg13g2_buf_1
xbuf_done done fsm_done vdd_logic vss sg13g2_buf_1
xbuf_saturated saturated fsm_saturated vdd_logic vss sg13g2_buf_1

* column inputs into kit buffers
xbuf_clear logic_clear clear vdd_logic vss sg13g2_buf_1
xbuf_mask0 logic_mask0 mask0 vdd_logic vss sg13g2_buf_1
xbuf_mask1 logic_mask1 mask1 vdd_logic vss sg13g2_buf_1
xbuf_mask2 logic_mask2 mask2 vdd_logic vss sg13g2_buf_1
xbuf_mask3 logic_mask3 mask3 vdd_logic vss sg13g2_buf_1
xbuf_mask4 logic_mask4 mask4 vdd_logic vss sg13g2_buf_1
xbuf_mask5 logic_mask5 mask5 vdd_logic vss sg13g2_buf_1
xbuf_mask6 logic_mask6 mask6 vdd_logic vss sg13g2_buf_1
xbuf_mask7 logic_mask7 mask7 vdd_logic vss sg13g2_buf_1

* up to 3.3 V
xup_code0 vdd vdd_logic vss code0 code_hv0 code_hv_b0 level_up
xup_code1 vdd vdd_logic vss code1 code_hv1 code_hv_b1 level_up
xup_code2 vdd vdd_logic vss code2 code_hv2 code_hv_b2 level_up
xup_code3 vdd vdd_logic vss code3 code_hv3 code_hv_b3 level_up
xup_code4 vdd vdd_logic vss code4 code_hv4 code_hv_b4 level_up
xup_code5 vdd vdd_logic vss code5 code_hv5 code_hv_b5 level_up
xup_code6 vdd vdd_logic vss code6 code_hv6 code_hv_b6 level_up
xup_charge vdd vdd_logic vss logic_charge charge_hv charge_hv_b level_up
xup_clock vdd vdd_logic vss logic_clock clock_hv clock_hv_b level_up
xup_clear vdd vdd_logic vss logic_clear clear_hv clear_hv_b level_up
xup_hold0 vdd vdd_logic vss logic_hold0 hold_hv0 hold_hv_b0 level_up
xup_hold1 vdd vdd_logic vss logic_hold1 hold_hv1 hold_hv_b1 level_up
xup_hold2 vdd vdd_logic vss logic_hold2 hold_hv2 hold_hv_b2 level_up
xup_hold3 vdd vdd_logic vss logic_hold3 hold_hv3 hold_hv_b3 level_up
xup_hold4 vdd vdd_logic vss logic_hold4 hold_hv4 hold_hv_b4 level_up
xup_hold5 vdd vdd_logic vss logic_hold5 hold_hv5 hold_hv_b5 level_up
xup_hold6 vdd vdd_logic vss logic_hold6 hold_hv6 hold_hv_b6 level_up
xup_hold7 vdd vdd_logic vss logic_hold7 hold_hv7 hold_hv_b7 level_up
xup_mask0 vdd vdd_logic vss logic_mask0 mask_hv0 sink_on0 level_up
xup_mask1 vdd vdd_logic vss logic_mask1 mask_hv1 sink_on1 level_up
xup_mask2 vdd vdd_logic vss logic_mask2 mask_hv2 sink_on2 level_up
xup_mask3 vdd vdd_logic vss logic_mask3 mask_hv3 sink_on3 level_up
xup_mask4 vdd vdd_logic vss logic_mask4 mask_hv4 sink_on4 level_up
xup_mask5 vdd vdd_logic vss logic_mask5 mask_hv5 sink_on5 level_up
xup_mask6 vdd vdd_logic vss logic_mask6 mask_hv6 sink_on6 level_up
xup_mask7 vdd vdd_logic vss logic_mask7 mask_hv7 sink_on7 level_up

* recharge current
xdac vdd vss iref code_hv0 code_hv1 code_hv2 code_hv3 code_hv4 code_hv5 code_hv6 bias dac

* live pixels carry a dummy of the comparator input on their anodes
xpixel0 vdd vss vex anode0 anode0 bias sink_on0 hold_hv0 clear_hv hit_hv0 pixel
xpixel1 vdd vss vex anode1 anode1 bias sink_on1 hold_hv1 clear_hv hit_hv1 pixel
xpixel2 vdd vss vex anode2 anode2 bias sink_on2 hold_hv2 clear_hv hit_hv2 pixel
xpixel3 vdd vss vex anode3 anode3 bias sink_on3 hold_hv3 clear_hv hit_hv3 pixel
xpixel4 vdd vss vex anode4 anode4 bias sink_on4 hold_hv4 clear_hv hit_hv4 pixel
xpixel5 vdd vss vex anode5 anode5 bias sink_on5 hold_hv5 clear_hv hit_hv5 pixel
xpixel6 vdd vss vex anode6 anode6 bias sink_on6 hold_hv6 clear_hv hit_hv6 pixel
xpixel7 vdd vss vex anode7 anode7 bias sink_on7 hold_hv7 clear_hv hit_hv7 pixel

* replica: sink always on, latch held clear, the comparator input is its anode load
xreplica vdd vss vex anode_replica vdd bias vdd charge_hv vdd hit_replica pixel

* decision
xladder vex vss tap ladder
xcomparator vdd vss anode_replica tap clock_hv above comparator
xdown_above vdd_logic vss above above_b level_down
xinv_above comp above_b vdd_logic vss sg13g2_inv_1

* hits back down to 1.2 V
xdown_hit0 vdd_logic vss hit_hv0 hit_b0 level_down
xdown_hit1 vdd_logic vss hit_hv1 hit_b1 level_down
xdown_hit2 vdd_logic vss hit_hv2 hit_b2 level_down
xdown_hit3 vdd_logic vss hit_hv3 hit_b3 level_down
xdown_hit4 vdd_logic vss hit_hv4 hit_b4 level_down
xdown_hit5 vdd_logic vss hit_hv5 hit_b5 level_down
xdown_hit6 vdd_logic vss hit_hv6 hit_b6 level_down
xdown_hit7 vdd_logic vss hit_hv7 hit_b7 level_down
xinv_hit0 hit0 hit_b0 vdd_logic vss sg13g2_inv_1
xinv_hit1 hit1 hit_b1 vdd_logic vss sg13g2_inv_1
xinv_hit2 hit2 hit_b2 vdd_logic vss sg13g2_inv_1
xinv_hit3 hit3 hit_b3 vdd_logic vss sg13g2_inv_1
xinv_hit4 hit4 hit_b4 vdd_logic vss sg13g2_inv_1
xinv_hit5 hit5 hit_b5 vdd_logic vss sg13g2_inv_1
xinv_hit6 hit6 hit_b6 vdd_logic vss sg13g2_inv_1
xinv_hit7 hit7 hit_b7 vdd_logic vss sg13g2_inv_1

.ends column
