dac_monotonic testbench: sink current on both sides of the seven major carries

vvdd vdd 0 {vdd}
iiref vdd iref 2.5u

* code bits, set by alter before each operating point
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k

* the supply as the control block sees it
.csparam supply={vdd}

x1 vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* copy of the pixel sink, drain at 1.0 V
vsink drain 0 1.0
xsink drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2

.options method=gear reltol=1e-5 abstol=1e-13

* starting voltages near the typical operating point, the steering nodes included, spare every op
* its gmin stepping
.nodeset v(iref)=0.84 v(bias)=0.81 v(x1.cascode)=1.72 v(x1.sum)=2.37 v(x1.dump)=2.04
+ v(x1.stack)=0.84 v(x1.copy)=2.35 v(x1.steer_base)=2.16 v(x1.steer_0)=2.0 v(x1.steer_1)=2.0
+ v(x1.steer_2)=2.0 v(x1.steer_3)=2.0 v(x1.steer_4)=2.0 v(x1.steer_5)=2.0 v(x1.steer_6)=2.0

.control
* a binary-weighted dac has seven distinct steps, one per carry: code 2^k - 1 to 2^k
let codes = vector(14)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127
let current = vector(14)
let point = 0
while point < 14
  let code = codes[point]
  let bit = 0
  let weight = 1
  while bit < 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vc$&bit dc = $&level
    let weight = 2 * weight
    let bit = bit + 1
  end
  op
  let current[point] = -1e6 * i(vsink)
  let point = point + 1
end

let lsb_ua = (current[13] - current[0]) / 127
let carry_lsb = vector(7)
let carry = 0
let weight = 1
while carry < 7
  let low = 2 * carry - 1
  if carry = 0
    let low = 0
  end
  let carry_lsb[carry] = (current[low + 1] - current[low]) / lsb_ua
  let step = carry_lsb[carry]
  echo "carry_lsb_$&weight = $&step"
  let weight = 2 * weight
  let carry = carry + 1
end
let step_min_lsb = vecmin(carry_lsb)
let step_max_lsb = vecmax(carry_lsb)
echo "lsb_ua = $&lsb_ua"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
quit
.endc

.end
