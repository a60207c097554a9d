Design review
=============

The plan of the column was reviewed before design work by reviewers who saw only the
requirements and the plan, working concrete cases by hand calculation with the kit's device
data. A second reading of the plan and the specification added the cases R1 and R2. The
table gives each failing case, its severity, the fix, and the run that covers it with its
result where it has run. Column and DAC results are from runs with the extracted DAC array
and the other blocks as schematics, and the rest from schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Typical, vex 2.0 V, code 78. A DAC whose legs carry the full recharge current costs
       about 115 uW more than planned, and the column total reaches 400 uW.
     - breaks static_power
     - DAC core at half scale into a 1:2 PMOS mirror and a master diode. The legs now steer
       their current rather than switch it (see DR9), which costs about 34 uW at code 78.
     - static_power row of the column testbench (187 uW at vex 1.0 V and 249 uW at
       2.0 V, typical); vdd current of the dac testbench at codes 0, 78 and 127
   * - DR2
     - Vex 1.0 V. The sink leaves deep triode at the avalanche and pushes its channel
       charge and Cgd vex into the shared bias line, which every sink draws again. A lone
       pixel loses about 1%, and seven pixels firing together lose about 6%.
     - costs margin, breaks the main figure in bursts
     - Sink at Vov 0.25 to 0.37 V with W L of 16 um2; the replica rests at 0 V and is
       charged by a one-cycle pulse ending at release; busy masks every pixel during the
       search; the burst figure is printed.
     - pixel testbench (kick 6.9 fC at vex 1.0 V, 11.3 fC at 2.0 V); column testbench,
       burst frame with all seven live pixels within 1 ns (98.61 ns against 99.81 ns for
       lone pixels, typical); pixel_match without mismatch (pixel 1.02% below the replica
       at vex 1.0 V and 0.68% above at 2.0 V, typical)
   * - DR3
     - Slow_cold, vex 2.0 V. Release by a falling charge and strobe by a rising clock make
       two level shifters switch in opposite directions, and the slow edge trails by 1 to
       2 ns.
     - costs 1 to 2% of margin
     - Release (hold falling) and strobe (clk_n falling) leave the FSM on the same clock
       edge and pass through identical level_up cells as the same transition; the
       switch's PMOS gate comes from a local inverter.
     - release_skew row of the column testbench: 0.05 to 0.39 ns at the three corners
       and both excess levels, against 0.5 ns; level_up mismatch spread at the hardest
       crossing gives about 38 ps between two cells
   * - DR4
     - ss, -40 C, vdd 3.63 V, vdd_logic 1.08 V. The level shifter's input NMOS has about
       0.2 V of overdrive while its keeper is strongest, so a shifter sized for slow_cold
       alone stops switching.
     - breaks every row at a required crossing
     - Pull-down at least three times the keeper there, with mismatch.
     - level_up testbench at that crossing, 40 samples: weakest ratio 5.49, every sample
       switched
   * - DR5
     - CI on 2 cores: six column runs, six model runs that repeat the column, and mismatch
       runs add up to more than the 120 minutes allowed.
     - breaks CI
     - The 20-hit sequence runs at vex 1.0 V only, the 2.0 V run ends after the lone-pixel
       frames, and faults aim at short testbenches.
     - CPU time of each run, read from its log and recorded in the README. The model runs
       a shortened column with one pixel slice, 6 CPU-minutes a corner and excess level, and
       the CI runs took 184 and 191 CPU-minutes and 31 to 34 minutes on 8 cores (doc/failures.rst)
   * - DR6
     - Vex 1.0 V, comparator offset at +1 sigma of the first plan (6.7 mV): every pixel
       moves 0.84%, which on top of the systematic terms misses 5%.
     - costs yield
     - Signed budget with random terms apart; input pair of 8 um2 per side.
     - comparator_offset row (sigma 5.0 mV at vex 1.0 V and 4.4 mV at 2.0 V, 40 samples);
       the model's calibration yield with offset sigma 3.3 to 5.0 mV from 16 comparators:
       99.87% or more of 10,000 columns within 95 to 105 ns at every corner (model_yield
       row at typical)
   * - DR7
     - A masked pixel at vex 1.0 V unmasked mid-frame without an avalanche. Its anode
       falls through the sense threshold while the mask that gated the set path has
       lifted, so a false hit is latched.
     - minor now, serious for hot-pixel masking
     - mask, clear and busy act only through the hit flip-flop's asynchronous clear.
     - pixel testbench (hit after unmask 0 at every corner); unmask_hits row of the column
       testbench, which unmasks seven pixels mid-frame and counts their hits in that frame
       and the next (0 at every corner and both excess levels)
   * - DR8
     - Typical, vex 2.0 V, replica held within 0.5% of vex: the calibrated dead time is
       1.5% long.
     - minor
     - Hold the replica within 0.2% of vex; start level in the signed budget.
     - replica_hold row of the pixel testbench (-0.12% to -0.18% at the three corners);
       the column testbench prints the replica anode 1 ns before each release (-0.23% at
       vex 1.0 V and -0.16% at 2.0 V, typical), where the comparator input and the
       calibrated current load it a little more
   * - DR9
     - The DAC's series switches move unit gate charge at every code step, and the
       reference line recovers with a time constant near 150 ns, so the search decides on
       a current 6 to 9 LSB off 60 ns after the step.
     - breaks calibration
     - Current-steering legs with a dump diode equal to the summing diode, and a cascode
       gate line with a branch of its own.
     - dac testbench: on the schematic every step of the search is within 0.064 LSB 60 ns
       after the edge at all three corners. On the drawn array the 64 to 96 step leaves
       -0.43 LSB at 60 ns and -0.15 LSB at 120 ns (typical), because the wiring of the
       steered nets loads the summing and dump diodes; the dac_settling row holds the error
       at 120 ns within 0.5 LSB, and the column chose the same codes as on the schematic
   * - R1
     - Vex 1.0 V, seven pixels firing together. Each ramp takes six extra kicks from the
       shared bias line, so a burst can shorten the dead time by several percent, while
       the dead_time row measures lone pixels only.
     - can break the main figure in bursts
     - The kick is smaller than estimated (6.9 fC a hit at vex 1.0 V), and the master
       diode holds the line, so no change was needed. The burst and staggered frames' mean
       dead times are held to 95 to 105 ns as rows of the project's own configuration.
     - burst_dead_time and staggered_dead_time rows of the column testbench: 98.61 and
       99.52 ns at typical, 98.67 and 99.44 ns at slow_cold, 98.58 and 99.26 ns at
       fast_hot
   * - R2
     - Typical, vex 2.0 V, no hits, several pixels masked. In the plan a masked pixel's
       sink draws its current from vex through the mask switch, 73 uW each, so three
       masked pixels break the 400 uW limit.
     - breaks static_power for most mask settings
     - mask alone switches the pixel's sink gate from the bias line to ground (busy and
       charge leave it on); the replica has the same switch, always on.
     - static_power row, measured with all eight pixels masked and the comparator clock
       stopped: 187 uW (vex 1.0 V) and 249 uW (vex 2.0 V) at typical
