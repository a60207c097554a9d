column: calibration, lone-pixel dead times, hit frames and idle power

.include $ROOT/netlist/column.spice
.include $ROOT/benches/spad.spice
.include $ROOT/benches/codes.spice

.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=10p

* at 2.0 V the run ends after the lone-pixel frames
.param tstop={vex > 1.5 ? 3.1u : 3.5u}
.csparam excess={vex}
.csparam listed_code={calibrated_code}
.param frame=150n
.param unmask_frame=1.75u
.param lone=2.05u
.param burst=3.1u
.param staggered=3.25u

* supplies and reference
vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}
vex vex 0 {vex}
iref vdd iref 2.5u
vcathode cathode 0 {vex}

* clock, reset released 1 ns after a rising edge
* reset falls at 0.2 ns rather than at time zero, because the co-simulator hands the FSM its inputs
* at time zero before any process waits on them. A reset held from the start is then no edge, and every
* FSM output stays unknown (0.6 V from the bridges) until the first clock edge.
vclk clk_source 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n)
rclk clk_source clk 200
vreset reset_source 0 pwl(0 {vdd_logic} 0.2n {vdd_logic} 0.4n 0 51n 0 51.2n {vdd_logic})
rreset reset_source rst_n 200

* frame clear, 3 ns at the end of every frame
vclear clear_source 0 pulse(0 {vdd_logic} {unmask_frame+146n} 0.2n 0.2n 3n {frame})
rclear clear_source clear 200

* live pixels unmasked through calibration, masked for the idle window, unmasked mid-frame
* mask edges sit on falling clock edges, away from the edge on which the FSM samples them
vmask_live mask_live_source 0 pwl(0 0 1.56u 0 1.5602u {vdd_logic} 1.8u {vdd_logic} 1.8002u 0)
vmask_dead mask_dead_source 0 {vdd_logic}
rmask0 mask_live_source mask0 200
rmask1 mask_live_source mask1 200
rmask2 mask_live_source mask2 200
rmask3 mask_live_source mask3 200
rmask4 mask_live_source mask4 200
rmask5 mask_live_source mask5 200
rmask6 mask_live_source mask6 200
rmask7 mask_dead_source mask7 200

* triggers: one lone frame each, all seven within 1 ns in the burst frame, 15 ns apart in the last
* a trigger longer than the avalanche would hold the spad past its latching current
vtrig0 trig0 0 pwl(0 0 {lone+10n} 0 {lone+10.2n} 1 {lone+11n} 1 {lone+11.2n} 0
+ {burst+10n} 0 {burst+10.2n} 1 {burst+11n} 1 {burst+11.2n} 0
+ {staggered+10n} 0 {staggered+10.2n} 1 {staggered+11n} 1 {staggered+11.2n} 0)
vtrig1 trig1 0 pwl(0 0 {lone+frame+10n} 0 {lone+frame+10.2n} 1 {lone+frame+11n} 1 {lone+frame+11.2n} 0
+ {burst+10.15n} 0 {burst+10.35n} 1 {burst+11.15n} 1 {burst+11.35n} 0
+ {staggered+25n} 0 {staggered+25.2n} 1 {staggered+26n} 1 {staggered+26.2n} 0)
vtrig2 trig2 0 pwl(0 0 {lone+2*frame+10n} 0 {lone+2*frame+10.2n} 1 {lone+2*frame+11n} 1 {lone+2*frame+11.2n} 0
+ {burst+10.3n} 0 {burst+10.5n} 1 {burst+11.3n} 1 {burst+11.5n} 0
+ {staggered+40n} 0 {staggered+40.2n} 1 {staggered+41n} 1 {staggered+41.2n} 0)
vtrig3 trig3 0 pwl(0 0 {lone+3*frame+10n} 0 {lone+3*frame+10.2n} 1 {lone+3*frame+11n} 1 {lone+3*frame+11.2n} 0
+ {burst+10.45n} 0 {burst+10.65n} 1 {burst+11.45n} 1 {burst+11.65n} 0
+ {staggered+55n} 0 {staggered+55.2n} 1 {staggered+56n} 1 {staggered+56.2n} 0)
vtrig4 trig4 0 pwl(0 0 {lone+4*frame+10n} 0 {lone+4*frame+10.2n} 1 {lone+4*frame+11n} 1 {lone+4*frame+11.2n} 0
+ {burst+10.6n} 0 {burst+10.8n} 1 {burst+11.6n} 1 {burst+11.8n} 0
+ {staggered+70n} 0 {staggered+70.2n} 1 {staggered+71n} 1 {staggered+71.2n} 0)
vtrig5 trig5 0 pwl(0 0 {lone+5*frame+10n} 0 {lone+5*frame+10.2n} 1 {lone+5*frame+11n} 1 {lone+5*frame+11.2n} 0
+ {burst+10.75n} 0 {burst+10.95n} 1 {burst+11.75n} 1 {burst+11.95n} 0
+ {staggered+85n} 0 {staggered+85.2n} 1 {staggered+86n} 1 {staggered+86.2n} 0)
vtrig6 trig6 0 pwl(0 0 {lone+6*frame+10n} 0 {lone+6*frame+10.2n} 1 {lone+6*frame+11n} 1 {lone+6*frame+11.2n} 0
+ {burst+10.9n} 0 {burst+11.1n} 1 {burst+11.9n} 1 {burst+12.1n} 0)
vtrig7 trig7 0 pulse(0 1 {lone+20n} 0.2n 0.2n 0.6n {frame})

