comparator offset spread over sixteen instances under the column's strobe pattern

.csparam supply={vdd}

vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvex vex 0 {vex}

* one strobe every 200 ns for all instances
* the clock's flat corners are breakpoints that keep the steps short while the latches
* regenerate, as in comparator.spice
.param first=250n
vclock clock_source 0 pwl(0 {vdd_logic} 3n {vdd_logic} 3.1n 0
+ 3.6n 0 4.1n 0 4.6n 0 5.1n 0 5.6n 0 6.1n 0 6.6n 0 7.1n 0 7.6n 0
+ 8.1n 0 8.6n 0 9.1n 0 9.6n 0 10.1n 0 10.6n 0 11.1n 0 11.6n 0 12.1n 0
+ 13n 0 13.1n {vdd_logic} 200n {vdd_logic}) td={first-3n} r=0

* search, the same for every instance
* As in comparator.spice, each instance tracks the offset of its reading (inp - tap) from the
* level it set, from 52 ns after a strobe to the next, and works out its aim for the next
* reading, a step down after "above" and up after "below". In a window 30 ns after each strobe
* it takes the aim over and sets the level to the aim less that offset. Strobe 0 reads the tap
* level and strobes 1 to 4 follow in steps of 10 mV down to 1.25 mV, which brackets offsets
* within 20 mV to 1.25 mV.
.param strobes=5
.param span=20m
.param level={0.1963*vex}
.param rin=1Meg
.param cin=2p
.param tau={rin*(cin+0.05p)}
.param cmemory=1p
vset_gate set_gate 0 pulse(0 1 {first-170n} 1n 1n 19n 200n)
bindex index 0 v=floor((time-first)/200n)
bstep step 0 v=v(index) > -0.5 && v(index) < strobes-1.5 ? span*pow(2, -1-v(index)) : 0

* one instance: ladder, comparator loaded by level_down, and its own input network fed through
* 1 Mohm
.func level_rate(next, offset, trial, gate) {gate*(next - offset - trial)/2n}
.subckt instance vdd vdd_logic vex clock_hv index set_gate step inp tap above
xladder vex 0 tap ladder
xcomparator vdd 0 inp tap clock_hv above comparator
xdown_above vdd_logic 0 above above_b level_down
rinp hold inp {rin}
cinp inp 0 {cin}
boffset 0 offset i=cmemory*(time - first - 200n*v(index) > 52n ? 1 : 0)*(v(inp) - v(tap) - v(trial) - v(offset))/0.2n
bnext 0 next i=cmemory*(v(set_gate) > 0 ? 0 : 1)*(v(aim) + v(step)*(1 - 2*u(v(above) - vdd/2)) - v(next))/1n
baim 0 aim i=cmemory*v(set_gate)*(v(next) - v(aim))/2n
btrial 0 trial i=cmemory*level_rate(v(next), v(offset), v(trial), v(set_gate))
cnext next 0 {cmemory}
caim aim 0 {cmemory}
coffset offset 0 {cmemory}
ctrial trial 0 {cmemory}
rnext next 0 1T
raim aim 0 1T
roffset offset 0 1T
rtrial trial 0 1T
bhold hold 0 v=level + v(trial) + tau*level_rate(v(next), v(offset), v(trial), v(set_gate))
.ends

* one kit buffer and four level shifters, each strobing four instances
* Four loads slow the clk_n fall from 0.2 to 0.6 ns. A level shifter for each instance made
* the run about 45% longer; placed after the instances, so that these drew the same mismatch,
* it gave a spread of 2.65 mV against 2.55 mV with four.
rclock clock_source fsm_clock 200
xbuf_clock logic_clock fsm_clock vdd_logic 0 sg13g2_buf_1
xup_clock1 vdd vdd_logic 0 logic_clock clock_hv1 clock_hv_b1 level_up
xup_clock2 vdd vdd_logic 0 logic_clock clock_hv2 clock_hv_b2 level_up
xup_clock3 vdd vdd_logic 0 logic_clock clock_hv3 clock_hv_b3 level_up
xup_clock4 vdd vdd_logic 0 logic_clock clock_hv4 clock_hv_b4 level_up

