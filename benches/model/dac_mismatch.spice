dac_mismatch model testbench: relative sigma of one dac unit from three dac instances

* One transient walks 0, 1, 3, 2, 6, 4, 12 ... 96, 64, one bit flip a period as in the dac
* testbench, and the codes 0, 1, 2, 4 ... 64 are read at the end of their periods. Runs that switched
* two legs in one step, or stepped a third of the period, ended in a NaN at the slow corner with
* mismatch on, so the steps here are shorter and the code edges slower than in the dac testbench.
.param period=160n
.param edge=48n

vvdd vdd 0 {vdd}
vvex vex 0 {vex}

* code bits shared by the three instances: period 2m + 1 holds bit m alone, period 2m holds bits
* m - 1 and m
.func same(a, b) {1 - min(1, abs(a - b))}
.func held(n, k) {(n - 2*floor(n/2))*same(floor(n/2), k) + (1 - n + 2*floor(n/2))*min(1, max(0, n - 1))*(same(floor(n/2), k) + same(floor(n/2) - 1, k))}
.func ramp(t) {min(1, max(0, (t - period*floor(t/period))/edge))}
.func swept(t, k) {held(max(0, floor(t/period) - 1), k) + (held(floor(t/period), k) - held(max(0, floor(t/period) - 1), k))*ramp(t)*ramp(t)*(3 - 2*ramp(t))}
bc0 c0 0 v={vdd*swept(time, 0)}
bc1 c1 0 v={vdd*swept(time, 1)}
bc2 c2 0 v={vdd*swept(time, 2)}
bc3 c3 0 v={vdd*swept(time, 3)}
bc4 c4 0 v={vdd*swept(time, 4)}
bc5 c5 0 v={vdd*swept(time, 5)}
bc6 c6 0 v={vdd*swept(time, 6)}
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k

* three dacs, each with its own reference and a live pixel with its anode held
iiref1 vdd iref1 2.5u
iiref2 vdd iref2 2.5u
iiref3 vdd iref3 2.5u
xdac1 vdd 0 iref1 code0 code1 code2 code3 code4 code5 code6 bias1 dac
xdac2 vdd 0 iref2 code0 code1 code2 code3 code4 code5 code6 bias2 dac
xdac3 vdd 0 iref3 code0 code1 code2 code3 code4 code5 code6 bias3 dac
vanode1 anode1 0 {vex/2}
vanode2 anode2 0 {vex/2}
vanode3 anode3 0 {vex/2}
xpixel1 vdd 0 vex anode1 anode1 bias1 vdd 0 0 hit1 pixel
xpixel2 vdd 0 vex anode2 anode2 bias2 vdd 0 0 hit2 pixel
xpixel3 vdd 0 vex anode3 anode3 bias3 vdd 0 0 hit3 pixel

* a breakpoint at the end of every period puts a time point on each reading
vmark mark 0 pwl(0 0 {period} 1 {2*period} 0) r=0
rmark mark 0 1k

.csparam period={period}

* Gear's second order: with Backward Euler, KLU stalled at a leg's falling edge ("timestep too small")
* at typical, vex 2.0 V, once the switches were one finger each
.options trtol=1e4 abstol=1e-9 itl1=400

* starting voltages follow the supply, which moves with the corner; the pixel latches get a state
.nodeset v(iref1)={0.84 + 0.27*(3.3 - vdd)} v(xdac1.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac1.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac1.copy)={vdd - 0.95} v(xdac1.sum)={vdd - 0.93}
+ v(xdac1.dump)={vdd - 1.26} v(bias1)={0.81 + 0.23*(3.3 - vdd)}
.nodeset v(iref2)={0.84 + 0.27*(3.3 - vdd)} v(xdac2.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac2.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac2.copy)={vdd - 0.95} v(xdac2.sum)={vdd - 0.93}
+ v(xdac2.dump)={vdd - 1.26} v(bias2)={0.81 + 0.23*(3.3 - vdd)}
.nodeset v(iref3)={0.84 + 0.27*(3.3 - vdd)} v(xdac3.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac3.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac3.copy)={vdd - 0.95} v(xdac3.sum)={vdd - 0.93}
+ v(xdac3.dump)={vdd - 1.26} v(bias3)={0.81 + 0.23*(3.3 - vdd)}
.nodeset v(hit1)={vdd} v(xpixel1.master)={vdd} v(xpixel1.master_n)=0 v(xpixel1.slave_n)=0
.nodeset v(hit2)={vdd} v(xpixel2.master)={vdd} v(xpixel2.master_n)=0 v(xpixel2.slave_n)=0
.nodeset v(hit3)={vdd} v(xpixel3.master)={vdd} v(xpixel3.master_n)=0 v(xpixel3.slave_n)=0

