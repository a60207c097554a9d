comparator input-referred noise over one decision, estimated from a .noise analysis

.csparam supply={vdd}

vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvex vex 0 {vex}

* The noise that counts is that of the integration phase, in which the saturated input pair
* charges the x nodes from ground until the latch regenerates. In the dc evaluation state the
* latch holds the x nodes at 2.5 V and the pair sits in triode, where the latch's own noise,
* referred through the pair's small gain, gave 2.0 mV at typical. The operating point is
* therefore the tail on with clk_n at 1.2 V and the inputs at the tap level: the pair carries
* the evaluation current into the x nodes, which the reset switches hold near ground as the
* x node capacitance does early in the phase. Only the tail, the input pair and the ladder
* count, since the reset switches stand in for that capacitance and the latch decides on what
* the pair has integrated.
* The window is the integration time T from the clk_n edge until the outputs' common mode
* reaches 0.5 V, about where the latch's NMOS pair turns on, taken from one strobe. The
* input-referred density is weighted by sinc^2(pi f T), the power response of an integration
* over T, from 1/(7 x 200 ns) up: slower noise stays put through a seven-strobe search and
* acts as offset.

* clk_n: 1.2 V for the noise, one fall from vdd for the integration time
vclock_level clock_level 0 {1.2-vdd}
vclock_edge clock_source clock_level pwl(0 {vdd} 20n {vdd} 20.15n 0)
rclock clock_source clock_hv 50 noisy=0

* inputs at the tap level, inp from an ideal source through a noiseless resistance for the
* input referral
xladder vex 0 tap ladder
vinp source 0 dc {0.1963*vex} ac 1
rinp source inp 1 noisy=0
xcomparator vdd 0 inp tap clock_hv above comparator
xdown_above vdd_logic 0 above above_b level_down

* .noise fails under KLU
.options sparse

.control
set num_threads=1

* inp exactly at the tap, from a first operating point
op
let tap_dc = v(tap)
alter vinp dc = $&tap_dc

* integration time
alter vclock_level dc = 0
tran 0.05n 30n
let half = supply/2
let edge = -1
let latch = -1
meas tran edge when v(clock_hv)=$&half fall=1 > /dev/null
meas tran latch when v(xcomparator.outp)=0.5 rise=1 > /dev/null
if edge < 0 or latch < edge
  echo "Error: no integration time"
  quit
end
let integration = latch - edge
set integration = "$&integration"

* noise at the integration operating point, in V^2/Hz
alter vclock_level dc = 1.2 - supply
op
if v(xcomparator.xp) > 0.5 or v(xcomparator.xn) > 0.5
  echo "Error: the x nodes are not held low at the noise operating point"
  quit
end
set sqrnoise
noise v(xcomparator.xp, xcomparator.xn) vinp dec 20 100k 100G 1

* every transistor's channel noise at or above zero, and the ladder's resistors alive
* A device's total has a blank at the end of its name in this ngspice, so the channel term
* (idid) and the spectra stand for it.
let bad = 0
set pmos = .nsg13_hv_pmos_idid
set nmos = .nsg13_hv_nmos_idid
foreach device xm1 xm2 xm3 xm4 xm5 xm12 xm14 xm16 xm17 xm20 xm21 xm22 xm23
  let thermal = inoise_total_n.xcomparator.$device$pmos
  if thermal < 0 or not (thermal >= 0)
    echo "Error: channel noise of $device is $&thermal"
    let bad = 1
  end
end
foreach device xm6 xm7 xm8 xm9 xm10 xm11 xm13 xm15 xm18 xm19 xm24 xm25
  let thermal = inoise_total_n.xcomparator.$device$nmos
  if thermal < 0 or not (thermal >= 0)
    echo "Error: channel noise of $device is $&thermal"
    let bad = 1
  end
end
let thermal = inoise_total_n.xdown_above.xm1$pmos + inoise_total_n.xdown_above.xm2$nmos
if not (thermal >= 0)
  echo "Error: channel noise of level_down is $&thermal"
  let bad = 1
end
setplot previous
set body = .nr1
let ladder = 0
foreach resistor xr1 xr2 xr3 xr4 xr5 xr6 xr7
  let spectrum = onoise_n.xladder.$resistor$body
  if vecmin(spectrum) < 0 or not (mean(spectrum) >= 0)
    echo "Error: noise of $resistor goes below zero"
    let bad = 1
  end
  let ladder = ladder + mean(spectrum)
end
if ladder <= 0
  echo "Error: the ladder's resistors make no noise"
  let bad = 1
end
if bad = 1
  quit
end

* input-referred density of the tail, the pair and the ladder, windowed and integrated
let gain = onoise_spectrum/inoise_spectrum
let density = onoise_n.xcomparator.xm1.nsg13_hv_pmos + onoise_n.xcomparator.xm2.nsg13_hv_pmos
let density = density + onoise_n.xcomparator.xm3.nsg13_hv_pmos
foreach resistor xr1 xr2 xr3 xr4 xr5 xr6 xr7
  let density = density + onoise_n.xladder.$resistor$body
end
let density = density/gain
let x = pi*frequency*$integration
let weight = (sin(x)/x)^2*(frequency gt 1/1.4e-6)
let count = length(frequency)
let step = frequency[1,count-1] - frequency[0,count-2]
let power = density*weight
let variance = mean((power[1,count-1] + power[0,count-2])/2*step)*(count - 1)
let comparator_noise_v = sqrt(variance)
echo "integration time: $integration s"
echo "comparator_noise_v = $&comparator_noise_v"
quit
.endc

.end
