dac_linearity testbench: sink current at every code, DNL, INL and steps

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

* starting voltages near the typical operating point spare every op its gmin stepping, which a
* .dc sweep needs at nearly every code. The steering nodes are set too, because with one-finger
* switches every op takes gmin stepping without them.
.nodeset v(iref)=0.84 v(bias)=0.81 v(x1.cascode)=1.72 v(x1.sum)=2.37 v(x1.dump)=2.04
+ v(x1.stack)=0.84 v(x1.copy)=2.35 v(x1.steer_base)=2.16 v(x1.steer_0)=2.0 v(x1.steer_1)=2.0
+ v(x1.steer_2)=2.0 v(x1.steer_3)=2.0 v(x1.steer_4)=2.0 v(x1.steer_5)=2.0 v(x1.steer_6)=2.0

.control
let current = vector(128)
let code = 0
while code < 128
  let bit = 0
  let weight = 1
  while bit < 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vc$&bit dc = $&level
    let weight = 2 * weight
    let bit = bit + 1
  end
  op
  let current[code] = -1e6 * i(vsink)
  let code = code + 1
end
let codes = vector(128)

* end-point line
let lsb_ua = (current[127] - current[0]) / 127
let steps = current[1,127] - current[0,126]
let step_lsb = steps / lsb_ua
let dnl = step_lsb - 1
let inl = (current - current[0]) / lsb_ua - codes
let dnl_worst_lsb = vecmax(abs(dnl))
let inl_worst_lsb = vecmax(abs(inl))
let step_max_lsb = vecmax(step_lsb)
let step_min_lsb = vecmin(step_lsb)
echo "lsb_ua = $&lsb_ua"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "inl_worst_lsb = $&inl_worst_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"

quit
.endc

.end