.control
set num_threads=1
save i(vanode1) i(vanode2) i(vanode3) v(code0) v(code6)
let stop = 14 * period
let limit = period / 6
tran 1n $&stop 0 $&limit
wrdata dac_mismatch_sweep i(vanode1) i(vanode2) i(vanode3) v(code0) v(code6)

let instances = 3
let legs = 7
let current = vector(instances * 8) * 0
let n = 0
while n < 8
  * code 0 ends period 0, code 2^(n - 1) ends period 2n - 1
  let index = 2 * n - 1
  if n = 0
    let index = 0
  end
  let hit = abs(time - (index + 1) * period) lt 1e-12
  let found = mean(hit) * length(hit)
  if found lt 0.5 | found gt 1.5
    echo "Error: no time point at the end of period $&index"
  end
  let current[n] = -mean(hit * i(vanode1)) * length(hit) / found
  let current[8 + n] = -mean(hit * i(vanode2)) * length(hit) / found
  let current[16 + n] = -mean(hit * i(vanode3)) * length(hit) / found
  let n = n + 1
end

* leg k of instance m: I(2^k) - I(0)
let leg = vector(instances * legs) * 0
let m = 0
while m < instances
  let k = 0
  while k < legs
    let leg[m * legs + k] = current[m * 8 + k + 1] - current[m * 8]
    let k = k + 1
  end
  let m = m + 1
end
if vecmin(leg) le 0
  echo "Error: a leg carries no current"
end

* unit counts from the ratios of neighbouring mean legs, each nominally two
let mean_leg = vector(legs) * 0
let k = 0
while k < legs
  let m = 0
  while m < instances
    let mean_leg[k] = mean_leg[k] + leg[m * legs + k] / instances
    let m = m + 1
  end
  let k = k + 1
end
let units = vector(legs) * 0 + 1
let k = 1
while k < legs
  let units[k] = units[k - 1] * floor(mean_leg[k] / mean_leg[k - 1] + 0.5)
  let k = k + 1
end

* A leg of u units has a relative error of sigma / sqrt(u), so its logarithm is fitted as the sum of
* an instance term (the gain) and a leg term (the systematic step, nonlinearity included), weighted
* by u. The residuals, scaled by sqrt(u), are pooled over all legs and instances with
* (instances - 1)(legs - 1) degrees of freedom.
let logs = ln(leg)
let centred = vector(instances * legs) * 0
let k = 0
while k < legs
  let average = 0
  let m = 0
  while m < instances
    let average = average + logs[m * legs + k] / instances
    let m = m + 1
  end
  let m = 0
  while m < instances
    let centred[m * legs + k] = logs[m * legs + k] - average
    let m = m + 1
  end
  let k = k + 1
end
let total_units = mean(units) * legs
let squares = 0
let m = 0
while m < instances
  let gain = 0
  let k = 0
  while k < legs
    let gain = gain + units[k] * centred[m * legs + k] / total_units
    let k = k + 1
  end
  let k = 0
  while k < legs
    let deviation = centred[m * legs + k] - gain
    let squares = squares + units[k] * deviation * deviation
    let k = k + 1
  end
  let m = m + 1
end
let sigma = sqrt(squares / ((instances - 1) * (legs - 1)))

let k = 0
while k < legs
  let value = units[k]
  echo "dac_leg_units[$&k] = $&value"
  let k = k + 1
end
echo "dac_unit_sigma = $&sigma"
let samples = instances * legs
echo "dac_mismatch_samples = $&samples"
quit
.endc

.end
