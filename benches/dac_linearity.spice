dac_linearity testbench: sink current at every code, DNL, INL and steps

vvdd vdd 0 {vdd}
iiref vdd iref 2.5u

* code bits decoded from one swept source, 2 kohm into each code input
vcode code 0 0
bc0 c0 0 v={vdd}*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))
bc1 c1 0 v={vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bc2 c2 0 v={vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bc3 c3 0 v={vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bc4 c4 0 v={vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bc5 c5 0 v={vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bc6 c6 0 v={vdd}*floor((v(code)+0.5)/64)
rc0 c0 code0 2k
rc1 c1 code1 2k
rc2 c2 code2 2k
rc3 c3 code3 2k
rc4 c4 code4 2k
rc5 c5 code5 2k
rc6 c6 code6 2k

x1 vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* copy of the pixel sink, drain at 1.0 V
vsink drain 0 1.0
xsink drain bias 0 0 sg13_hv_nmos w=8u l=2u ng=2

.options method=gear reltol=1e-5 abstol=1e-13
.dc vcode 0 127 1

.control
run
let current = -1e6 * i(vsink)
let count = length(current)
if count < 128
  echo "error: the sweep stopped at $&count codes"
  quit 1
end

* end-point line
let lsb_ua = (current[127] - current[0]) / 127
let steps = current[1,127] - current[0,126]
let step_lsb = steps / lsb_ua
let dnl = step_lsb - 1
let inl = (current - current[0]) / lsb_ua - v(code)
let dnl_worst_lsb = vecmax(abs(dnl))
let inl_worst_lsb = vecmax(abs(inl))
let step_max_lsb = vecmax(step_lsb)
let step_min_lsb = vecmin(step_lsb)
echo "lsb_ua = $&lsb_ua"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "inl_worst_lsb = $&inl_worst_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"

* the whole curve, for the model and the datasheet
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata dac_codes.txt current
quit
.endc

.end