* FSM inputs on accepted time points
* d_cosim steps ngspice back to an FSM output that falls inside an accepted step, and a rejection of
* that shorter step can land before the time the FSM has reached (Icarus stops on a time reversal).
* These copies of column_core's input bridges put a breakpoint on every input edge that can move an
* output, comp excepted. The clock copy stops after 80 cycles, past done, because landed edges in the
* lone frames moved the mean dead time at 2.0 V by 0.09%.
vclk_landed clk_landed_source 0 pulse(0 {vdd_logic} 10n 0.1n 0.1n 9.9n 20n 80)
rclk_landed clk_landed_source clk_landed 200
atap [clk_landed rst_n mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7]
+ [tap_clk tap_rst_n tap_mask0 tap_mask1 tap_mask2 tap_mask3 tap_mask4 tap_mask5 tap_mask6 tap_mask7] tap
aland [tap_clk tap_rst_n tap_mask0 tap_mask1 tap_mask2 tap_mask3 tap_mask4 tap_mask5 tap_mask6 tap_mask7]
+ [land_clk land_rst_n land_mask0 land_mask1 land_mask2 land_mask3 land_mask4 land_mask5 land_mask6 land_mask7] land
.model tap adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=10p fall_delay=10p
* a flat output sets no breakpoint at the end of a ramp
.model land dac_bridge out_low=0 out_high=0 out_undef=0

* spads; the replica's stays dark
xspad0 cathode anode0 trig0 spad
xspad1 cathode anode1 trig1 spad
xspad2 cathode anode2 trig2 spad
xspad3 cathode anode3 trig3 spad
xspad4 cathode anode4 trig4 spad
xspad5 cathode anode5 trig5 spad
xspad6 cathode anode6 trig6 spad
xspad7 cathode anode7 trig7 spad
xspad_replica cathode anode_replica dark spad
vdark dark 0 0

xcolumn vdd vdd_logic 0 vex iref clk rst_n clear
+ mask0 mask1 mask2 mask3 mask4 mask5 mask6 mask7
+ anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7 anode_replica
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ done saturated code0 code1 code2 code3 code4 code5 code6 column

* 5 fF on each output stands for the reading logic
chit0 hit0 0 5f
chit1 hit1 0 5f
chit2 hit2 0 5f
chit3 hit3 0 5f
chit4 hit4 0 5f
chit5 hit5 0 5f
chit6 hit6 0 5f
chit7 hit7 0 5f
cdone done 0 5f
csaturated saturated 0 5f
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
ccode6 code6 0 5f

.options method=trap
.save v(rst_n) v(done) v(saturated) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(hit0) v(hit1) v(hit2) v(hit3) v(hit4) v(hit5) v(hit6) v(hit7)
+ v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7)
+ v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode_replica)
+ v(xcolumn.xcore.charge_hv) v(xcolumn.xcore.clock_hv) i(vdd) i(vlogic) i(vex)
* After a clock corner ngspice steps a tenth of the largest step, before the source has posted its
* next corner, so with 5 ns the 0.1 ns clock edge was stepped over at about one edge in ten and
* the FSM saw it up to 0.45 ns late. A 0.8 ns largest step keeps that step inside the edge.
* The step is 0.4 ns, and the integration trapezoidal, because with gear some runs stopped with a
* time step too small where anodes cross the sense trip (doc/failures.rst).
.tran 0.1n {tstop} 0 0.4n

* calibration
.meas tran reset_release when v(rst_n)={vdd_logic/2} rise=1
.meas tran done_rise when v(done)={vdd_logic/2} rise=1
.meas tran calibration_ns param='(done_rise-reset_release)*1e9'

* vex current during the search, live pixels unmasked: the ladder and the replica alone draw it
.meas tran search_vex_current avg i(vex) from=0.2u to=1.4u
.meas tran search_vex_current_ua param='-search_vex_current*1e6'

* idle power, every pixel masked, comparator clock stopped
.meas tran vdd_current avg i(vdd) from=1.62u to=1.74u
.meas tran logic_current avg i(vlogic) from=1.62u to=1.74u
.meas tran vex_current avg i(vex) from=1.62u to=1.74u
.meas tran idle_power_uw param='-(vdd*vdd_current+vdd_logic*logic_current+vex*vex_current)*1e6'

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata column_waves.txt v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7)
+ v(anode0) v(anode1) v(anode2) v(anode3) v(anode4) v(anode5) v(anode6) v(anode7) v(anode_replica)
+ v(xcolumn.xcore.charge_hv) v(xcolumn.xcore.clock_hv)

let threshold = 0.6

* calibrated code and saturation, read after done
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6
  meas tran level find v(code$bit) at=1.7u
  if level > threshold
    let code = code + weight
  end
  let weight = 2 * weight
end
echo code = $&code
let code_offset = code - listed_code
echo code_offset = $&code_offset
meas tran level find v(saturated) at=1.7u
let saturated = level > threshold
echo saturated = $&saturated

* hits read 5 ns before each frame ends, ahead of its clear
let unmask_hits = 0
foreach frame_end 1.895u 2.045u
  foreach pixel 0 1 2 3 4 5 6
    meas tran level find v(hit$pixel) at=$frame_end
    if level > threshold
      let unmask_hits = unmask_hits + 1
    end
  end
end
echo unmask_hits = $&unmask_hits

if $&excess < 1.5
  let hits_latched = 0
  let masked_hits = 0
  foreach frame_end 2.195u 2.345u 2.495u 2.645u 2.795u 2.945u 3.095u 3.245u 3.395u
    foreach pixel 0 1 2 3 4 5 6
      meas tran level find v(hit$pixel) at=$frame_end
      if level > threshold
        let hits_latched = hits_latched + 1
      end
    end
    meas tran level find v(hit7) at=$frame_end
    if level > threshold
      let masked_hits = masked_hits + 1
    end
  end
  echo hits_latched = $&hits_latched
  echo masked_hits = $&masked_hits
end

* batch mode would run the .tran line a second time
quit
.endc
.end
