ramps model testbench: live pixel and replica ramps at three codes

.include $ROOT/benches/spad.spice

* codes 16, 48 and 96 in turn, each in its own segment: the dac settles, the replica is charged for
* one cycle and released, and the pixel fires once the replica has crossed, so that its avalanche
* kick on the bias line stays out of the replica ramp. The waits come from 2.2 pF discharged over
* 0.8 vex by the nominal sink current, 0.333 uA for each of the 28 + code units, with 40 % to spare.
.param settle=150n
.param ramp1={2.2e-12*0.8*vex/(44*0.333e-6)}
.param ramp2={2.2e-12*0.8*vex/(76*0.333e-6)}
.param ramp3={2.2e-12*0.8*vex/(124*0.333e-6)}
.param release1=21n
.param fire1={release1 + 1.4*ramp1 + 10n}
.param end1={fire1 + 1.4*ramp1 + 20n}
.param release2={end1 + settle}
.param fire2={release2 + 1.4*ramp2 + 10n}
.param end2={fire2 + 1.4*ramp2 + 20n}
.param release3={end2 + settle}
.param fire3={release3 + 1.4*ramp3 + 10n}
.param end3={fire3 + 1.4*ramp3 + 20n}

* supplies
vdd vdd 0 {vdd}
vex vex 0 {vex}
vlogic vdd_logic 0 {vdd_logic}

* dac
iiref vdd iref 2.5u
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 pwl(0 {vdd} {end2} {vdd} {end2 + 1n} 0)
vc5 c5 0 pwl(0 0 {end1} 0 {end1 + 1n} {vdd})
vc6 c6 0 pwl(0 0 {end2} 0 {end2 + 1n} {vdd})
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k
xdac vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* the column's estimated routes, as in pixel_match
xwire_bias bias 0 cparasitic C={0.81f + 1.48f}
xwire_anode anode 0 cparasitic C=3.37f
xwire_replica anode_replica 0 cparasitic C={0.26f + 1.84f}

* live pixel
xpixel vdd 0 vex anode anode bias vdd 0 0 hit pixel
xspad vex anode trigger spad
vtrigger trigger 0 pwl(0 0 {fire1} 0 {fire1 + 0.2n} 1 {fire1 + 1n} 1 {fire1 + 1.2n} 0
+ {fire2} 0 {fire2 + 0.2n} 1 {fire2 + 1n} 1 {fire2 + 1.2n} 0 {fire3} 0 {fire3 + 0.2n} 1 {fire3 + 1n} 1
+ {fire3 + 1.2n} 0)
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

* charge pulses, one cycle ending at each release
vcharge charge_source 0 pwl(0 0 {release1 - 20n} 0 {release1 - 19.9n} {vdd_logic} {release1} {vdd_logic}
+ {release1 + 0.1n} 0 {release2 - 20n} 0 {release2 - 19.9n} {vdd_logic} {release2} {vdd_logic}
+ {release2 + 0.1n} 0 {release3 - 20n} 0 {release3 - 19.9n} {vdd_logic} {release3} {vdd_logic}
+ {release3 + 0.1n} 0)
xdrive charge charge_source vdd_logic 0 sg13g2_buf_1
xup vdd vdd_logic 0 charge hold hold_b level_up
* column wiring on the complementary output
chold_b hold_b 0 0.1p

* seven more live pixels, idle with their anodes armed and their sinks on the bias line, as in
* pixel_match: they only load the bias line, so one instance of seven stands for them
xidle vdd 0 vex anode_idle anode_idle bias vdd 0 0 hit_idle pixel m=7

.csparam supply={vdd}
.csparam excess={vex}
.csparam release1={release1}
.csparam release2={release2}
.csparam release3={release3}
.csparam fire1={fire1}
.csparam fire2={fire2}
.csparam fire3={fire3}
.csparam stop={end3}

