comparator threshold, aperture lag, decision delay and release skew under the column's strobe pattern

.csparam supply={vdd}

vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvex vex 0 {vex}

* one strobe every 200 ns
* The clock's flat corners are breakpoints. The one 3 ns ahead of the fall gives every strobe
* the same time steps, and those every 0.5 ns while the latch regenerates hold the step under
* about 0.2 ns: steps near the regeneration time constant (0.3 ns) sent Newton to NaN, and runs
* ended on "timestep too small".
.param first=250n
vclock clock_source 0 pwl(0 {vdd_logic} 3n {vdd_logic} 3.1n 0
+ 3.6n 0 4.1n 0 4.6n 0 5.1n 0 5.6n 0 6.1n 0 6.6n 0 7.1n 0 7.6n 0
+ 8.1n 0 8.6n 0 9.1n 0 9.6n 0 10.1n 0 10.6n 0 11.1n 0 11.6n 0 12.1n 0
+ 13n 0 13.1n {vdd_logic} 200n {vdd_logic}) td={first-3n} r=0
rclock clock_source fsm_clock 200
xbuf_clock logic_clock fsm_clock vdd_logic 0 sg13g2_buf_1
xup_clock vdd vdd_logic 0 logic_clock clock_hv clock_hv_b level_up

* release 100 ns ahead of the first two strobes only, since its edges cost time steps and do
* not reach the comparator
vcharge charge_source 0 pwl(0 0 {first-120n} 0 {first-119.9n} {vdd_logic} {first-100n} {vdd_logic}
+ {first-99.9n} 0 {first+80n} 0 {first+80.1n} {vdd_logic} {first+100n} {vdd_logic} {first+100.1n} 0)
rcharge charge_source fsm_charge 200
xbuf_charge logic_charge fsm_charge vdd_logic 0 sg13g2_buf_1
xup_charge vdd vdd_logic 0 logic_charge charge_hv charge_hv_b level_up

* replica as the load of charge_hv, its sink off so that the anode stays at vex
xreplica vdd 0 vex anode_replica vdd 0 vdd charge_hv vdd hit_replica pixel
cspad_replica anode_replica 0 2p

* anode input
* The sink's output resistance where the anode crosses the tap is 45 kohm at vex 1.0 V and
* 141 kohm at 2.0 V (sink operating points at the calibrated current, typical). Either holds a
* strobe's kick on the anode far longer than a 5 ns decision, so the input is fed through
* 1 Mohm. With 45 kohm the ramps below missed their place by up to 3 ns, since tau is then as
* long as a ramp and the input capacitance is known to 1% only; at typical and vex 1.0 V it
* moved the offset by about -0.25 mV and the lag by under 10 ps.
* The source is pre-emphasized (source = v + tau dv/dt) so that the node follows the wanted
* waveform. tau counts about 50 fF of comparator input beside the 2 pF.
.param rin=1Meg
.param cin=2p
.param tau={rin*(cin+0.05p)}
.param level={0.1963*vex}
.param slope={0.8*vex/100n}
rinp ramp inp {rin}
cinp inp 0 {cin}

* replica-like ramps from strobe lag_first on: a 60 ns recharge to vex, 15 ns held, then the
* replica's slope down through the tap
* A period starts on the held top, so the source sits at vex ahead of the ramps and the level
* below takes vex off. Each step of the pre-emphasis is a 0.1 ns edge centred on its corner,
* which keeps the average right; with edges that started at the corner, inp crept up by
* 0.7 mV a period.
.param lag_first=9
.param rise={tau*vex/60n}
.param fall={tau*slope}
.param edge={0.05n*slope}
.param ramp_start={first+lag_first*200n+1.8n-7.5n-(vex-level)/slope}
vramp ramp hold pwl(0 {vex} 7.45n {vex} 7.55n {vex-edge-fall} 132.45n {edge-fall}
+ 132.55n {edge*vex/(60n*slope)+rise} 192.45n {vex-edge*vex/(60n*slope)+rise} 192.55n {vex} 200n {vex})
+ td={ramp_start} r=0

