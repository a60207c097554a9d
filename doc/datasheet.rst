thorn-quench datasheet
======================

thorn-quench is a quench, recharge and hit-latch column for the SPAD pixels of a digital SiPM in
IHP SG13G2. It serves eight pixels. Each pixel senses its SPAD anode with a skewed inverter,
latches the hit and recharges the anode with a single NMOS current sink, so the sink current
sets the dead time, which runs from the avalanche until the anode is back at 20% of the excess
bias. The column calibrates that current against a ninth, replica pixel every time it leaves
reset, at the excess bias then in use, and so holds the dead time at 100 ns within 5% over
process, supply, temperature and excess bias.

Operation
---------

A 7-bit binary-weighted current DAC, fed by a 2.5 uA reference, sets the sink current of all
nine pixels through one bias line (9.4 to 51.8 uA over the code range). The replica is the
ninth instance of the pixel cell with its SPAD kept dark. During calibration its mask switch
charges the replica anode to the full excess bias for one clock cycle and then releases it, and
the replica's sink ramps the anode down. Five clock cycles (100 ns) after the release, a
PMOS-input StrongARM comparator decides whether the replica anode is still above the tap of an
rppd ladder across the excess bias. A successive-approximation FSM keeps the trial bit if it
is, so the search ends at the largest code whose replica ramp still outlasts 100 ns. Because
pixels and replica share the bias line and the pixel cell, that code gives every pixel the
same ramp. During the search every live pixel is held at vex with its sink off, because a
pixel's sink follows its hold (mask or busy), so only the replica's sink conducts.

A pixel's sense inverter is skewed to trip as the anode falls below 0.58 to 0.76 V (over the
corners), above the 0.2 to 0.4 V at which the dead time ends. The frame's clear resets the hit
flip-flop, which is armed again once the anode has recharged below that trip, so a pixel latches
an avalanche that comes in the next frame after its dead time. The sense inverter's pull-up is
switched off while a pixel is masked, so a masked pixel, its anode at vex, draws no current
through it.

::

    iref ─> DAC (7 bit) ─> 1:2 PMOS mirror ─> master diode ──────────────── bias ─┬────────┐
                                                                                   │        │
    anode[7:0] ──────── pixel x8: sink · sense inverter · hit flip-flop · mask ────┘        │
    anode_replica ───── replica pixel (hold = charge) ───── inp ─┐                          │
    vex ── rppd ladder ── tap ───────────────────────────── inn ─┴─ StrongARM ──┐  sink ───┘
                                                                                 │
    clk, rst_n, mask[7:0] ─> calibration FSM <─── level_down <───────────────────┘
                  code, charge, strobe, hold ─> level_up (1.2 V to 3.3 V) ─> DAC, replica, pixels
    clear ─> level_up ─> pixels          pixels ─> level_down ─> hit[7:0]

Ports
-----

===============================  =========  ============  ==================================================
Port                             Direction  Level         Use
===============================  =========  ============  ==================================================
vdd                              supply     3.3 V ±10%    sg13_hv circuits
vdd_logic                        supply     1.2 V ±10%    FSM, level-shifter inputs, level_down
vss                              supply     0 V           ground and substrate
vex                              supply     1.0 to 2.0 V  excess bias for the mask switches and the ladder
iref                             input      2.5 uA        reference current into the DAC
anode0 to anode7, anode_replica  analog     0 to vex      SPAD anodes, cathodes at breakdown plus vex
clk                              input      1.2 V         50 MHz clock
rst_n                            input      1.2 V         reset, active low, low for at least 3 us after power-up; calibration starts at its release
clear                            input      1.2 V         clears the hit flip-flops at the end of a frame
mask0 to mask7                   input      1.2 V         1 masks a pixel and switches its sink off
hit0 to hit7                     output     1.2 V         latched hits
done                             output     1.2 V         calibration finished, code held
saturated                        output     1.2 V         calibration ended at code 0 or 127
code0 to code6                   output     1.2 V         calibrated code, for test
===============================  =========  ============  ==================================================

