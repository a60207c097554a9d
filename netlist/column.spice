* thorn-quench column: eight pixel slices on the calibration core
* The route loads (wire_* parameters and xwire_* instances) are typed in from the table that
* scripts/floorplan_routes.py prints for the column's floorplan (doc/pixel_layout.rst, section
* "Column floorplan"); the second term of a sum is the stack's own wiring that a lone tile lacks.

.subckt column vdd vdd_logic vss vex iref clk rst_n clear
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode_replica
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ done saturated code0 code1 code2 code3 code4 code5 code6
xcore vdd vdd_logic vss vex iref clk rst_n clear mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 anode_replica
+ done saturated code0 code1 code2 code3 code4 code5 code6 bias clear_hv fsm_hold0 fsm_hold1 fsm_hold2 fsm_hold3 fsm_hold4 fsm_hold5 fsm_hold6 fsm_hold7 column_core
* hold, hold_n and hit routes over the stack to each slice's level shifters, longest for slice 0
xslice0 vdd vdd_logic vss vex bias clear_hv fsm_hold0 anode0 hit0 pixel_slice wire_hold=17.65f wire_hold_n=17.04f wire_hit=16.67f
xslice1 vdd vdd_logic vss vex bias clear_hv fsm_hold1 anode1 hit1 pixel_slice wire_hold=16.14f wire_hold_n=15.53f wire_hit=15.16f
xslice2 vdd vdd_logic vss vex bias clear_hv fsm_hold2 anode2 hit2 pixel_slice wire_hold=14.64f wire_hold_n=14.02f wire_hit=13.65f
xslice3 vdd vdd_logic vss vex bias clear_hv fsm_hold3 anode3 hit3 pixel_slice wire_hold=13.13f wire_hold_n=12.52f wire_hit=12.15f
xslice4 vdd vdd_logic vss vex bias clear_hv fsm_hold4 anode4 hit4 pixel_slice wire_hold=12.46f wire_hold_n=11.85f wire_hit=11.48f
xslice5 vdd vdd_logic vss vex bias clear_hv fsm_hold5 anode5 hit5 pixel_slice wire_hold=10.96f wire_hold_n=10.35f wire_hit=9.97f
xslice6 vdd vdd_logic vss vex bias clear_hv fsm_hold6 anode6 hit6 pixel_slice wire_hold=9.45f wire_hold_n=8.84f wire_hit=8.47f
xslice7 vdd vdd_logic vss vex bias clear_hv fsm_hold7 anode7 hit7 pixel_slice wire_hold=6.07f wire_hold_n=5.46f wire_hit=5.09f
.ends column

* one pixel with its hold interface and its hit back down to 1.2 V
.subckt pixel_slice vdd vdd_logic vss vex bias clear_hv fsm_hold anode hit wire_hold=6.07f wire_hold_n=5.46f wire_hit=5.09f
xbuf_hold logic_hold fsm_hold vdd_logic vss sg13g2_buf_1
xup_hold vdd vdd_logic vss logic_hold hold_hv hold_hv_b level_up

* the sink follows hold, so no live sink conducts while a search holds the anodes at vex
* a live pixel carries a dummy of the comparator input on its anode
xpixel vdd vss vex anode anode bias hold_hv_b hold_hv clear_hv hit_hv pixel

xdown_hit vdd_logic vss hit_hv hit_b level_down
xinv_hit hit hit_b vdd_logic vss sg13g2_inv_1

* routes to the tile's top edge, and the stack's anode strap and hold wiring that a lone tile lacks
xwire_hold hold_hv vss cparasitic C={wire_hold + 1.43f}
xwire_hold_n hold_hv_b vss cparasitic C={wire_hold_n}
xwire_hit hit_hv vss cparasitic C={wire_hit}
xwire_anode anode vss cparasitic C=3.37f
.ends pixel_slice

* calibration FSM, DAC, replica, comparator and ladder, with the column's level shifters
.subckt column_core vdd vdd_logic vss vex iref clk rst_n clear
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 anode_replica
+ done saturated code0 code1 code2 code3 code4 code5 code6 bias clear_hv
+ fsm_hold0 fsm_hold1 fsm_hold2 fsm_hold3 fsm_hold4 fsm_hold5 fsm_hold6 fsm_hold7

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
xbuf_done done fsm_done vdd_logic vss sg13g2_buf_1
xbuf_saturated saturated fsm_saturated vdd_logic vss sg13g2_buf_1

* column inputs into kit buffers
xbuf_clear logic_clear clear vdd_logic vss sg13g2_buf_1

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

* recharge current
xdac vdd vss iref code_hv0 code_hv1 code_hv2 code_hv3 code_hv4 code_hv5 code_hv6 bias dac

* replica: sink always on, the comparator input is its anode load
* its latch shares the stack's clear rail and stays clear, because charge holds it clear on every rising anode edge
xreplica vdd vss vex anode_replica vdd bias vdd charge_hv clear_hv hit_replica pixel

* decision
xladder vex vss tap ladder
xcomparator vdd vss anode_replica tap clock_hv above comparator
xdown_above vdd_logic vss above above_b level_down
xinv_above comp above_b vdd_logic vss sg13g2_inv_1

* estimated routes between the blocks, and the stack's own wiring that nine lone tiles lack
xwire_bias bias vss cparasitic C={0.81f + 1.48f}
xwire_replica anode_replica vss cparasitic C={0.26f + 1.84f}
xwire_tap tap vss cparasitic C=0.75f
xwire_release charge_hv vss cparasitic C={2.43f + 1.43f}
xwire_strobe clock_hv vss cparasitic C=0.22f
xwire_clear clear_hv vss cparasitic C={0.82f + 3.50f}
xwire_code0 code_hv0 vss cparasitic C=5.17f
xwire_code1 code_hv1 vss cparasitic C=3.98f
xwire_code2 code_hv2 vss cparasitic C=2.80f
xwire_code3 code_hv3 vss cparasitic C=1.61f
xwire_code4 code_hv4 vss cparasitic C=2.19f
xwire_code5 code_hv5 vss cparasitic C=3.37f
xwire_code6 code_hv6 vss cparasitic C=4.56f
xwire_above above vss cparasitic C=0.22f
xwire_comp comp vss cparasitic C=9.72f
.ends column_core
