dac model testbench: pixel sink current at every code and its knee

* One transient steps through the codes in Gray order, one bit flip a period, and reads each code at
* the end of its period. An operating point a code costs twice as much, and a .dc sweep of the code
* needs hundreds of Newton iterations a step, because the psp103 devices carry no voltage limiting
* and a code step drives the steering diodes into cutoff. Backward Euler with steps of up to a third
* of the period settles each code to about 0.01 LSB of its operating point.
.param period=160n
.param edge=16n

* supplies
vvdd vdd 0 {vdd}
vvex vex 0 {vex}
iiref vdd iref 2.5u

* Code bits are the Gray sequence in time plus a fixed code from the series sources, which the knee
* sweeps use. The sequence is zero after its end, because a .dc sweep passes its sweep value as time.
* The series sources sit between the B-sources and the resistors, since a B-source stacked on a
* series source stalls the transient.
.func bit(x, w) {floor(x/w + 0.5/w) - 2*floor(x/(2*w) + 0.25/w)}
.func gray(x, w) {abs(bit(x, w) - bit(x, 2*w))}
.func phase(t) {t < 129*period ? floor(t/period) : 0}
.func ramp(t) {min(1, max(0, (t - period*phase(t))/edge))}
.func swept(t, w) {gray(max(0, phase(t) - 1), w) + (gray(phase(t), w) - gray(max(0, phase(t) - 1), w))*ramp(t)*ramp(t)*(3 - 2*ramp(t))}
bc0 c0 0 v={vdd*swept(time, 1)}
bc1 c1 0 v={vdd*swept(time, 2)}
bc2 c2 0 v={vdd*swept(time, 4)}
bc3 c3 0 v={vdd*swept(time, 8)}
bc4 c4 0 v={vdd*swept(time, 16)}
bc5 c5 0 v={vdd*swept(time, 32)}
bc6 c6 0 v={vdd*swept(time, 64)}
vf0 f0 c0 0
vf1 f1 c1 0
vf2 f2 c2 0
vf3 f3 c3 0
vf4 f4 c4 0
vf5 f5 c5 0
vf6 f6 c6 0
rc0 f0 code0 2k
rc1 f1 code1 2k
rc2 f2 code2 2k
rc3 f3 code3 2k
rc4 f4 code4 2k
rc5 f5 code5 2k
rc6 f6 code6 2k

xdac vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* live pixel, anode held
vanode anode 0 {vex/2}
xpixel vdd 0 vex anode anode bias vdd 0 0 hit pixel

* a breakpoint at the end of every period puts a time point on each reading
vmark mark 0 pwl(0 0 {period} 1 {2*period} 0) r=0
rmark mark 0 1k

.csparam excess={vex}
.csparam supply={vdd}
.csparam period={period}

* only the settled end of each period is read, so the truncation error check is left out
.options maxord=1 trtol=1e4 abstol=1e-9 itl1=400
* starting voltages follow the supply, which moves with the corner; the pixel latch gets a state
.nodeset v(iref)={0.84 + 0.27*(3.3 - vdd)} v(xdac.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac.copy)={vdd - 0.95} v(xdac.sum)={vdd - 0.93}
+ v(xdac.dump)={vdd - 1.26} v(bias)={0.81 + 0.23*(3.3 - vdd)}
* the steering nodes too: with one-finger switches every operating point takes gmin stepping without them
.nodeset v(xdac.steer_base)={vdd - 1.14} v(xdac.steer_0)={vdd - 1.3} v(xdac.steer_1)={vdd - 1.3}
+ v(xdac.steer_2)={vdd - 1.3} v(xdac.steer_3)={vdd - 1.3} v(xdac.steer_4)={vdd - 1.3}
+ v(xdac.steer_5)={vdd - 1.3} v(xdac.steer_6)={vdd - 1.3}
.nodeset v(hit)={vdd} v(xpixel.master)={vdd} v(xpixel.master_n)=0 v(xpixel.slave_n)=0 v(xpixel.sense)=0
+ v(xpixel.sense_b)={vdd} v(xpixel.rst_n)={vdd} v(xpixel.hold_n)={vdd} v(xpixel.sink_off)=0

.control
set num_threads=1
save i(vanode) v(bias) v(code0) v(code6)
* results stay in the constants plot, which every later plot can read
let current = vector(128) * 0
let stop = 128 * period
let limit = period / 3
tran 1n $&stop 0 $&limit
wrdata dac_sweep i(vanode) v(bias) v(code0) v(code6)

* code n of the Gray sequence, read at the end of its period
let seen = vector(128) * 0
let n = 0
while n < 128
  let hit = abs(time - (n + 1) * period) lt 1e-12
  let found = mean(hit) * length(hit)
  if found lt 0.5 | found gt 1.5
    echo "Error: no time point at the end of period $&n"
  end
  let code = 0
  let weight = 1
  while weight < 128
    let code = code + weight * abs(floor(n / weight) - 2 * floor(n / (2 * weight)) - floor(n / (2 * weight)) + 2 * floor(n / (4 * weight)))
    let weight = 2 * weight
  end
  let const.current[code] = -mean(hit * i(vanode)) * length(hit) / found
  let seen[code] = seen[code] + 1
  let n = n + 1
end
if vecmin(seen) lt 1 | vecmax(seen) gt 1
  echo "Error: the Gray sequence did not visit every code once"
end
if vecmin(current) le 0
  echo "Error: no sink current at some code"
end

* knee: anode swept at three fixed codes; each .dc opens its own plot, so the loop keeps its state
* in the constants plot
setplot const
let points = 40
let grid = excess / points
let codes = vector(3)
compose codes values 16 64 112
let ratio = vector(3 * (points + 1)) * 0
let j = 0
while const.j < 3
  setplot const
  let code = codes[j]
  let bit = 0
  let weight = 1
  while bit < 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vf$&bit dc = $&level
    let weight = 2 * weight
    let bit = bit + 1
  end
  dc vanode 0 $&const.excess $&const.grid
  if length(i(vanode)) ne const.points + 1
    echo "Error: a knee sweep has the wrong length"
  end
  * at 0 V the sink carries nothing and the hold switch leaks a few pA from vex into the anode
  let shape = i(vanode) / i(vanode)[const.points / 2]
  let shape = shape * (shape gt 0)
  let k = 0
  while k <= const.points
    let const.ratio[const.j * (const.points + 1) + k] = shape[k]
    let k = k + 1
  end
  let const.j = const.j + 1
end

* all figures at the end, where no analysis prints into them
setplot const
let reference = excess / 2
echo "reference_v = $&reference"
let n = 0
while n < 128
  let value = current[n]
  echo "dac_current_a[$&n] = $&value"
  let n = n + 1
end
let j = 0
while j < 3
  let code = codes[j]
  echo "shape_code[$&j] = $&code"
  let j = j + 1
end
let k = 0
while k <= points
  let value = k * grid
  echo "shape_anode_v[$&k] = $&value"
  let value = ratio[k]
  echo "shape_ratio_0[$&k] = $&value"
  let value = ratio[points + 1 + k]
  echo "shape_ratio_1[$&k] = $&value"
  let value = ratio[2 * (points + 1) + k]
  echo "shape_ratio_2[$&k] = $&value"
  let k = k + 1
end
quit
.endc

.end
