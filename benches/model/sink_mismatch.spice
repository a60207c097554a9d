sink_mismatch model testbench: relative sigma of one pixel sink current at two codes

vvdd vdd 0 {vdd}
vvex vex 0 {vex}

* dac, code bits set by alter before each operating point
iiref vdd iref 2.5u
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
xdac vdd 0 iref code0 code1 code2 code3 code4 code5 code6 bias dac

* 32 live pixels on the bias line with their anodes held; clear stays high, so that no hit latch is
* left for the operating point to settle, and the sinks do not see it
vanode1 anode1 0 {vex/2}
vanode2 anode2 0 {vex/2}
vanode3 anode3 0 {vex/2}
vanode4 anode4 0 {vex/2}
vanode5 anode5 0 {vex/2}
vanode6 anode6 0 {vex/2}
vanode7 anode7 0 {vex/2}
vanode8 anode8 0 {vex/2}
vanode9 anode9 0 {vex/2}
vanode10 anode10 0 {vex/2}
vanode11 anode11 0 {vex/2}
vanode12 anode12 0 {vex/2}
vanode13 anode13 0 {vex/2}
vanode14 anode14 0 {vex/2}
vanode15 anode15 0 {vex/2}
vanode16 anode16 0 {vex/2}
vanode17 anode17 0 {vex/2}
vanode18 anode18 0 {vex/2}
vanode19 anode19 0 {vex/2}
vanode20 anode20 0 {vex/2}
vanode21 anode21 0 {vex/2}
vanode22 anode22 0 {vex/2}
vanode23 anode23 0 {vex/2}
vanode24 anode24 0 {vex/2}
vanode25 anode25 0 {vex/2}
vanode26 anode26 0 {vex/2}
vanode27 anode27 0 {vex/2}
vanode28 anode28 0 {vex/2}
vanode29 anode29 0 {vex/2}
vanode30 anode30 0 {vex/2}
vanode31 anode31 0 {vex/2}
vanode32 anode32 0 {vex/2}
xpixel1 vdd 0 vex anode1 anode1 bias vdd 0 vdd hit1 pixel
xpixel2 vdd 0 vex anode2 anode2 bias vdd 0 vdd hit2 pixel
xpixel3 vdd 0 vex anode3 anode3 bias vdd 0 vdd hit3 pixel
xpixel4 vdd 0 vex anode4 anode4 bias vdd 0 vdd hit4 pixel
xpixel5 vdd 0 vex anode5 anode5 bias vdd 0 vdd hit5 pixel
xpixel6 vdd 0 vex anode6 anode6 bias vdd 0 vdd hit6 pixel
xpixel7 vdd 0 vex anode7 anode7 bias vdd 0 vdd hit7 pixel
xpixel8 vdd 0 vex anode8 anode8 bias vdd 0 vdd hit8 pixel
xpixel9 vdd 0 vex anode9 anode9 bias vdd 0 vdd hit9 pixel
xpixel10 vdd 0 vex anode10 anode10 bias vdd 0 vdd hit10 pixel
xpixel11 vdd 0 vex anode11 anode11 bias vdd 0 vdd hit11 pixel
xpixel12 vdd 0 vex anode12 anode12 bias vdd 0 vdd hit12 pixel
xpixel13 vdd 0 vex anode13 anode13 bias vdd 0 vdd hit13 pixel
xpixel14 vdd 0 vex anode14 anode14 bias vdd 0 vdd hit14 pixel
xpixel15 vdd 0 vex anode15 anode15 bias vdd 0 vdd hit15 pixel
xpixel16 vdd 0 vex anode16 anode16 bias vdd 0 vdd hit16 pixel
xpixel17 vdd 0 vex anode17 anode17 bias vdd 0 vdd hit17 pixel
xpixel18 vdd 0 vex anode18 anode18 bias vdd 0 vdd hit18 pixel
xpixel19 vdd 0 vex anode19 anode19 bias vdd 0 vdd hit19 pixel
xpixel20 vdd 0 vex anode20 anode20 bias vdd 0 vdd hit20 pixel
xpixel21 vdd 0 vex anode21 anode21 bias vdd 0 vdd hit21 pixel
xpixel22 vdd 0 vex anode22 anode22 bias vdd 0 vdd hit22 pixel
xpixel23 vdd 0 vex anode23 anode23 bias vdd 0 vdd hit23 pixel
xpixel24 vdd 0 vex anode24 anode24 bias vdd 0 vdd hit24 pixel
xpixel25 vdd 0 vex anode25 anode25 bias vdd 0 vdd hit25 pixel
xpixel26 vdd 0 vex anode26 anode26 bias vdd 0 vdd hit26 pixel
xpixel27 vdd 0 vex anode27 anode27 bias vdd 0 vdd hit27 pixel
xpixel28 vdd 0 vex anode28 anode28 bias vdd 0 vdd hit28 pixel
xpixel29 vdd 0 vex anode29 anode29 bias vdd 0 vdd hit29 pixel
xpixel30 vdd 0 vex anode30 anode30 bias vdd 0 vdd hit30 pixel
xpixel31 vdd 0 vex anode31 anode31 bias vdd 0 vdd hit31 pixel
xpixel32 vdd 0 vex anode32 anode32 bias vdd 0 vdd hit32 pixel

