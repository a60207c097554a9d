startup: calibration after power-up from zero supplies, rst_n released a wait after the ramp

.include $ROOT/netlist/column.spice
.include $ROOT/benches/spad.spice

.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=10p

* vdd, vdd_logic, vex, the cathodes and iref ramp together from 0 in 20 ns; the run starts from zero
* (uic), with no operating point. rst_n is released wait after the ramp, 1 ns after a rising clock
* edge when wait is a whole number of 20 ns cycles. 3 us is the hold time that the datasheet states.
.param ramp=20n
.param wait=3u
.param release={ramp+wait+11n}
* the search takes 1459 ns in the column testbench; the live anodes, released from vex at done, are
* within 2% of 0 V 145 to 163 ns later, and two lone frames follow
.param first={release+1.75u}
.param frame=150n
.param tstop={first+2*frame}
.csparam ramp_time={ramp}
.csparam release_time={release}
.csparam code_time={release+1.52u}
* the code that the column testbench reaches from the operating point, given by the corner
.csparam op_code={vex > 1.5 ? op_code_high : op_code_low}

* supplies and reference, from zero
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vlogic vdd_logic 0 pwl(0 0 {ramp} {vdd_logic})
vex vex 0 pwl(0 0 {ramp} {vex})
iref vdd iref pwl(0 0 {ramp} 2.5u)
vcathode cathode 0 pwl(0 0 {ramp} {vex})

* clock from the first cycle; rst_n held low by its driver from time zero. The FSM's outputs are
* unknown until the first rising edge, at 10 ns, samples the low rst_n and resets it. The column's
* bridges from the FSM drive their levels from fixed values, not from the ramping vdd_logic, so
* during the 20 ns ramp the FSM's side is ideal; the kit buffers after them follow the supply.
vclk clk_source 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 0 {release-0.2n} 0 {release} {vdd_logic})
rreset reset_source rst_n 200

* frame clear, 3 ns ahead of each lone frame
vclear clear_source 0 pulse(0 {vdd_logic} {first-4n} 0.2n 0.2n 3n {frame})
rclear clear_source clear 200

* live pixels unmasked throughout, the eighth masked
vmask_live mask_live_source 0 0
vmask_dead mask_dead_source 0 {vdd_logic}
rmask0 mask_live_source mask0 200
rmask1 mask_live_source mask1 200
rmask2 mask_live_source mask2 200
rmask3 mask_live_source mask3 200
rmask4 mask_live_source mask4 200
rmask5 mask_live_source mask5 200
rmask6 mask_live_source mask6 200
rmask7 mask_dead_source mask7 200

* one lone frame each for pixels 0 and 1, after done; the others stay dark
vtrig0 trig0 0 pwl(0 0 {first+10n} 0 {first+10.2n} 1 {first+11n} 1 {first+11.2n} 0)
vtrig1 trig1 0 pwl(0 0 {first+frame+10n} 0 {first+frame+10.2n} 1 {first+frame+11n} 1 {first+frame+11.2n} 0)
vtrig2 trig2 0 0
vtrig3 trig3 0 0
vtrig4 trig4 0 0
vtrig5 trig5 0 0
vtrig6 trig6 0 0
vtrig7 trig7 0 0

* FSM inputs on accepted time points, as in the column testbench; the clock copy stops after the
* cycle in which done rises
vclk_landed clk_landed_source 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n {floor((release+1.5u)/20n)})
rclk_landed clk_landed_source clk_landed 200
atap [clk_landed rst_n mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7]
+ [tap_clk tap_rst_n tap_mask0 tap_mask1 tap_mask2 tap_mask3 tap_mask4 tap_mask5 tap_mask6 tap_mask7] tap
aland [tap_clk tap_rst_n tap_mask0 tap_mask1 tap_mask2 tap_mask3 tap_mask4 tap_mask5 tap_mask6 tap_mask7]
+ [land_clk land_rst_n land_mask0 land_mask1 land_mask2 land_mask3 land_mask4 land_mask5 land_mask6 land_mask7] land
.model tap adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
.model land dac_bridge out_low=0 out_high=0 out_undef=0

* spads; the replica's stays dark
xspad0 cathode anode0 trig0 spad
xspad1 cathode anode1 trig1 spad
xspad2 cathode anode2 trig2 spad
xspad3 cathode anode3 trig3 spad
xspad4 cathode anode4 trig4 spad
xspad5 cathode anode5 trig5 spad
xspad6 cathode anode6 trig6 spad
xspad7 cathode anode7 trig7 spad
xspad_replica cathode anode_replica dark spad
vdark dark 0 0

xcolumn vdd vdd_logic 0 vex iref clk rst_n clear
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode_replica
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ done saturated code0 code1 code2 code3 code4 code5 code6 column

* 5 fF on each output stands for the reading logic
chit0 hit0 0 5f
chit1 hit1 0 5f
chit2 hit2 0 5f
chit3 hit3 0 5f
chit4 hit4 0 5f
chit5 hit5 0 5f
chit6 hit6 0 5f
chit7 hit7 0 5f
cdone done 0 5f
csaturated saturated 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

* trapezoidal integration at half the column testbench's largest step: at 0.4 ns the run at
* slow_cold, vex 1.0 V, stopped with a time step too small as the seven live anodes crossed the
* sense trip after done, and with gear two others stopped (doc/failures.rst)
.options method=trap
.save v(rst_n) v(done) v(saturated) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7)
+ v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode_replica)
+ v(xcolumn.xcore.charge_hv) v(xcolumn.xcore.clock_hv) v(iref) v(xcolumn.bias)
.tran 0.1n {tstop} 0 0.2n uic

* calibration, from the release of rst_n; done is read only after the release, since an unknown
* FSM output during the ramp could cross the threshold
.meas tran reset_release when v(rst_n)={vdd_logic/2} rise=1
.meas tran done_rise when v(done)={vdd_logic/2} rise=1 td={release}
.meas tran calibration_ns param='(done_rise-reset_release)*1e9'

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata column_waves.txt v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7)
+ v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode_replica)
+ v(xcolumn.xcore.charge_hv) v(xcolumn.xcore.clock_hv) v(iref) v(xcolumn.bias)

let threshold = 0.6

* the DAC's reference node and the recharge bias line before the release: the last time after the
* ramp at which the reference lies outside 1% of its level at the release, and the bias outside
* 1 mV of its own (code 0, reset)
meas tran iref_release find v(iref) at=$&release_time
meas tran bias_release find v(xcolumn.bias) at=$&release_time
let before = time lt release_time
let reference_out = before * (abs(v(iref) - iref_release) gt 0.01 * iref_release)
let bias_out = before * (abs(v(xcolumn.bias) - bias_release) gt 1e-3)
let reference_settle_ns = (vecmax(time * reference_out) - ramp_time) * 1e9
let bias_settle_ns = (vecmax(time * bias_out) - ramp_time) * 1e9
echo reference_settle_ns = $&reference_settle_ns
echo bias_settle_ns = $&bias_settle_ns

* calibrated code and saturation, read after done, and the code less the one from the operating point
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=$&code_time
  if level > threshold
    let code = code + weight
  end
  let weight = 2 * weight
end
echo code = $&code
let code_offset = code - op_code
echo code_offset = $&code_offset
meas tran level find v(saturated) at=$&code_time
let saturated = level gt threshold
echo saturated = $&saturated

* batch mode would run the .tran line a second time
quit
.endc
.end