Calibration sequence
--------------------

The FSM synchronises the release of rst_n over two clock edges, then spends ten cycles (200 ns)
on each bit, MSB first:

======  =========================================================================
Phase   Action
======  =========================================================================
0       trial bit set, DAC settles
3       charge asserted: the replica anode is pulled to vex
4       charge released on the rising edge: the replica ramp starts
9       strobe, exactly five cycles after the release; the comparator decides
9 end   decision read into the bit; the next bit is set
======  =========================================================================

The comparator clock is gated to one strobe per bit, so no idle strobe kicks the replica during
its ramp, and it stays stopped once done is asserted. Pixels are held at vex with their sinks
off while the search runs (hold = mask or busy), and a pixel's hit flip-flop is cleared while it
is held. The calibration takes 1459.1 to 1459.2 ns after the release of
rst_n at every corner (column testbench, extracted DAC). Calibration runs once per reset, so a
change of vex or temperature calls for a reset.

Hold rst_n low for at least 3 us after vdd, vdd_logic and iref have reached their levels. The
DAC's reference node and its cascode gate line are charged by iref alone, and a search released
sooner ends at a wrong code while done is asserted. With the supplies and iref ramped from zero
in 20 ns, the recharge bias line (at code 0, in reset) comes within 1 mV of its level 1.77 to
1.98 us after the ramp (fast_hot to slow_cold). Released 3 us after the ramp, the search ends at the code reached from
the operating point at every corner and both excess levels; released 0.4 us after it, it ended
at code 96 at typical, vex 1.0 V, with a dead time of 46.7 ns (startup testbench on commit
db847ef, extracted DAC and tiles; the 3 us runs are those of ``make startup``).

Electrical characteristics
--------------------------

