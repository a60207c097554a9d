comparator offset at the ladder tap, clocked through level_up

vvdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vvex vex 0 {vex}

* 50 MHz clock, high for reset, falling edge strobes
vclk clk 0 pulse({vdd_logic} 0 10n 0.2n 0.2n 9.8n 20n)
rclk clk clk_in 1k
xclk vdd vdd_logic 0 clk_in clk_n clk_b level_up
* clk_b stands for the level_up output that releases the replica
cclk_b clk_b 0 10f

xladder vex 0 tap ladder

* ramp across the tap, 1 mV a strobe
* the ladder's tap ratio (76.2 um of 388.2 um), which only centres the ramp and must follow the ladder
.param tap_ratio=0.1963
vramp ramp 0 pwl(0 {tap_ratio*vex-0.016} 0.1u {tap_ratio*vex-0.016} 0.74u {tap_ratio*vex+0.016})
* replica anode, fed through the Thevenin resistance of the tap so the kickback is alike on both inputs
rinp ramp inp 32k
cinp inp 0 2p

x1 vdd 0 inp tap clk_n out comparator
* level_down input
cout out 0 2f

.ic v(out)={vdd}
.options method=gear reltol=1e-4
.save v(inp) v(tap) v(clk_n) v(out)

.csparam half={vdd/2}

.control
* the run stops at the first point with out high once strobe 21 has fallen, since nothing later is
* read. Both bounds lie on corners of vclk (410 and 420 ns), so neither adds a breakpoint.
stop when time > 410n when v(clk_n) < $&half when v(out) > $&half
stop when time > 420n when v(out) > $&half
tran 1n 0.76u

* inp - tap at strobe 21, in periodic steady state, plus 1 mV for every strobe up to the
* one that flipped out. Half a step is taken off because the flip lands up to one step past the offset.
meas tran tmid when v(clk_n)=$&half fall=21
meas tran inp_mid find v(inp) when v(clk_n)=$&half fall=21
meas tran tap_mid find v(tap) when v(clk_n)=$&half fall=21
meas tran tflip when v(out)=$&half rise=1
let offset_mv = 1000*(inp_mid - tap_mid) + floor((tflip - tmid)/20n) - 0.5
echo "offset_mv = $&offset_mv"

* out starts high, so the first strobe, 16 mV below the tap, gives the decision delay
meas tran delay trig v(clk_n) val=$&half fall=1 targ v(out) val=$&half fall=1
let delay_ns = 1e9*delay
echo "delay_ns = $&delay_ns"
quit
.endc

.end