x1 vdd vdd_logic vex clock_hv1 index set_gate step inp1 tap1 above1 instance
x2 vdd vdd_logic vex clock_hv1 index set_gate step inp2 tap2 above2 instance
x3 vdd vdd_logic vex clock_hv1 index set_gate step inp3 tap3 above3 instance
x4 vdd vdd_logic vex clock_hv1 index set_gate step inp4 tap4 above4 instance
x5 vdd vdd_logic vex clock_hv2 index set_gate step inp5 tap5 above5 instance
x6 vdd vdd_logic vex clock_hv2 index set_gate step inp6 tap6 above6 instance
x7 vdd vdd_logic vex clock_hv2 index set_gate step inp7 tap7 above7 instance
x8 vdd vdd_logic vex clock_hv2 index set_gate step inp8 tap8 above8 instance
x9 vdd vdd_logic vex clock_hv3 index set_gate step inp9 tap9 above9 instance
x10 vdd vdd_logic vex clock_hv3 index set_gate step inp10 tap10 above10 instance
x11 vdd vdd_logic vex clock_hv3 index set_gate step inp11 tap11 above11 instance
x12 vdd vdd_logic vex clock_hv3 index set_gate step inp12 tap12 above12 instance
x13 vdd vdd_logic vex clock_hv4 index set_gate step inp13 tap13 above13 instance
x14 vdd vdd_logic vex clock_hv4 index set_gate step inp14 tap14 above14 instance
x15 vdd vdd_logic vex clock_hv4 index set_gate step inp15 tap15 above15 instance
x16 vdd vdd_logic vex clock_hv4 index set_gate step inp16 tap16 above16 instance

* 1 Tohm from every node to ground: at fast_hot, vex 1.0 V, the sixteen latches' first strobe
* stopped the run with a time step too small (251 ns). With it the sigma at typical, vex 1.0 V,
* moved from 4.2693 to 4.2700 mV.
.options rshunt=1e12
.tran 1n 1.11u 0 20n

.control
set num_threads=1
run

let period = 200e-9
let first = 250e-9
let strobes = 5
let half = supply/2
let samples = 16

* every instance's threshold lies between its closest readings below and above
let offset = vector(samples)
let n = 0
foreach name 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let lower = -1
  let upper = 1
  let k = 0
  while k < strobes
    let before = first + k*period
    let settled = before + 30e-9
    meas tran inp_before find v(inp$name) at=$&before > /dev/null
    meas tran tap_before find v(tap$name) at=$&before > /dev/null
    meas tran out_settled find v(above$name) at=$&settled > /dev/null
    let reading = inp_before - tap_before
    if out_settled > 0.9*supply
      let upper = min(upper, reading)
    else
      if out_settled < 0.1*supply
        let lower = max(lower, reading)
      else
        echo "Error: instance $name made no decision at strobe $&k"
        quit
      end
    end
    let k = k + 1
  end
  if lower < -0.5 or upper > 0.5 or upper - lower > 1.6e-3 or upper < lower
    echo "Error: instance $name not bracketed, below $&lower above $&upper"
    quit
  end
  let offset[n] = (lower + upper)/2
  let n = n + 1
end

let comparator_offset_mean_v = mean(offset)
let spread = offset - comparator_offset_mean_v
let comparator_offset_sigma_v = sqrt(mean(spread*spread)*samples/(samples - 1))
let comparator_mismatch_samples = samples
echo "comparator_offset_sigma_v = $&comparator_offset_sigma_v"
echo "comparator_offset_mean_v = $&comparator_offset_mean_v"
echo "comparator_mismatch_samples = $&comparator_mismatch_samples"
quit
.endc

.end