Figures come from the CI run of ``.ci/run`` on a fresh clone of commit 35eff63, with the
column's wire loads from its floorplan, unless a row names another run. Column, pixel and matching figures are simulated with the
extracted DAC array and the extracted pixel tile for every pixel and the replica, the comparator,
ladder and level shifters from their schematics, and the FSM through d_cosim. Corners are
typical (tt, 27 C, 3.3 V, 1.2 V), slow_cold (ss, -40 C, 2.97 V, 1.08 V, rppd and MIM at wcs) and
fast_hot (ff, 85 C, 3.63 V, 1.32 V, bcs). Min and max are taken over the corners, typ is typical.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 6 30

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - From (testbench)
   * - Mean pixel dead time after calibration (limit 95 to 105)
     - vex 1.0 V
     - 98.82
     - 98.82
     - 100.23
     - ns
     - extracted DAC and tiles (column)
   * -
     - vex 2.0 V
     - 101.41
     - 101.52
     - 101.54
     - ns
     - extracted DAC and tiles (column)
   * - Calibrated code
     - vex 1.0 / 2.0 V
     - 27 / 81
     - 28 / 81
     - 28 / 81
     -
     - extracted DAC and tiles (column)
   * - Pixel dead-time sigma against the replica (limit 4, stretch 2)
     - typical, vex 1.0 V, 40 samples
     -
     - 1.75
     -
     - %
     - extracted DAC and tiles (pixel_match)
   * - Comparator offset sigma at the tap (limit 10)
     - typical, 40 samples, vex 2.0 / 1.0 V
     - 4.35
     -
     - 5.03
     - mV
     - schematic (comparator_offset)
   * - Calibration time after reset release (limit 3000, stretch 2000)
     - every corner, both vex
     - 1459.1
     - 1459.1
     - 1459.2
     - ns
     - extracted DAC and tiles (column)
   * - Latched hits from 20 avalanches (exactly 20)
     - vex 1.0 V
     - 20
     - 20
     - 20
     -
     - extracted DAC and tiles (column)
   * - Hits from the masked pixel (none)
     - vex 1.0 V
     - 0
     - 0
     - 0
     -
     - extracted DAC and tiles (column)
   * - Static power, no hits, ladder and reference included (limit 400)
     - typical, vex 1.0 / 2.0 V
     - 170
     -
     - 243
     - uW
     - extracted DAC and tiles (column)
   * - Current of vex during a search, live pixels unmasked
     - vex 1.0 V
     - 17.77
     - 18.24
     - 18.78
     - uA
     - extracted DAC and tiles (column)
   * -
     - vex 2.0 V
     - 35.96
     - 36.76
     - 37.80
     - uA
     - extracted DAC and tiles (column)
   * - FSM power, clock running
     - typical library, 1.2 V
     -
     - 79
     -
     - uW
     - routed FSM (logic_flow)
   * - Model against transistors on calibrated dead time (limit 3)
     - every corner, both vex
     - 0.13
     - 2.37 / 0.33
     - 2.37
     - %
     - model, extracted DAC and tile (model)
   * - Model columns with the mean dead time in 95 to 105 ns (row: 99.7 at typical)
     - every corner, both vex
     - 99.95
     - 99.98 / 100.00
     - 100.00
     - %
     - model (model, model_yield)
   * - Single pixels in 95 to 105 ns
     - every corner, both vex
     - 99.35
     - 99.85 / 99.79
     - 99.95
     - %
     - model (model)
   * - Sigma of the column mean dead time
     - vex 1.0 V
     - 1.23
     - 1.24
     - 1.28
     - %
     - model (model)
   * -
     - vex 2.0 V
     - 0.81
     - 0.86
     - 0.93
     - %
     - model (model)
   * - Recharge current, code 0 (limit 10 at most)
     -
     - 9.43
     - 9.48
     - 9.52
     - uA
     - extracted DAC (dac)
   * - Recharge current, code 127 (limit 50 at least)
     -
     - 51.51
     - 51.67
     - 51.82
     - uA
     - extracted DAC (dac)
   * - DAC worst DNL, no mismatch
     - typical
     -
     - 0.008
     -
     - LSB
     - extracted DAC (dac_linearity)
   * - DAC error 120 ns after the 64 to 96 step
     -
     - -0.10
     - -0.10
     - -0.10
     - LSB
     - extracted DAC (dac)
   * - Comparator input-referred noise, an estimate from .noise
     - every corner, both vex
     - 0.40
     - 0.45
     - 0.50
     - mV rms
     - schematic (comparator_noise in model)
   * - Dead time less the time until the hit flip-flop is armed again after a clear
     - vex 2.0 V
     - 8.31
     - 13.52
     - 18.65
     - ns
     - extracted tile and DAC (rearm)
   * - Second avalanche 104 ns after the first, in the next frame
     - both vex
     - latched
     - latched
     - latched
     -
     - extracted tile and DAC (rearm)
   * - Burst frame mean dead time, seven pixels within 1 ns
     - vex 1.0 V
     - 97.86
     - 97.86
     - 99.47
     - ns
     - extracted DAC and tiles (column)
   * - Release-to-strobe skew, less five cycles (limit 0.5)
     - both vex
     - -0.044
     - -0.039 / 0.038
     - 0.048
     - ns
     - extracted DAC and tiles (column)
   * - Pixel against the replica in the stack, end pixel and pixel beside the replica
     - vex 1.0 V
     - -1.23
     - -1.23
     - -1.09
     - %
     - extracted stack (pixel_stack)
   * -
     - vex 2.0 V
     - 0.55
     - 0.90
     - 0.98
     - %
     - extracted stack (pixel_stack)

Where a typical entry holds two values, they are for vex 1.0 and 2.0 V. The stack rows fire two
live pixels of the drawn stack against the replica at the typical calibrated currents, fed from a
copy of the sink. The eight-seed spread of the column under mismatch (``make seeds``, outside CI)
is in the README. The rearm testbench fires one slice twice, 104 ns apart with the frame's clear from 50 to
60 ns after the first avalanche, at the listed codes. At vex 1.0 V the flip-flop is armed as the
clear ends, 61 to 62 ns after the avalanche. At the four crossings of process with supply and
temperature the least margin is 4.98 ns (ff, 85 C, vdd 2.97 V, vex 2.0 V, ``make crossings``).

