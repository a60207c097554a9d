pixel_stack testbench: the end live pixel and the one beside the replica against the replica, in the drawn stack

.include $ROOT/benches/spad.spice
.include $ROOT/benches/codes.spice

.param isink={calibrated_current}
.param t_release=25n
.param t_end=190n
.param t_inner=350n
.param t_stop={t_inner + 115n}

* supplies
vdd vdd 0 {vdd}
vex vex 0 {vex}

* bias from a copy of the pixel sink
ibias vdd bias {isink}
xdiode bias bias 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1

* the stack as after a calibration: every live pixel unmasked with its anode armed and its sink on
xstack vdd 0 vex bias clear anode0 anode1 anode2 anode3 anode_replica anode4 anode5 anode6 anode7
+ 0 0 0 0 hold_replica 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 hit_replica pixel_stack
* The operating point leaves the hit latches balanced, and they fell either way at the first step
* (at fast_hot the two pixels read 0.31 percentage points apart at vex 2.0 V), so a clear pulse in the
* first 5 ns sets them as a column's clear leaves them, as in pixel_match.
vclear clear_source 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
rclear clear_source clear 1k

xspad0 vex anode0 trigger0 spad
xspad3 vex anode3 trigger3 spad
xspad_replica vex anode_replica 0 spad

* the replica's anode carries the comparator's input device and its kick-cancel device, as between strobes,
* with the comparator's input wiring (5 fF) and the floorplan's 4 um route to it (0.26 fF)
xinput 0 anode_replica 0 vdd sg13_hv_pmos w=4u l=2u ng=2 m=1
xcancel vdd anode_replica vdd vdd sg13_hv_pmos w=4u l=2u ng=2 m=1
xroute anode_replica 0 cparasitic C={5f + 0.26f}

* one-cycle charge of the replica, driven as the pixel testbench drives hold, since the compensation was trimmed
* with this edge
vcharge charge 0 pwl(0 0 {t_release - 20.25n} 0 {t_release - 19.75n} {vdd} {t_release - 0.25n} {vdd}
+ {t_release + 0.25n} 0)
rcharge charge hold_replica 1k

* avalanches, the inner pixel's once the bias line has settled from the end pixel's
vtrigger0 trigger0 0 pwl(0 0 {t_end} 0 {t_end + 0.2n} 1 {t_end + 1n} 1 {t_end + 1.2n} 0)
vtrigger3 trigger3 0 pwl(0 0 {t_inner} 0 {t_inner + 0.2n} 1 {t_inner + 1n} 1 {t_inner + 1.2n} 0)

.csparam half={vdd/2}
.csparam level={0.2*vex}
.csparam t_release={t_release}
.csparam t_end={t_end}
.csparam t_inner={t_inner}

.save v(anode0) v(anode3) v(anode_replica) v(hold_replica) v(trigger0) v(trigger3) v(bias)
.tran 0.5n {t_stop}

* both pixels are printed under one name, so that one row holds each of them against the replica
.control
run
let early = t_release - 10n
meas tran replica_dead trig v(hold_replica) val=$&half fall=1 td=$&early targ v(anode_replica) val=$&level fall=1 td=$&t_release
meas tran end_dead trig v(trigger0) val=0.5 rise=1 targ v(anode0) val=$&level fall=1 td=$&t_end
meas tran inner_dead trig v(trigger3) val=0.5 rise=1 targ v(anode3) val=$&level fall=1 td=$&t_inner
let replica_dead_time_ns = replica_dead * 1e9
let end_dead_time_ns = end_dead * 1e9
let inner_dead_time_ns = inner_dead * 1e9
let end_deviation_pct = 100 * (end_dead - replica_dead) / replica_dead
let inner_deviation_pct = 100 * (inner_dead - replica_dead) / replica_dead
echo "replica_dead_time_ns = $&replica_dead_time_ns"
echo "end_dead_time_ns = $&end_dead_time_ns"
echo "inner_dead_time_ns = $&inner_dead_time_ns"
echo "end_deviation_pct = $&end_deviation_pct"
echo "inner_deviation_pct = $&inner_deviation_pct"
echo "deviation_pct = $&end_deviation_pct"
echo "deviation_pct = $&inner_deviation_pct"

* the bias line 1 ns before each ramp starts, against its level before the charge
let before_charge = t_release - 21n
let before_end = t_end - 1n
let before_inner = t_inner - 1n
meas tran bias_rest find v(bias) at=$&before_charge
meas tran bias_end find v(bias) at=$&before_end
meas tran bias_inner find v(bias) at=$&before_inner
let bias_shift_end_mv = (bias_end - bias_rest) * 1e3
let bias_shift_inner_mv = (bias_inner - bias_rest) * 1e3
echo "bias_shift_end_mv = $&bias_shift_end_mv"
echo "bias_shift_inner_mv = $&bias_shift_inner_mv"

* batch mode would run the .tran line a second time
quit
.endc

.end
