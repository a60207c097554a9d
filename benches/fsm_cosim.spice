calibration FSM in d_cosim, driving level_up cells through kit buffers


.param target=24

* supplies
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* clock and reset, released 1 ns after a rising clock edge
vclk clk 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n)
vreset rst_n 0 pwl(0 0 51n 0 51.1n {vdd_logic})
vmask mask 0 0

* inputs into the digital domain
ain [clk rst_n comp mask mask mask mask mask mask mask mask]
+ [d_clk d_rst_n d_comp d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0] to_digital
.model to_digital adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p

* the FSM in Icarus
afsm [d_clk d_rst_n d_comp d_mask7 d_mask6 d_mask5 d_mask4 d_mask3 d_mask2 d_mask1 d_mask0]
+ [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_charge d_comp_clk_n
+  d_hold7 d_hold6 d_hold5 d_hold4 d_hold3 d_hold2 d_hold1 d_hold0 d_busy d_done d_saturated] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=10p

* outputs back to analog
aout [d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_charge d_comp_clk_n d_done d_saturated]
+ [code6 code5 code4 code3 code2 code1 code0 charge_logic clock_logic done_logic saturated] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2} t_rise=0.1n t_fall=0.1n

* release and strobe, identical paths
xbuf_charge charge_in charge_logic vdd_logic 0 sg13g2_buf_1
xbuf_clock clock_in clock_logic vdd_logic 0 sg13g2_buf_1
xup_charge vdd vdd_logic 0 charge_in charge charge_b level_up
xup_clock vdd vdd_logic 0 clock_in comp_clk_n comp_clk level_up
* 0.1 pF on each output stands for the replica switch or the comparator clock, their local inverters and wiring
cl_charge charge 0 0.1p
cl_charge_b charge_b 0 0.1p
cl_clock comp_clk_n 0 0.1p
cl_clock_b comp_clk 0 0.1p

* done into a kit buffer
xbuf_done done done_logic vdd_logic 0 sg13g2_buf_1
cl_done done 0 5f

* comparator and replica stand-in, high when the code is above the target
bbelow below_ideal 0 v={vdd/2}*(1+tanh(4*((v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/{vdd_logic}-{target}-0.5)))
rbelow below_ideal below 10k
* stands for the comparator's output latch
cbelow below 0 20f
xdown vdd_logic 0 below comp level_down
* 3 fF stands for the kit buffer input that the bridge replaces
cl_comp comp 0 3f

.save v(rst_n) v(done) v(charge) v(comp_clk_n) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(saturated)
.options method=gear reltol=1e-4
.tran 0.2n 1560n

.meas tran reset_release when v(rst_n)={vdd_logic/2} rise=1
.meas tran done_rise when v(done)={vdd_logic/2} rise=1
.meas tran calibration_ns param='(done_rise-reset_release)*1e9'

.meas tran code_final find par('(v(code6)*64+v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/vdd_logic') at=1555n
.meas tran code param='floor(code_final+0.5)'
.meas tran saturated_final find v(saturated) at=1555n
.meas tran saturated param='saturated_final > vdd_logic/2'

* the first release is on the fourth comparator clock edge, the last on the 64th
.meas tran release_first when v(charge)={vdd/2} fall=1
.meas tran clock_first when v(comp_clk_n)={vdd/2} fall=4
.meas tran release_last when v(charge)={vdd/2} fall=7
.meas tran clock_last when v(comp_clk_n)={vdd/2} fall=64
.meas tran strobe_first when v(comp_clk_n)={vdd/2} fall=9
.meas tran skew_first_ns param='(clock_first-release_first)*1e9'
.meas tran skew_last_ns param='(clock_last-release_last)*1e9'
.meas tran skew_ns param='max(abs(skew_first_ns), abs(skew_last_ns))'
.meas tran release_to_strobe_ns param='(strobe_first-release_first)*1e9'

.end
