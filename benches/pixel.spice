pixel testbench: one live pixel with the bench spad and a master diode
.include $ROOT/benches/spad.spice

.param isink={17u + (vex - 1)*18u}
.param t_release=1120n

* supplies
vdd vdd 0 {vdd}
vex vex 0 {vex}

* recharge current into the master diode
ibias vdd bias {isink}
rout vdd bias 20meg
xmaster bias bias 0 0 sg13_hv_nmos w=8u l=2u ng=2 m=1
* eight more pixels: their sink gates at rest and their wiring
cline bias 0 0.8p
vkick bias bias_pixel 0

* pixel under test
xdut vdd 0 vex anode anode bias_pixel sink_on hold clear hit pixel
xspad vex anode trigger spad
* level_down input
chit hit 0 2f

* controls
* a trigger longer than the avalanche would hold the switch on past the latching current
vtrigger trigger 0 pwl(0 0 100n 0 100.2n 1 101n 1 101.2n 0
+ 500n 0 500.2n 1 501n 1 501.2n 0 820n 0 820.2n 1 821n 1 821.2n 0)
vclear clear_source 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 300n 0 300.5n {vdd} 320n {vdd} 320.5n 0
+ 850n 0 850.5n {vdd} 860n {vdd} 860.5n 0)
rclear clear_source clear 1k
vhold hold_source 0 pwl(0 0 400n 0 400.5n {vdd} 620n {vdd} 620.5n 0
+ 1100n 0 1100.5n {vdd} {t_release - 0.25n} {vdd} {t_release + 0.25n} 0)
* the mask switch compensation was trimmed with this release edge, so a slower driver needs a new trim
rhold hold_source hold 1k
vsink sink_source 0 pwl(0 {vdd} 400n {vdd} 400.5n 0 620n 0 620.5n {vdd})
rsink sink_source sink_on 1k

* sense trip on a second instance, ramped slowly enough to read the static trip
xtrip vdd 0 vex trip_anode trip_anode 0 0 0 0 trip_hit pixel
vtrip trip_anode 0 pwl(0 0 100n 0 1100n 1.5)

.save v(anode) v(trigger) v(hit) v(hold) v(bias) i(vkick) v(trip_anode) v(xtrip.sense_n)
.tran 0.1n 1250n

* sense trip
.meas tran sense_trip_v find v(trip_anode) when v(xtrip.sense_n)={vdd/2} fall=1

* dead time and hit
.meas tran anode_peak_v max v(anode) from=100n to=110n
.meas tran dead_time trig v(trigger) val=0.5 rise=1 targ v(anode) val={0.2*vex} fall=1
.meas tran dead_time_ns param='dead_time*1e9'
.meas tran hit_v find v(hit) at=250n
.meas tran hit_latched param='hit_v > vdd/2 ? 1 : 0'

* kick into the bias line
.meas tran kick integ i(vkick) from=99n to=106n
.meas tran kick_fc param='-kick*1e15'
.meas tran bias_rest find v(bias) at=99n
.meas tran bias_peak max v(bias) from=99n to=130n
.meas tran bias_step_mv param='(bias_peak - bias_rest)*1e3'

* clear, mask, unmask and clear within a dead time
.meas tran cleared_v find v(hit) at=350n
.meas tran hit_after_clear param='cleared_v > vdd/2 ? 1 : 0'
.meas tran anode_masked_v find v(anode) at=490n
.meas tran masked_v find v(hit) at=600n
.meas tran masked_hit param='masked_v > vdd/2 ? 1 : 0'
.meas tran unmasked_v find v(hit) at=810n
.meas tran hit_after_unmask param='unmasked_v > vdd/2 ? 1 : 0'
.meas tran rearmed_v find v(hit) at=845n
.meas tran hit_rearmed param='rearmed_v > vdd/2 ? 1 : 0'
.meas tran dead_cleared_v find v(hit) at=1090n
.meas tran hit_after_dead_clear param='dead_cleared_v > vdd/2 ? 1 : 0'

* replica-style charge and release
.meas tran release_at when v(hold)={vdd/2} fall=1 td={t_release - 5n}
.meas tran anode_before_v find v(anode) at={t_release - 1n}
.meas tran anode_after_v find v(anode) at={t_release + 2n}
.meas tran ramp_early find v(anode) at={t_release + 5n}
.meas tran ramp_late find v(anode) at={t_release + 15n}
* the ramp is extrapolated back to the release edge, so a late turn-off counts as start level error
.meas tran hold_error_pct param='100*(anode_before_v - vex)/vex'
.meas tran start_error_pct param='100*(ramp_early + (ramp_early - ramp_late)*(t_release + 5n - release_at)/10n - vex)/vex'
.meas tran injection_pct param='start_error_pct - hold_error_pct'
.meas tran release_dead_time trig v(hold) val={vdd/2} fall=1 td={t_release - 5n}
+ targ v(anode) val={0.2*vex} fall=1 td={t_release}
.meas tran release_dead_time_ns param='release_dead_time*1e9'

.end