Calibration yield and count loss
--------------------------------

The model (thorn_quench/model.py) follows the calibration through its seven decisions. The
sink current at every code comes from the DAC testbench, the pixel's and the replica's effective
anode capacitance, start level and avalanche time from their ramps at three codes, and the
comparator's tap, offset, aperture lag and noise from testbenches under the column's strobe
pattern, all at the same corner and excess bias. Each of 10,000 model columns draws its own DAC
leg errors (unit sigma 2.0 to 2.3%), replica and pixel sink errors (0.84 to 1.02%) and comparator
offset (3.4 to 5.0 mV) from fixed-seed mismatch runs of those blocks, and a noise sample for each
decision. 99.95% or more of the columns have a mean dead time within 95 to 105 ns at every corner
and excess bias, and 99.35% or more of single pixels. The histogram shows typical (model).

The model's sigma of the column mean is 1.24% at vex 1.0 V and 0.86% at 2.0 V (typical). Eight
transistor columns under mismatch on the drawn column (``make seeds``, extracted DAC and tiles,
outside CI) spread by 1.57% at vex 1.0 V, with a mean code of 28 against 28 without mismatch,
and seven that completed at 2.0 V by 0.82%, with a mean code of 82 against 81.

.. image:: plots/yield_histogram.png

Latches are read and cleared in 150 ns frames, and a pixel latches at most one hit a frame.
The model counts the photons lost against the photon rate per pixel with an event simulation,
taking the pixel as insensitive for its dead time (non-paralysable). At typical, vex 1.0 V, one
pixel at the calibrated dead time loses 1.1% at 100 kcps, 9.9% at 1 Mcps and 53.7% at 10 Mcps,
and the column with its Monte Carlo dead times loses the same to within 0.1% (model). Below
about 1 Mcps the loss grows in proportion to the rate (about r (T^2 + tau^2) / 2T for frame T and
dead time tau).

.. image:: plots/count_loss.png

Curves
------

The dead time against the excess bias shows the shortened column and the model from the model
testbench (CI run at 1.0 and 2.0 V, ``make sweep`` at 1.5 V) and the column testbench's mean of
seven pixels (CI run), all with the extracted DAC array and tiles. At vex 1.5 V the shortened
column kept the model's code at every corner (54, 54 and 55, errors of 0.46, 0.53 and 0.23%). At typical, vex 1.0 V,
the transistors keep one code more than the model (28 against 27, an error of 2.37%).

.. image:: plots/dead_time_vs_excess.png

The calibration and the pixel's recharge come from the shortened column at typical, vex 1.0 V
(model testbench, CI run). The replica is charged for one cycle and released, and the strobe
(clk_n low) comes five cycles later, while its anode crosses the tap.

.. image:: plots/calibration.png

.. image:: plots/pixel_recharge.png

The DAC current and its step error come from the model testbench's sweep, which holds each code
160 ns in Gray order, so the steps near codes 80 and 96 carry up to 0.12 LSB of the extracted
array's settling. Its DC sweep (dac_linearity) gives a worst DNL of 0.008 LSB.

.. image:: plots/dac_current.png

Drawn blocks
------------

The DAC and its mirror bank are drawn as a 17 by 11 common-centroid array with a ring of
dummies, every leg point-symmetric about the centre, and every steering switch one finger
(doc/dac_layout.rst). The pixel is drawn as a tile 5.3 um wide and 109.46 um high, whose rails
abut into a stack of eleven tiles with the replica in the middle and a dummy tile at each end
(doc/pixel_layout.rst). Every testbench of the column simulates the extracted DAC array and the
extracted tile for every pixel and the replica. The comparator, the ladder and the level
shifters are simulated from their schematics with estimated wire loads.