.csparam supply={vdd}

* starting voltages follow the supply, which moves with the corner
.options abstol=1e-9 itl1=400
.nodeset v(iref)={0.84 + 0.27*(3.3 - vdd)} v(xdac.stack)={0.84 + 0.27*(3.3 - vdd)}
+ v(xdac.cascode)={1.72 + 0.57*(3.3 - vdd)} v(xdac.copy)={vdd - 0.95} v(xdac.sum)={vdd - 1.1}
+ v(xdac.dump)={vdd - 1.1} v(bias)={0.96 + 0.23*(3.3 - vdd)}
* the steering nodes too: with one-finger switches every operating point takes gmin stepping without them
.nodeset v(xdac.steer_base)={vdd - 1.14} v(xdac.steer_0)={vdd - 1.3} v(xdac.steer_1)={vdd - 1.3}
+ v(xdac.steer_2)={vdd - 1.3} v(xdac.steer_3)={vdd - 1.3} v(xdac.steer_4)={vdd - 1.3}
+ v(xdac.steer_5)={vdd - 0.98} v(xdac.steer_6)={vdd - 1.3}

.control
set num_threads=1
* every op opens its own plot, so the results and the loop stay in the constants plot
let pixels = 32
let codes = vector(2)
compose codes values 32 96
let current = vector(2 * 32) * 0
let j = 0
while const.j < 2
  setplot const
  let code = codes[j]
  let bit = 0
  let weight = 1
  while bit < 7
    let level = supply * (floor(code / weight) - 2 * floor(code / (2 * weight)))
    alter vc$&bit dc = $&level
    let weight = 2 * weight
    let bit = bit + 1
  end
  op
  let const.current[32 * const.j + 0] = -i(vanode1)
  let const.current[32 * const.j + 1] = -i(vanode2)
  let const.current[32 * const.j + 2] = -i(vanode3)
  let const.current[32 * const.j + 3] = -i(vanode4)
  let const.current[32 * const.j + 4] = -i(vanode5)
  let const.current[32 * const.j + 5] = -i(vanode6)
  let const.current[32 * const.j + 6] = -i(vanode7)
  let const.current[32 * const.j + 7] = -i(vanode8)
  let const.current[32 * const.j + 8] = -i(vanode9)
  let const.current[32 * const.j + 9] = -i(vanode10)
  let const.current[32 * const.j + 10] = -i(vanode11)
  let const.current[32 * const.j + 11] = -i(vanode12)
  let const.current[32 * const.j + 12] = -i(vanode13)
  let const.current[32 * const.j + 13] = -i(vanode14)
  let const.current[32 * const.j + 14] = -i(vanode15)
  let const.current[32 * const.j + 15] = -i(vanode16)
  let const.current[32 * const.j + 16] = -i(vanode17)
  let const.current[32 * const.j + 17] = -i(vanode18)
  let const.current[32 * const.j + 18] = -i(vanode19)
  let const.current[32 * const.j + 19] = -i(vanode20)
  let const.current[32 * const.j + 20] = -i(vanode21)
  let const.current[32 * const.j + 21] = -i(vanode22)
  let const.current[32 * const.j + 22] = -i(vanode23)
  let const.current[32 * const.j + 23] = -i(vanode24)
  let const.current[32 * const.j + 24] = -i(vanode25)
  let const.current[32 * const.j + 25] = -i(vanode26)
  let const.current[32 * const.j + 26] = -i(vanode27)
  let const.current[32 * const.j + 27] = -i(vanode28)
  let const.current[32 * const.j + 28] = -i(vanode29)
  let const.current[32 * const.j + 29] = -i(vanode30)
  let const.current[32 * const.j + 30] = -i(vanode31)
  let const.current[32 * const.j + 31] = -i(vanode32)
  let const.j = const.j + 1
end
setplot const

* sample sigma over the pixels, relative to their mean
let j = 0
while j < 2
  let code = codes[j]
  let sum = 0
  let k = 0
  while k < pixels
    let sum = sum + current[32 * j + k]
    let k = k + 1
  end
  let average = sum / pixels
  let squares = 0
  let k = 0
  while k < pixels
    let squares = squares + (current[32 * j + k] - average)^2
    let k = k + 1
  end
  let sigma = sqrt(squares / (pixels - 1)) / average
  if average le 0
    echo "Error: no sink current at code $&code"
  end
  echo "sink_codes[$&j] = $&code"
  echo "sink_sigma[$&j] = $&sigma"
  let j = j + 1
end
echo "sink_mismatch_samples = $&pixels"
quit
.endc

.end
