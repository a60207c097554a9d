shortened column: calibration with the FSM, then one lone pixel

.include $ROOT/netlist/column.spice
.include $ROOT/benches/spad.spice

.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=10p

* the seven other pixel slices are left out: with them present and unmasked, the lone dead time
* moved by 0.16% (typical, vex 1.0 V)
.param release=31.2n
.param trigger=1.675u
.csparam read_at=1.5u
.csparam logic_level={vdd_logic/2}

* supplies and reference
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vex vex 0 {vex}
iref vdd iref 2.5u
vcathode cathode 0 {vex}

* clock, reset released 1 ns after a rising edge
vclk clk_source 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 0 {release - 0.2n} 0 {release} {vdd_logic})
rreset reset_source rst_n 200
vclear clear_source 0 0
rclear clear_source clear 200

* pixel 0 unmasked throughout, as a user leaves it, the absent pixels masked
vmask_live mask_live_source 0 0
vmask_absent mask_absent_source 0 {vdd_logic}
rmask0 mask_live_source mask0 200
rmask1 mask_absent_source mask1 200
rmask2 mask_absent_source mask2 200
rmask3 mask_absent_source mask3 200
rmask4 mask_absent_source mask4 200
rmask5 mask_absent_source mask5 200
rmask6 mask_absent_source mask6 200
rmask7 mask_absent_source mask7 200

* the trigger comes once the released anode has recharged
vtrigger trigger 0 pwl(0 0 {trigger} 0 {trigger + 0.2n} 1 {trigger + 1n} 1 {trigger + 1.2n} 0)
xspad cathode anode trigger spad
xspad_replica cathode anode_replica dark spad
vdark dark 0 0

xcore vdd vdd_logic 0 vex iref clk rst_n clear mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7 anode_replica
+ done saturated code0 code1 code2 code3 code4 code5 code6 bias clear_hv
+ hold0 hold1 hold2 hold3 hold4 hold5 hold6 hold7 column_core
xslice vdd vdd_logic 0 vex bias clear_hv hold0 anode hit pixel_slice wire_hold=17.65f wire_hold_n=17.04f wire_hit=16.67f

* 5 fF on each output stands for the reading logic
chit hit 0 5f
cdone done 0 5f
csaturated saturated 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

.options method=gear
.save v(rst_n) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(trigger) v(anode)
+ v(anode_replica) v(xcore.tap) v(xcore.charge_hv) v(xcore.clock_hv)
* a 0.4 ns largest step, as in the column testbench, keeps every clock edge in the FSM's view
.tran 0.1n {trigger + 120n} 0 0.4n

.meas tran reset_release when v(rst_n)={vdd_logic/2} rise=1
.meas tran done_rise when v(done)={vdd_logic/2} rise=1
.meas tran settled find v(anode) at={trigger - 1n}
.meas tran dead_time trig v(trigger) val=0.5 rise=1 targ v(anode) val={0.2*vex} fall=1 td={trigger}
.meas tran calibration_ns param='(done_rise - reset_release)*1e9'
.meas tran settled_mv param='1000*settled'
.meas tran dead_time_ns param='1e9*dead_time'

.control
set num_threads=1
option numdgt=9
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(trigger) v(anode) v(anode_replica) v(xcore.tap) v(xcore.charge_hv) v(xcore.clock_hv) v(done)

let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=$&read_at
  if level > logic_level
    let code = code + weight
  end
  let weight = 2 * weight
end
echo "code = $&code"
quit
.endc
.end