.. image:: plots/dac_array.png

.. image:: plots/pixel_stack.png

Limitations
-----------

* Bursts. When all seven live pixels fire within 1 ns, their sinks pull the shared bias line and
  each dead time is 0.8 to 1.0% shorter than a lone pixel's (burst frame 97.86 to 99.47 ns against
  98.82 to 100.23 ns at vex 1.0 V, column testbench, extracted DAC and tiles). Six pixels fired
  15 ns apart give 98.69 to 100.03 ns.
* Dead time between the calibrated code and the next. The search keeps the largest code whose
  replica ramp outlasts the strobe, so quantisation adds up to one LSB of current (1.7% at vex
  1.0 V, 0.9% at 2.0 V) to the spread.
* The FSM's power is not in the static power row, because the FSM is a digital model in the
  column's simulation. The routed FSM draws 79 uW at the typical library with the clock running
  (logic_flow, OpenSTA's report_power).
* Calibration runs once per reset. A change of vex or of temperature after it is not tracked.
* Not simulated: the comparator, ladder and level shifters are simulated from their schematics
  with estimated wire loads, and only the DAC array and the pixel tile are drawn and extracted.
  The extracted tile carries about 50 fF more anode junction than the drawn one, because the
  extraction counts the diffusion of the compensation device M39 twice, so the calibrated code on
  the extracted tile is about 2% higher than silicon needs (doc/failures.rst). The SPAD
  is a bench model (2 pF junction, 200 ohm, a latching current of 100 uA) without afterpulsing,
  crosstalk or a detection probability that follows the excess bias. ngspice's devices are
  silent in transient, so the comparator noise is a .noise estimate in the model alone. The
  model's mismatch sigmas come from runs of 16 to 32 instances and carry their sampling scatter.
  The count loss assumes a pixel that is insensitive for its whole dead time and ignores
  retriggering during the recharge.
* The model testbench takes about 3 to 4 CPU-minutes a corner and excess level in the CI run (56
  to 98 s of block testbenches and 118 to 130 s of shortened column on the machine that ran it).
* Bench runs that stop. With gear integration some column runs stopped with a time step too
  small as anodes crossed the sense trip, and at -40 C in a dark bench SPAD. Which runs stop moves
  with changes that leave the figures in place, and the cause is not found (doc/failures.rst). The
  column testbench integrates with the trapezoidal rule at a 0.4 ns largest step, with which CI's
  runs complete and one of the sixteen mismatch seeds still stops. The crossings completed with
  gear at that step and were not run with the trapezoidal rule.

Running it
----------

The column needs ngspice 45 with d_cosim and ivlng, xschem, Magic, Netgen, KLayout, Icarus
Verilog, Yosys, OpenROAD-flow-scripts, the IHP SG13G2 PDK under ``$PDK_ROOT``, Python 3 with
numpy and pytest, and ``signoff``. Only a run whose last line reads SIGNOFF PASS is signed off.

==========================================================================================  ==============================================================
Command                                                                                     Result
==========================================================================================  ==============================================================
``make all``                                                                                cell netlists, the FSM for d_cosim, the drawn DAC and pixel
``signoff sim signoff/column.toml column --corner typical --at vex=1.0 --samples 0``        one column run: code, calibration time, dead times
``signoff sim signoff/column.toml model --corner typical --at vex=1.0 --samples 0``         model against the shortened column, yield, count loss
``python3 -m thorn_quench.model build/.../parameters.json``                                  the model alone from a testbench's parameter file
``make test``                                                                               pytest, then ``signoff run`` on every configuration
``make seeds``, ``make sweep``, ``make crossings``, ``make convergence``                    runs outside CI: eight seeds, vex 1.5 V, crossings, tolerance
``make plots``                                                                              these plots, from the runs of ``make test`` and ``make sweep``
==========================================================================================  ==============================================================
