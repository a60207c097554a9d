pixel_match testbench: one live pixel against the replica on the dac bias line

.include $ROOT/benches/spad.spice
.include $ROOT/benches/codes.spice

.param code={calibrated_code}
.param t_release=30n
.param t_trigger=200n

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

* the column's estimated routes: bias from the master diode to the stack, the live anode's strap and
* the replica's route to the comparator, each with the stack's wiring that a lone tile lacks
xwire_bias bias 0 cparasitic C={0.81f + 1.48f}
xwire_anode anode 0 cparasitic C=3.37f
xwire_replica anode_replica 0 cparasitic C={0.26f + 1.84f}

* live pixel
xpixel vdd 0 vex anode anode bias vdd 0 clear hit pixel
xspad vex anode trigger spad
vtrigger trigger 0 pwl(0 0 {t_trigger} 0 {t_trigger + 0.2n} 1 {t_trigger + 1n} 1 {t_trigger + 1.2n} 0)
* level_down input
chit hit 0 2f

* replica
xreplica vdd 0 vex anode_replica vdd bias vdd hold vdd hit_replica pixel
xspad_replica vex anode_replica 0 spad
chit_replica hit_replica 0 2f
xcomparator vdd 0 anode_replica tap vdd decision comparator
xladder vex 0 tap ladder
* level_down input
cdecision decision 0 5f

* The operating point leaves the live pixels' hit latches and the comparator's output latch balanced,
* and they fell either way at the first edge, so a clear pulse and an initial state set them as a
* column leaves them.
vclear clear_source 0 pwl(0 {vdd} 5n {vdd} 5.5n 0)
rclear clear_source clear 1k
.ic v(decision)=0 v(xcomparator.qb)={vdd}

* charge pulse, one cycle ending at release
vcharge charge_source 0 pwl(0 0 {t_release - 20n} 0 {t_release - 19.9n} {vdd_logic}
+ {t_release} {vdd_logic} {t_release + 0.1n} 0)
xdrive charge charge_source vdd_logic 0 sg13g2_buf_1
xup vdd vdd_logic 0 charge hold hold_b level_up
* column wiring on the complementary output
chold_b hold_b 0 0.1p

* seven more live pixels, idle with their anodes armed and their sinks on the bias line, as after
* a calibration. They only load the bias line, so one instance of seven stands for them and they
* share one mismatch draw. Without them the pixel ran 0.2% longer against the replica at vex 2.0 V.
xidle vdd 0 vex anode_idle anode_idle bias vdd 0 clear hit_idle pixel m=7

.save v(anode) v(trigger) v(anode_replica) v(hold) v(bias)
.options method=gear reltol=1e-4

.csparam half={vdd/2}
.csparam level={0.2*vex}
.csparam t_release={t_release}
.csparam t_trigger={t_trigger}

.control
* the run stops once the pixel's anode is through 0.2 vex, since nothing later is read
let armed = t_trigger + 20n
let finish = t_trigger + 130n
stop when time > $&armed when v(anode) < $&level
tran 0.5n $&finish

* dead times
let early = t_release - 10n
meas tran pixel_dead_time trig v(trigger) val=0.5 rise=1 targ v(anode) val=$&level fall=1 td=$&t_trigger
meas tran replica_dead_time trig v(hold) val=$&half fall=1 td=$&early targ v(anode_replica) val=$&level fall=1 td=$&t_release
let pixel_dead_time_ns = pixel_dead_time * 1e9
let replica_dead_time_ns = replica_dead_time * 1e9
let deviation_pct = 100 * (pixel_dead_time - replica_dead_time) / replica_dead_time
echo "pixel_dead_time_ns = $&pixel_dead_time_ns"
echo "replica_dead_time_ns = $&replica_dead_time_ns"
echo "deviation_pct = $&deviation_pct"

* bias line recovery between the two ramps
let before_charge = t_release - 21n
let before_trigger = t_trigger - 1n
meas tran bias_at_charge find v(bias) at=$&before_charge
meas tran bias_at_trigger find v(bias) at=$&before_trigger
let bias_shift_mv = (bias_at_trigger - bias_at_charge) * 1e3
echo "bias_shift_mv = $&bias_shift_mv"
quit
.endc

.end
