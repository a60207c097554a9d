rearm testbench: a pixel slice fired twice, the second time in the next frame just past its dead time

.include $ROOT/netlist/column.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/codes.spice

.param code={calibrated_code}
.param t_first=20n
.param t_second={t_first + 104n}
.param t_clear={t_first + 50n}
.param frame=150n

* supplies
vdd vdd 0 {vdd}
vex vex 0 {vex}
vlogic vdd_logic 0 {vdd_logic}

* dac at the calibrated code
iiref vdd iref 2.5u
vc0 c0 0 {vdd*(floor(code) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc6 c6 0 {vdd*floor(code/64)}
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k
xdac vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac
xwire_bias bias 0 cparasitic C={0.81f + 1.48f}

* idle replica on the bias line, as after a calibration
xreplica vdd 0 vex anode_replica vdd bias vdd 0 clear_hv hit_replica pixel
xspad_replica vex anode_replica 0 spad
xwire_replica anode_replica 0 cparasitic C={0.26f + 1.84f}
chit_replica hit_replica 0 2f

* frame clear through the column's buffer and level shifter
* The operating point leaves the hit latches balanced, so a first clear at time zero sets them.
vclear clear_source 0 pwl(0 {vdd_logic} 5n {vdd_logic} 5.2n 0
+ {t_clear} 0 {t_clear + 0.2n} {vdd_logic} {t_clear + 10n} {vdd_logic} {t_clear + 10.2n} 0)
rclear clear_source clear 200
xbuf_clear logic_clear clear vdd_logic 0 sg13g2_buf_1
xup_clear vdd vdd_logic 0 logic_clear clear_hv clear_hv_b level_up
xwire_clear clear_hv 0 cparasitic C={0.82f + 3.50f}

* two slices farthest from the core, hold released
vhold fsm_hold 0 0
xslice vdd vdd_logic 0 vex bias clear_hv fsm_hold anode hit pixel_slice
+ wire_hold=17.65f wire_hold_n=17.04f wire_hit=16.67f
xinv_load hit_load hit vdd_logic 0 sg13g2_inv_1
xlone vdd vdd_logic 0 vex bias clear_hv fsm_hold anode_lone hit_lone pixel_slice
+ wire_hold=16.14f wire_hold_n=15.53f wire_hit=15.16f
xinv_load_lone hit_load_lone hit_lone vdd_logic 0 sg13g2_inv_1

* two avalanches 104 ns apart on one slice, the clear between them, and a lone one on the other
xspad vex anode trigger spad
vtrigger trigger 0 pwl(0 0 {t_first} 0 {t_first + 0.2n} 1 {t_first + 1n} 1 {t_first + 1.2n} 0
+ {t_second} 0 {t_second + 0.2n} 1 {t_second + 1n} 1 {t_second + 1.2n} 0)
xspad_lone vex anode_lone trigger_lone spad
vtrigger_lone trigger_lone 0 pwl(0 0 {t_first} 0 {t_first + 0.2n} 1 {t_first + 1n} 1 {t_first + 1.2n} 0)

.save v(anode) v(trigger) v(hit) v(trigger_lone) v(anode_lone) v(xlone.xpixel.master) v(xlone.xpixel.sense_n)
+ v(xslice.xpixel.master) v(clear_hv) v(bias)
.options method=gear

.csparam half={vdd/2}
.csparam logic_half={vdd_logic/2}
.csparam level={0.2*vex}
.csparam t_first={t_first}
.csparam t_second={t_second}
.csparam t_clear={t_clear}
.csparam frame={frame}

.control
let finish = t_clear + frame
tran 0.1n $&finish 0 0.8n

* the lone avalanche's dead time, and its flip-flop's master set again after the clear
let cleared = t_clear + 10n
meas tran dead_time trig v(trigger_lone) val=0.5 rise=1 targ v(anode_lone) val=$&level fall=1
meas tran armed trig v(trigger_lone) val=0.5 rise=1 targ v(xlone.xpixel.master) val=$&half rise=1 td=$&cleared
let dead_time_ns = dead_time * 1e9
let armed_ns = armed * 1e9
let armed_margin_ns = dead_time_ns - armed_ns
echo "dead_time_ns = $&dead_time_ns"
echo "armed_ns = $&armed_ns"
echo "armed_margin_ns = $&armed_margin_ns"

* hits read before each clear, and after the first
let read_first = t_clear - 1n
let read_cleared = t_second - 1n
let read_second = t_clear + frame - 1n
meas tran first_v find v(hit) at=$&read_first
meas tran cleared_v find v(hit) at=$&read_cleared
meas tran second_v find v(hit) at=$&read_second
let first_hit = first_v gt logic_half
let hit_after_clear = cleared_v gt logic_half
let second_hit = second_v gt logic_half
echo "first_hit = $&first_hit"
echo "hit_after_clear = $&hit_after_clear"
echo "second_hit = $&second_hit"
quit
.endc

.end