* search
* The bench tracks the offset of the reading (inp - tap) from the level it set, from 52 ns
* after a strobe, when the tap is back, until clk_n falls again, and works out the aim for the
* next reading. In a window 30 ns after each strobe it takes the aim over and sets the level to
* the aim less that offset, so that the kick left on inp and the error of tau do not add up.
* Each memory settles on its target exponentially, which no time step can upset.
* Strobes 0 and 1 aim 10 mV above and below the tap for the decision delay. Strobes 2 to 8
* search the static threshold in steps of 2.5 mV down to 78 uV, down after "above" and up
* after "below". Ahead of strobe 9 the level drops by the tap level to leave the ramps alone.
* Strobe 9 places the ramp's crossing about 0.7 ns after the strobe, and strobes 10 to 16
* search the crossing time in steps of 0.5 ns down to 15.6 ps.
.param overdrive=10m
.param span=5m
* the reading ends as clk_n starts to fall, 0.1 ns ahead of its mid point, and trails the
* ramp by 0.2 ns
.param aim_lag={1n*slope}
.param shift={lag_first-1}
.param cmemory=1p
vset_gate set_gate 0 pulse(0 1 {first-170n} 1n 1n 19n 200n)
bindex index 0 v=floor((time-first)/200n)
bmove move 0 v=v(index) < -0.5 ? overdrive : v(index) < 0.5 ? -2*overdrive : v(index) < 1.5 ? overdrive
+ : v(index) < lag_first-1.5 ? span*pow(2, 1-v(index))*(1 - 2*u(v(comp) - vdd_logic/2))
+ : v(index) < lag_first+0.5 ? 0 : 1n*slope*pow(2, lag_first-v(index))*(1 - 2*u(v(comp) - vdd_logic/2))
bnext 0 next i=cmemory*(v(set_gate) > 0 ? 0 : 1)*((abs(v(index)-shift) < 0.5 ? aim_lag : v(aim) + v(move)) - v(next))/1n
baim 0 aim i=cmemory*v(set_gate)*(v(next) - v(aim))/2n
.func phase() {time - first - 200n*v(index)}
boffset 0 offset i=cmemory*(phase() > 52n || phase() < 5n && v(clock_hv) > 0.99*vdd ? 1 : 0)
+ *(v(inp) - v(tap) - v(trial) - v(offset))/0.2n

* the level's rate is a function, since as a node feeding bhold it took KLU ten times the
* Newton iterations
.func level_rate() {v(set_gate)*((abs(v(index)-shift) < 0.5 ? vex - level : v(next) - v(offset)) - v(trial))/2n}
btrial 0 trial i=cmemory*level_rate()
cnext next 0 {cmemory}
caim aim 0 {cmemory}
coffset offset 0 {cmemory}
ctrial trial 0 {cmemory}
rnext next 0 1T
raim aim 0 1T
roffset offset 0 1T
rtrial trial 0 1T
bhold hold 0 v=level - vex + v(trial) + tau*level_rate()

xladder vex 0 tap ladder
xcomparator vdd 0 inp tap clock_hv above comparator
xdown_above vdd_logic 0 above above_b level_down
xinv_above comp above_b vdd_logic 0 sg13g2_inv_1

.ic v(above)=0
.tran 1n 3.51u 0 20n

.control
set num_threads=1
run

let period = 200e-9
let first = 250e-9
let strobes = 17
let lag_first = 9
let half = supply/2