* The operating point takes more than the default 100 Newton iterations, and the gmin stepping that
* follows costs several times as many. An abstol of 1 nA keeps branch currents near zero, such as
* that of vex, from holding up convergence. The nodesets start the dac near code 16, follow the
* supply, which moves with the corner, and pick a state for the two latches that no input settles.
.options itl1=400 abstol=1e-9
.nodeset v(iref)={0.84 + 0.27*(3.3 - vdd)} v(xdac.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac.copy)={vdd - 0.95} v(xdac.sum)={vdd - 1.0}
+ v(xdac.dump)={vdd - 1.22} v(bias)={0.87 + 0.23*(3.3 - vdd)}
* the steering nodes too: with one-finger switches every operating point takes gmin stepping without them
.nodeset v(xdac.steer_base)={vdd - 1.14} v(xdac.steer_0)={vdd - 1.3} v(xdac.steer_1)={vdd - 1.3}
+ v(xdac.steer_2)={vdd - 1.3} v(xdac.steer_3)={vdd - 1.3} v(xdac.steer_4)={vdd - 0.98}
+ v(xdac.steer_5)={vdd - 1.3} v(xdac.steer_6)={vdd - 1.3}
.nodeset v(xspad.branch)=0 v(xspad.series)=0 v(xspad_replica.branch)=0 v(xspad_replica.series)=0
.nodeset v(hit)=0 v(xpixel.master)={vdd} v(xpixel.master_n)=0 v(xpixel.slave_n)={vdd}
.nodeset v(decision)=0 v(xcomparator.qb)={vdd}

.control
set num_threads=1
save v(anode) v(trigger) v(anode_replica) v(hold) v(bias)
tran 0.5n $&stop 0 5n
wrdata ramps v(anode) v(trigger) v(anode_replica) v(hold) v(bias)

let codes = vector(3)
compose codes values 16 48 96
let releases = vector(3)
compose releases values $&release1 $&release2 $&release3
let fires = vector(3)
compose fires values $&fire1 $&fire2 $&fire3
let pixel_dead = vector(3) * 0
let pixel_peak = vector(3) * 0
let pixel_avalanche = vector(3) * 0
let replica_ramp = vector(3) * 0
let replica_start = vector(3) * 0
let threshold = 0.2 * excess
let middle = supply / 2

let j = 0
while j < 3
  let code = codes[j]
  let release = releases[j]
  let fire = fires[j]
  let probe = release - 5e-9
  let avalanche_end = fire + 5e-9
  let segment_end = fire + (fire - release)

  * replica, released at hold falling through vdd/2
  meas tran released when v(hold)=$&middle fall=1 from=$&probe >> measures.log
  meas tran replica_cross when v(anode_replica)=$&threshold fall=1 from=$&release >> measures.log
  meas tran replica_level find v(anode_replica) at=$&released >> measures.log
  let replica_ramp[j] = replica_cross - released
  let replica_start[j] = replica_level
  if replica_cross gt fire
    echo "Error: the pixel fired before the replica crossed at code $&code"
  end

  * live pixel
  meas tran fired when v(trigger)=0.5 rise=1 from=$&release >> measures.log
  meas tran pixel_cross when v(anode)=$&threshold fall=1 from=$&avalanche_end >> measures.log
  let after = (time gt fire) * (time lt segment_end) * v(anode)
  let peak = vecmax(after)
  let top = after ge peak
  let peak_time = mean(top * time) / mean(top)
  let pixel_dead[j] = pixel_cross - fired
  let pixel_peak[j] = peak
  let pixel_avalanche[j] = peak_time - fired
  if peak_time gt avalanche_end
    echo "Error: no avalanche peak within 5 ns of the trigger at code $&code"
  end
  let j = j + 1
end

let j = 0
while j < 3
  let code = codes[j]
  echo "ramp_code[$&j] = $&code"
  let value = pixel_dead[j]
  echo "pixel_dead_time_s[$&j] = $&value"
  let value = pixel_peak[j]
  echo "pixel_peak_v[$&j] = $&value"
  let value = pixel_avalanche[j]
  echo "pixel_avalanche_s[$&j] = $&value"
  let value = replica_ramp[j]
  echo "replica_ramp_s[$&j] = $&value"
  let value = replica_start[j]
  echo "replica_start_v[$&j] = $&value"
  let j = j + 1
end
quit
.endc

.end