* decisions, and inp - tap 0.5 and 2.5 ns ahead of each clk_n edge
let decision = vector(strobes)
let reading = vector(strobes)
let fall_rate = vector(strobes)
let tap_ahead = vector(strobes)
let k = 0
while k < strobes
  let edge = k + 1
  let ts = -1
  meas tran ts when v(clock_hv)=$&half fall=$&edge > /dev/null
  if ts < 0
    echo "Error: strobe $&edge not found"
    quit
  end
  let settled = first + k*period + 30e-9
  let before = ts - 0.5e-9
  let earlier = ts - 2.5e-9
  * meas takes the instants as six-digit text, so the readings use the rounded values
  let before = $&before
  let earlier = $&earlier
  meas tran out_settled find v(above) at=$&settled > /dev/null
  meas tran inp_before find v(inp) at=$&before > /dev/null
  meas tran tap_before find v(tap) at=$&before > /dev/null
  meas tran inp_earlier find v(inp) at=$&earlier > /dev/null
  meas tran tap_earlier find v(tap) at=$&earlier > /dev/null
  if out_settled > 0.9*supply
    let decision[k] = 1
  else
    if out_settled < 0.1*supply
      let decision[k] = 0
    else
      echo "Error: no decision after strobe $&edge"
      quit
    end
  end
  let tap_ahead[k] = tap_before
  let fall_rate[k] = ((inp_earlier - tap_earlier) - (inp_before - tap_before))/(before - earlier)
  let reading[k] = inp_before - tap_before
  if k >= lag_first
    let reading[k] = before + (inp_before - tap_before)/fall_rate[k] - ts
  end
  let k = k + 1
end

* release skew at the first two strobes
let skew = 0
let k = 1
while k < 3
  let ts = -1
  let tc = -1
  meas tran ts when v(clock_hv)=$&half fall=$&k > /dev/null
  meas tran tc when v(charge_hv)=$&half fall=$&k > /dev/null
  if ts < 0 or tc < 0
    echo "Error: release $&k not found"
    quit
  end
  let skew = skew + (ts - tc - 100e-9)/2
  let k = k + 1
end

* decision delay, out starting low
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clock_hv) val=$&half fall=1 targ v(above) val=$&half rise=1 > /dev/null
meas tran delay_fall trig v(clock_hv) val=$&half fall=2 targ v(above) val=$&half fall=1 > /dev/null
if decision[0] = 0 or decision[1] = 1 or delay_rise < 0 or delay_fall < 0
  echo "Error: the delay strobes did not flip the output"
  quit
end

* static threshold between the closest readings below and above
let lower = -1
let upper = 1
let k = 2
while k < lag_first
  if decision[k] = 1
    let upper = min(upper, reading[k])
  else
    let lower = max(lower, reading[k])
  end
  let k = k + 1
end
if lower < -0.5 or upper > 0.5 or upper - lower > 0.2e-3 or upper < lower
  echo "Error: static threshold not bracketed, below $&lower above $&upper"
  quit
end
let offset = (lower + upper)/2

* The decision flips between the latest tap crossing read below and the earliest read above,
* both extrapolated from ahead of the strobe. Taking the static offset, divided by the fall
* rate, out of that instant leaves the lag.
let early = -1
let late = 1
let k = lag_first
while k < strobes
  if decision[k] = 1
    let late = min(late, reading[k])
  else
    let early = max(early, reading[k])
  end
  let k = k + 1
end
if early < -0.5 or late > 0.5 or late - early > 20e-12 or late < early
  echo "Error: crossing time not bracketed, early $&early late $&late"
  quit
end
let rate = mean(fall_rate[lag_first,strobes-1])
let lag = (early + late)/2 - offset/rate

echo "static threshold between $&lower and $&upper V, tap crossing between $&early and $&late s"

let tap_v = mean(tap_ahead)
let comparator_offset_v = offset
let comparator_lag_s = lag
let comparator_delay_s = (delay_rise + delay_fall)/2
let release_skew_s = skew
echo "tap_v = $&tap_v"
echo "comparator_offset_v = $&comparator_offset_v"
echo "comparator_lag_s = $&comparator_lag_s"
echo "comparator_delay_s = $&comparator_delay_s"
echo "release_skew_s = $&release_skew_s"
quit
.endc

.end
